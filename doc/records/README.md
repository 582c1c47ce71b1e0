# Model records

These records are made by `make model-records` with the real-number model (`model/coifa_model.sv`) and the unchanged controller, and with the `weights` bench on the transistors. Once the bench is built the controller's sweeps take about 25 s and the 30 mismatch samples of the weights bench about 2 minutes on 2 cores, and they are kept out of CI. Each file names the command that made it in its first line.

## Calibration sweep

The sweep is the one of the controller's self-checking bench (`make -C rtl bench`). The amplifier has the typical figures of `tests/cases/model_typical.params` (a DC gain of 3.5e4, a UGF of 41 MHz, binary DACs of 35 µV a LSB, no comparator offset). Every pre-trim offset from −254.75 LSB to +254.75 LSB in steps of a quarter LSB is calibrated at every gamma0 from 0 to 7, which is 2,039 offsets for each gamma0. The offsets of exactly ±255 LSB are left out, because there the null falls on the full-scale code and the comparator sees a zero residue, so the outcome depends on the rounding of the offset.

A case is missed when the calibration ends without `done`, raises `range_err`, freezes more than 1 LSB from the null, or takes more than 250 cycles.

| File | Contents |
|---|---|
| `controller_bench.txt` | the bench's summary for each gamma0, every missed case, and the totals |
| `calibration_sweep.csv` | offsets, misses, the most cycles and the largest distance of the code from the null, for each gamma0 |
| `calibration_cycles.csv` | how many offsets took each number of cycles, for each gamma0 |
| `calibration_misses.csv` | every missed offset of the sweep |

## Re-trim sweep

The same bench loads each code from −255 to +255 and re-trims it with the null moved by −40 LSB to +40 LSB in quarter steps, 164,031 re-trims. Within 16 LSB (65,919 re-trims, the row `retrim_sweep`) a re-trim is missed when it ends without `done`, raises `range_err` inside the range, freezes more than 1 LSB from the new null, or takes more than 100 clocks from the `retrim` edge, and a null beyond full scale must end at full scale with `range_err`. Past 16 LSB a re-trim must end within the 27-step limit (247 clocks) either frozen within 1 LSB of the null or with `range_err`, and every other ending is a failure of the bench. Every re-trim within 16 LSB freezes within 1 LSB in at most 67 clocks. Past 16 LSB none fails, every change up to 36.75 LSB freezes within 1 LSB, and from 37 LSB on the step limit ends most re-trims with `range_err`.

| File | Contents |
|---|---|
| `retrim_sweep.csv` | for each change of the null, the codes, the misses, the re-trims with `range_err` while the null is in range, and the most clocks, in range and at full scale |

The records in `retrim_reach/` are the history of the second release's re-trim rule, which started at 2 LSB and halved only at a reversal. Each patch there is a step rule that was tried and not kept, made against `rtl/coifa_ctrl.sv` as it stood from commit a1a937a to commit 44f4079, and each sweep was made with the bench of that time (`make retrim-attempts`). A starting step of 4 LSB missed 495 re-trims, every one at a change of exactly 16 LSB, and a step that doubled up to 8 LSB until the first reversal missed 16,387, from a change of 6.25 LSB on. The target was retired with the third release's rule, since the patches no longer apply to the present controller. The design note on the re-trim reach compares the rules.

| File | Contents |
|---|---|
| `retrim_reach/start_4_lsb.patch`, `retrim_reach/doubling_step.patch` | the two step rules, as patches to the controller of commit a1a937a |
| `retrim_reach/start_4_lsb.csv`, `retrim_reach/doubling_step.csv` | their re-trim sweeps, in the columns of that time's `retrim_sweep.csv` |

## DAC linearity

`model/dac_linearity.py` sums the bit weights of a parameter file for every code of each DAC, as the model's offset equation does, and gives INL and DNL in LSB against the line through code 0 and full scale. The LSB carries the sign of the weights, so both DACs read alike. The recorded run takes the weights of `tests/cases/model_tt_extracted.params`, which the model bench wrote at tt on the extracted core in the sign-off run of `make test` at commit ec21e48. There the worst DNL is 0.030 LSB (trimn, code 128) and the worst INL 0.027 LSB (trimn, code 96). `make model-records MODEL_PARAMS=FILE` takes the weights from another file.

| File | Contents |
|---|---|
| `dac_linearity.csv` | output in µV, INL and DNL of both DACs at every code |
| `dac_linearity_summary.csv` | LSB, full scale and the worst INL and DNL of each DAC with their codes |

## DAC linearity of 30 mismatch samples

`signoff sim datasheet/coifa_records.toml weights --corner tt --samples 30` takes the bit weights of each sample from the model bench's operating points in calibration hold, on the extracted core and bias, and `model/dac_linearity.py samples` gives each sample's INL and DNL as above. The worst DNL is −0.756 LSB (sample 11, trimp, code 128) and the worst INL 0.475 LSB (sample 30, trimp, code 87).

| File | Contents |
|---|---|
| `dac_linearity_samples.csv` | LSB, full scale and the worst INL and DNL of each DAC of each sample, with their codes |
| `dac_linearity_worst.txt` | the worst INL and DNL over every sample and DAC |

## Calibration under noise on the transistors

`make noise-crosscheck` compares the model's calibration under noise with the transistors' at tt, on the extracted core and bias, for three of the model bench's noise seeds (`tests/cases/noise_crosscheck_seeds.txt`). It runs the `noise_crosscheck` bench of `datasheet/coifa_records.toml`, which takes the model's parameters and the input-referred density from the same block simulations and `.noise` sweep as the model bench. The transistor deck (`benches/noise_crosscheck.sp`) is the calibration testbench with the follower held at 0.45 V and a voltage source between the switches' `gp` output and the core's `gp` input. That source sits in `coifa_noise`, a copy of the top that `benches/noise_top.py` writes into `build/noise/` at build time.

A noiseless run of the deck gives the transistors' noiseless code and the clock edge that raises `cal`. Each seed's waveform then holds the generator's points of 100 ns from half a point before that edge to 250 cycles and half a point after it, with 1 ns ramps between points, and is zero outside. The waveform is also written as a PWL file in the run folder. The model calibrates with the same points and zero after them. The transistors' code, `done` and offset are read 1 µs to 3 µs after the noise ends. The bench fails if a run's `cal` edge or read window differs from the one the waveform was placed for.

| File | Contents |
|---|---|
| `noise_crosscheck.txt` | the density at 1 kHz and 1 MHz, the noiseless codes, and the code, cycles and offset of the transistors and the code and cycles of the model for each seed |

In the recorded run (commit 8449520) the transistors froze the same code as the model for all three seeds and took the same number of cycles: seed 1 froze at the noiseless code 0 after 127 cycles (100 without noise), seed 16 at +2 (offset −70.4 µV) and seed 73 at −2 (offset +73.0 µV), both after 100 cycles. Without noise both froze at code 0 after 100 cycles. The run took 12.5 minutes with two runs at once on a shared machine, of which each transistor calibration took 4 to 5 minutes.
