# Drift of the trimmed samples after the input-range stage 1

With the first stage resized for the input range, the worst drift over 30 mismatch samples at tt rose from 2.17 µV/°C to 3.59 µV/°C. The drift bench now prints each sample's drift in two parts: the drift of its own offset at code 0 (`untrimmed_uv_per_c`), and the drift of the held code's weight, the offset at the code less the offset at code 0 (`trim_uv_per_c`). The worst of either part is taken over the sweep, so the two need not add to the drift.

| Sample | Code | Offset before trim | Drift | Own drift at code 0 | Drift of the code's weight |
|---|---|---|---|---|---|
| 23 | −89 | −3382 µV | 3.59 µV/°C | 2.30 µV/°C | 2.19 µV/°C |
| 3 | +11 | +354 µV | 2.50 µV/°C | 2.52 µV/°C | 0.17 µV/°C |
| 26 | −39 | −1369 µV | 2.47 µV/°C | 1.73 µV/°C | 0.77 µV/°C |
| 15 | +51 | +1910 µV | 0.45 µV/°C | 1.02 µV/°C | 1.24 µV/°C |

The code's weight drifts by 0.016 µV/°C to 0.026 µV/°C a code (0.021 on average over the 24 samples with 10 codes or more), so the LSB is no longer flat over temperature. At the nominal circuit the LSB reads 36.2 µV, 35.9 µV and 34.2 µV at −40 °C, 25 °C and 105 °C (codes +16 and −16), a fall of 4.6% from 25 °C to 105 °C, where the first release's trim reference held 34.6 µV, 34.7 µV and 34.5 µV. The resize widened the bench-current diode with the sinks, which lowered its gate voltage, and the lvt copy that feeds the DAC reference (`xmirt`) was then chosen at 2.6/1 µm from four sizes, none of which held the LSB flat (see the note on the input range).

Sample 23 carries the largest offset of the 30 (−3.38 mV, about 2.8 sigma), so it needs the largest code. From 25 °C to 105 °C its offset at code 0 grows by 3.3% in magnitude while the LSB of its DAC falls by 5.1%, and the held code under-corrects by both. The two parts therefore add in the negative samples, while in the positive samples with large codes (15, 17, 20) they partly cancel. The rise of the worst drift is therefore the weight term of a large code, 2.19 µV/°C for sample 23, which the first release's flat LSB did not have, on a sample whose own drift (2.30 µV/°C) is near the worst of the set. The mean drift over the 30 samples is 1.34 µV/°C (1.10 µV/°C in the first release), and every sample stays within the stretch limit of 5 µV/°C.

Fix: none in the second release's stage 1. The first stage resized for noise scales the trim reference copy with the tail (`xmirt` at 5.8/1 µm in two fingers), and its LSB reads 36.7 µV, 36.5 µV and 35.0 µV at −40 °C, 25 °C and 105 °C, a fall of 4.0%, so the weight term per code is nearly unchanged. Its pair and sinks have twice and three times the area, however, and the spread of the offsets before trim over the 30 samples fell from 1.17 mV to 0.71 mV (largest code −39, was −89). The worst drift of the 30 samples is now 1.55 µV/°C (sample 6, code −39) and the mean 0.65 µV/°C, and the nominal circuit drifts by 0.58 µV/°C. A trim reference that holds the LSB flat over temperature again would take the remaining weight term off the large codes.

Runs: `signoff sim datasheet/coifa_curves.toml drift --corner tt --samples 30 -j 1 --out build/trace/drift` on commit 11a68a1 (the second release's stage 1 with the split drift bench) and on commit 2602d15 (the stage resized for noise), and the LSB from the drift bench's deck at codes +16, 0 and −16 of the nominal circuit over the same temperature sweep, on both.
