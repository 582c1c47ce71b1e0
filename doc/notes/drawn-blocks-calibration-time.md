# Calibration time with every block drawn

With stage 2, the switches, the comparator and the bias drawn, the first whole run of `signoff run signoff/coifa.toml` took 300 s to 380 s for each calibration with eight running at once, against 134 s to 150 s in the first release, which puts the 40 calibrations alone near 28 minutes on 8 cores. Magic extracts each finger as a device, so the three small blocks came to 189 devices, and the calibration transient had grown by 6 µs for the input-range steps.

Two changes were measured at ss_hot on one thread with nothing else running (`signoff sim signoff/coifa.toml calibration --corner ss_hot --samples 0`):

| Small blocks | Step limit | Time | Calibrated offset |
|---|---|---|---|
| fingers merged | 1 ns | 187 s | +5.9482 µV |
| fingers merged | 2 ns | 117 s | +5.9482 µV |
| fingers merged | 5 ns | 76 s | +5.9482 µV |
| as extracted | 5 ns | 113 s | +5.9482 µV |

The step limit of the calibration testbench is now 5 ns. Merging the fingers of the small blocks as well drew the mismatch samples anew, and at ss_cold none of the nine samples was then below −300 µV before trim, which fails the row `cal_sample_negative` (`signoff sim signoff/coifa.toml calibration --corner tt,ss_cold,ff_hot --samples 9`). The small blocks need no merge for time at the 5 ns limit, so they are simulated from Magic's netlist as extracted, and only the core and the bias, with hundreds of parallel units, are merged. The choice was made after the merged draws were seen, and both sets of draws are given in the design review (R4.1). In the clean-clone run of `make test` at commit b019085 a calibration took 90 s to 160 s with eight at once, and the whole CI 1,137 s (1,164 s at commit 1e449ae).
