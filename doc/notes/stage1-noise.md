# First stage resized for noise

On the second release the two folding sinks gave about 90% of the input-referred noise power, and the noise bench read 123.5 nV/√Hz at 1 kHz and 26.4 nV/√Hz at 1 MHz at tt on the extracted blocks (30.4 nV/√Hz at ff_hot). The rows `noise_1k` and `noise_1m` ask for 80 nV/√Hz and 18 nV/√Hz at tt, ss_hot and ff_hot.

The stage now runs its tail at 100 µA (200/1), and each sink carries 100 µA, the tail current, so that the branches keep their 50 µA. The sinks are 600/6, the same W/L as the reference scaled to their current, with 2.25 times the area that l = 4 gives, for flicker noise. The pair is 600/1. The trim reference copy `xmirt` scales with gm1 (5.8/1 in two fingers of 2.9 µm, the 2.6 µm finger's bin), so that the reach and the LSB hold. The Miller capacitor is 42 µm square and the nulling resistor 1 µm by 5 µm.

## Attempts

| Attempt | Change | 1 kHz, worst | 1 MHz at tt, ss_hot, ff_hot | PM at ff_hot | Source |
|---|---|---|---|---|---|
| 1 | tail 100 µA, sinks 600/6 at 100 µA with the reference at 60/6, pair 300/1, Cc 38 µm, Rz l = 5 | 60.1 nV/√Hz | 16.1, 18.9, 19.2 nV/√Hz | 65.7° | schematic |
| 2 | as 1 with the pair at 600/1, Cc 42 µm | 51.9 nV/√Hz | 14.7, 17.2, 17.3 nV/√Hz | 67.2° | schematic |
| 2 | the same, drawn | 53.2 nV/√Hz | 15.2, 17.6, 17.7 nV/√Hz | 67.9° | extracted blocks |

Attempt 1 is the hand budget of the architecture. It meets the 1 kHz row with room, but at 1 MHz the sinks' thermal noise still gives 81% of the power, and the hot corners miss 18 nV/√Hz. At ff_hot each sink's gm is 2.2 times the pair device's, and per unit of gm the sink gives about 2.8 times the pair's thermal noise in the kit's model, so the sink's gm_s/gm1² is the only term that counts.

Two other levers were tried on the schematic of attempt 1 and dropped. Sinks at W/L = 75 instead of 100 cut their gm by a few percent, gave 18.96 nV/√Hz at ff_hot in place of 19.22, and took 9 mV of the sinks' margin past saturation at ss_cold, which has none to spare. A tail and sinks of 120 µA gave 18.15 nV/√Hz at ff_hot, still a miss, at a higher supply current.

Attempt 2 doubles the pair's width at the same current. The pair sits in moderate inversion, so gm1 rises 9% and the 1 MHz noise power falls by about 19%. The larger gate and well capacitance on the common source cost phase margin (54° at ff_hot with Cc at 36 µm), which the larger Cc gives back. The pair's margin past saturation at a 0.2 V input at ff_hot stays at 0.12 V, as in the second release.

## Failures met on the way

The first sinks at l = 6 copied the reference at l = 4 (40/4) with the same W/L, and carried 86 µA in place of 100 µA. The branch current fell to 36 µA, the gain A1 fell to 60.3 dB at ss_hot and the NMOS cascode on the mirror side was left 0.12 V at ss_cold. The reference and its two copies (`xref`, `xmirp`, `xmirpc`) are now 60/6, the sinks' length.

The first drawing of the sinks used fingers of 75 µm in one row. Magic's DRC reported LU.2 (N-diffusion more than 15 µm from a p-tap) on the sink fingers (19 places), and on the bias's reference group, whose 15 µm fingers had a tap on one side only. The sinks are now drawn in three rows of 25 µm fingers with a p-tap strip between rows, and the bias row has a second p-tap strip above its gate bars, in li only so that the met1 gate stubs cross it.

At the new noise level the noise bench's post script stopped, because the parts that it adds up fell 1.2% short of the output noise. The testbench's own resistors (`rin`, `rfb`, named `onoise_rin` and so on) were left out of the sum. They now count toward it.

## Figures of the drawn design

Runs on the extracted blocks of commit 2602d15, each with `signoff sim signoff/coifa.toml BENCH`:

| Figure | Second release | This design | Corner |
|---|---|---|---|
| noise at 1 kHz | 123.5 nV/√Hz | 53.2 nV/√Hz | ff_hot |
| noise at 1 MHz | 30.4 nV/√Hz | 17.7 nV/√Hz | ff_hot |
| noise from 0.1 Hz to 10 Hz | 4.83 µV rms | 2.05 µV rms | tt |
| sinks' share at 1 kHz and 1 MHz | 91%, 87% | 79%, 82% | tt |
| UGF | 34.4 MHz | 33.5 MHz | ss_hot before, ff_hot now |
| phase margin | 63.8° | 67.9° | ff_hot |
| dc_gain | 90.4 dB | 95.1 dB | ss_hot |
| settling | 78.9 ns | 67.4 ns | ss_hot before, ff_hot now |
| supply power | 0.807 mW | 0.921 mW | tt |
| trim_cover, 30 samples | 2.47 | 5.75 | ss_hot |
| core reach | 7.44 mV | 7.64 mV | ss_hot |
| model_lsb | 35.82 µV | 36.40 µV | tt |
| calibrated offset, nominal | +1.4 µV | +2.9 µV | tt |
| drift, nominal | 0.96 µV/°C | 0.58 µV/°C | tt |
| drift, worst of 30 samples | 3.59 µV/°C | 1.55 µV/°C | tt |
| calibrated offset, 9 samples | −79.6 µV at 0.2 V | −60.0 µV at 0.2 V | ff_hot |
| shift from 0.45 V to 0.2 V, nominal | −36.0 µV | −38.8 µV | ff_hot |
| shift from 0.45 V to 0.2 V, 9 samples | six over 40 µV, worst −58.1 µV | four over 40 µV, worst −56.5 µV | ff_hot |

The drift over 30 samples comes from `signoff sim datasheet/coifa_curves.toml drift --corner tt --samples 30`.

The new instances and sizes redrew the mismatch samples. Read with the trim testbench at the four corners after the first LVS match of the drawn design, every corner holds at least one sample above +300 µV (two at tt, ss_cold and ss_hot, one at ff_hot, +1134 µV) and at least three below −300 µV before trim, so both DACs still step in the calibrations of the sign-off.

The headroom comes from the stage-1 testbench (`signoff sim crossings/coifa_crossings.toml stage1 --schematic`), which reads schematic node names. The sinks keep 0.101 V past saturation at ss_cold (0.100 V with a 0.7 V input), the pair keeps 0.123 V at a 0.2 V input at ff_hot, and A1 is at least 68.0 dB at 0.45 V (ss_hot) and 66.0 dB at a 0.2 V input at ff_hot.
