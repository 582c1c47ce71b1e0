# Trim reference against temperature

The DAC unit current and the stage-1 tail were both copies of the 10 µA bench current, so the unit current was flat over temperature (13.96 nA at −40 °C, 13.75 nA at 105 °C at tt), while the input pair's gm per ampere falls as the temperature rises. The input-referred LSB therefore grew from 30.3 µV at −40 °C to 34.6 µV at 27 °C and 37.7 µV at 105 °C (tt, nominal circuit, codes −16 and +16). A part trimmed at 27 °C carries its code times the change of the LSB as drift, so the large codes drifted most. Over 30 mismatch samples at tt the drift bench gave up to 5.56 µV/°C (sample 22, code +90) and 5.50 µV/°C (sample 7, code −110), above the specification's stretch limit of 5 µV/°C, with a mean of 1.50 µV/°C.

Samples with small codes drifted less than a constant-volt LSB would predict, because part of their offset is current mismatch in the folded branch, which is also referred to the input through the pair's gm. Sample 1 (code −12) read −384 µV, −420 µV and −470 µV before trim at −40 °C, 27 °C and 105 °C once the nominal offset is removed, which follows the LSB more than a fixed voltage does. The wide samples are dominated by the pair's threshold mismatch, which stays nearly fixed in volts.

## Bound from an ideal reference

Before any device change, the drift bench was run with an ideal current added to the reference diode in a scratch copy of the bias (a behavioural source outside the product, which adds no mismatch draw and so keeps every sample). It scaled the unit current by LSB(27 °C)/LSB(T) in full, or by half of that change.

| Reference | Nominal | Sample 1 | Sample 2 | Worst of 30 | Mean of 30 | Above 5 µV/°C |
|---|---|---|---|---|---|---|
| bench-current copy (design before) | 0.95 µV/°C | 1.12 µV/°C | 0.67 µV/°C | 5.56 µV/°C | 1.50 µV/°C | 2 |
| ideal, half of the tracking | 0.95 µV/°C | 1.35 µV/°C | 1.20 µV/°C | 3.30 µV/°C | 1.15 µV/°C | 0 |
| ideal, full tracking | 0.95 µV/°C | 1.57 µV/°C | 2.04 µV/°C | 2.51 µV/°C | 1.16 µV/°C | 0 |

Full tracking gives the lowest worst case at the same mean, although samples 1 and 2, whose offsets are mostly current mismatch, get worse. The nominal circuit does not move, because at code 0 both DACs steer to ground and its drift of 0.95 µV/°C is the first stage's own balance error (see the first-stage gain note).

## Attempt 1: a low-threshold reference copy

The copy of the bench current that feeds the 512-unit reference diode (`xmirt`) was changed from a standard NMOS of 13.6 µm by 8.5 µm to an lvt NMOS (`nfet_01v8_lvt`) of 2.36 µm by 3 µm on the same gate. Its threshold sits 0.08 V below that of the bench-current diode (0.45 V against 0.54 V at tt, where the diode has 0.18 V of overdrive), so its overdrive is the diode's plus that gap. As the temperature rises the diode's overdrive grows with the falling mobility, the fixed gap becomes a smaller part of it, and the copy's current falls. At tt the unit current became 15.97 nA, 13.91 nA and 12.60 nA at −40 °C, 25 °C and 105 °C, close to the ideal full tracking (1.148 and 0.905 of the 25 °C value, where the ideal is 1.139 and 0.916). The length of 3 µm was chosen from lengths of 1 µm to 16 µm, because the longer copies overshoot the ideal and the shorter ones fall short. The width sets the 27 °C unit current equal to the old one within 0.5%.

Changing the model of the device changed the mismatch draws of every later device, although no instance was added or removed and both models take two draws. All 30 samples are therefore new draws, and their drift is compared with the old set by its statistics. Both fixed samples are still negative before trim at every corner (−1149 µV and −1385 µV at tt), as before the change, so the row `cal_sample_positive` stays open for the same reason and `cal_sample_negative` holds.

