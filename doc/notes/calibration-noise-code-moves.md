# Noise moves the frozen code by 2 codes

The model bench calibrates 100 seeds of the amplifier's input-referred noise at each corner, with the density of a `.noise` run on the extracted blocks. At tt, with 26.4 nV/√Hz at 1 MHz and 124 nV/√Hz at 1 kHz, 9 of the 100 seeds freeze 2 codes away from the noiseless code (8 above, 1 below) and the other 91 on it, so the row `cal_noise_code_error` (at most 1 code) is missed. It is missed at every corner.

| Corner | Density at 1 kHz | Density at 1 MHz | Noiseless code | Seeds 0 / 1 / 2 or more codes off |
|---|---|---|---|---|
| tt | 123.5 nV/√Hz | 26.37 nV/√Hz | 0 | 91 / 0 / 9 |
| ss_cold | 120.8 nV/√Hz | 21.70 nV/√Hz | 6 | 96 / 0 / 4 |
| ss_hot | 123.1 nV/√Hz | 30.28 nV/√Hz | 4 | 76 / 0 / 24 |
| ff_hot | 123.2 nV/√Hz | 30.41 nV/√Hz | −8 | 86 / 0 / 14 |

No seed lands 1 code away. A power-up calibration starts from code 0 with a step of at least 16 LSB, its steps stay powers of two until the step has halved to 1 LSB, and it freezes after exactly four steps of 1 LSB. Every step but those four is even, so away from full scale the frozen code is always even, and noise can only move it in steps of 2 codes (about 72 µV at tt). The row of 1 code therefore holds only where the noise never moves the code.

The noise that moves the code has two parts. The white floor, integrated over the 1.5 µs of each release, gives about 15 µV rms at each decision, which can turn one of the last four decisions. The flicker noise below about 30 kHz (about 12 µV rms at tt) is nearly constant over a 20 µs calibration, so it shifts the null itself, and a null near the middle between two even codes then freezes on the other one.

The fix is the lower density of the resized first stage (Design review, R5.1 and R5.4). Until the row holds, it stands in `signoff/pending` with the figures of the model bench. The run that gave these figures is `signoff sim signoff/coifa.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`.