| Figure | Before | Attempt 1 | Limit |
|---|---|---|---|
| drift, nominal | 0.95 µV/°C | 0.95 µV/°C | 5 µV/°C (stretch) |
| drift, sample 1 (code) | 1.12 µV/°C (−12) | 1.11 µV/°C (−33) | 5 µV/°C (stretch) |
| drift, sample 2 (code) | 0.67 µV/°C (−29) | 0.47 µV/°C (−39) | 5 µV/°C (stretch) |
| drift, worst and mean of 30 samples | 5.56 and 1.50 µV/°C | 2.17 and 1.10 µV/°C | 5 µV/°C (stretch) |
| core_reach_pos, core_reach_neg, least of four corners | 7.80 mV, 7.77 mV (ss_cold) | 8.27 mV, 8.25 mV (ss_hot) | at least 6.8 mV |
| trim reach over 30 samples, least of four corners | 7.45 mV (ss_cold) | 7.85 mV (ss_cold) | |
| trim reach sigma over 30 samples | 0.14 mV to 0.17 mV | 0.17 mV to 0.24 mV | |
| trim_cover, worst of 30 samples and four corners | 2.19 (ss_cold, sample 7) | 3.87 (ff_hot, sample 15) | at least 1.2 |
| offset_cal, nominal, worst of four corners | 15.6 µV (ss_hot) | −38.8 µV (ss_hot) | at most 150 µV (stretch 100 µV) |
| offset_cal_mismatch, worst of two samples and four corners | −30.2 µV (tt, sample 2) | −44.2 µV (ss_cold, sample 2) | at most 150 µV |
| cal_cycles, cal_cycles_mismatch | 109, 118 | 109 (ss_hot), 127 (ff_hot, sample 2) | at most 250 |
| `vbt` within 1 mV of its final value, from the start of the supply ramp | 8.67 µs (ss_cold) | 9.39 µs (ss_hot) | end of the 64-clock wait, 13.9 µs |
| supply_power at tt, startup | 0.821 mW, 0.99 µs | 0.821 mW, 0.99 µs (ss_cold) | at most 1.3 mW, 10 µs |
| dc_gain, ugf, phase_margin, settling | 90.8 dB, 41.2 MHz, 64.6°, 63.1 ns | 90.8 dB, 41.2 MHz, 64.6°, 63.6 ns | |

Every row holds at every corner, so the attempt is kept. The LSB now reads 34.6 µV, 34.7 µV and 34.5 µV at −40 °C, 25 °C and 105 °C (tt, nominal circuit, codes −16 and +16). The calibrated offsets are larger than before (up to 44 µV), because the calibrations end on new samples and codes and the controller's dither of one LSB decides where each freezes. They stay inside the specification's stretch limit of 100 µV. The figures of the old column come from the clean-clone run of the README, except the drift, the reach over 30 samples and the `vbt` settling, which were run on the old netlist with the commands below.

The reach at ss_cold rose by 6%, because the cold unit current is larger, and the least reach moved to ss_hot. The spread of the reach over the samples is set by the copy's own match. The lvt copy has a sixteenth of the old gate area but a larger overdrive, and the reach sigma grew by about 30%.

Runs (each from the project root after `make extract`, with the drift bench added to a scratch copy of `signoff/coifa.toml`): `signoff sim CONFIG drift --corner tt --samples 30 -j 2` before and after, the same with the ideal source, `signoff sim signoff/coifa_core.toml core --corner tt,ss_cold,ss_hot,ff_hot`, and `signoff sim signoff/coifa.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot` for trim (30 samples), calibration (2 samples), startup, loop, step and comparator, each on the old and the new netlist except calibration, startup, loop, step and comparator, whose old figures are the README's. The settling of `vbt` came from a scratch copy of the start-up testbench that saves the line.
