# Calibrated offset near ground

With the code of a 0.45 V calibration frozen, the follower at 0.2 V read −182.5 µV at ff_hot on the extracted core, a shift of −185 µV from its calibrated +2.4 µV (calibration testbench with the input steps, `signoff sim signoff/coifa.toml calibration --corner ff_hot --samples 0` on the first release). At tt, ss_cold and ss_hot the shift was below 20 µV.

The folded nodes sat at 0.30 V at ff_hot, where the lvt pair's source follows a 0.2 V input to 0.44 V. The pair then kept 0.046 V past saturation, and the first-stage gain A1 fell from 63.3 dB at 0.45 V to 57.6 dB. At ff_hot the mirror node sits 370 mV above v1, so the stage carries a systematic offset of that imbalance over A1, which the calibration cancels at 0.45 V only. When A1 falls, that offset grows, and the follower moves by the difference.

The folded nodes could not simply come down, because the sinks kept only 0.099 V past saturation at ff_hot and 0.108 V at tt, and below about 0.08 V they set the folded-node conductance and take A1 with them (see the note on first-stage gain). The sinks' current density came down first, and the folded nodes followed.

| Step | Sinks, bias copies | xdioc | Cc | Sink margin, least | Pair margin at 0.2 V, ff_hot | A1, least | Shift at ff_hot, code 0 | Phase margin at ff_hot |
|---|---|---|---|---|---|---|---|---|
| before | 75 µm, 10 µm | 1 µm | 26 µm | 0.099 V (ff_hot) | 0.046 V | 57.6 dB (ff_hot, 0.2 V) | −191 µV | 66.6° |
| 1 | 150 µm, 20 µm | 1 µm | 26 µm | 0.144 V (ss_cold) | 0.045 V | 58.1 dB (ff_hot, 0.2 V) | −193 µV | |
| 2 | 300 µm, 40 µm | 1.6 µm | 26 µm | 0.100 V (ss_cold) | 0.123 V | 62.6 dB (ss_hot, ff_hot, 0.2 V) | −36.5 µV | 59.5° |
| 2a | 225 µm, 30 µm | 1.4 µm | 26 µm | 0.109 V (ss_cold) | 0.103 V | 62.0 dB (ff_hot, 0.2 V) | −55 µV | 62.3° |
| 3 | 300 µm, 40 µm | 1.6 µm | 28 µm | as step 2 | as step 2 | as step 2 | as step 2 | 66.3° |

Step 1 widened the sinks alone, which bought saturation margin but left the pair where it was. Step 2 spent that margin on lowering the folded nodes by 80 mV through a wider weak diode on vbnc, and met every budget of the range except the phase margin, because the sinks' drain capacitance on the folded nodes lowered their pole. The narrower variant 2a kept more phase but left a shift of 55 µV, past the 40 µV budget. Step 3 keeps step 2 and enlarges the Miller capacitor from 26 µm to 28 µm square (1.35 pF to 1.57 pF), which takes the crossover down from the folded-node pole. Once every block was drawn, 28 µm left the UGF at 32.5 MHz at ss_hot, and the capacitor was set to 27 µm (1.46 pF), with 63.8° at ff_hot and 34.4 MHz at ss_hot on the drawn blocks (see the note on the Miller capacitor size). Step 3 with the 27 µm capacitor is the design.

The reference diode and its copies must keep the sinks' density, so they went to 40 µm. Their lower gate voltage cut the current of the trim reference copy xmirt (lvt, 2.36/3 µm) to 0.43 of its value and the LSB at tt from 34.7 µV to 14.8 µV. xmirt was resized by its temperature slope at tt, reading the LSB from the offset at code +128.

| xmirt | LSB at −40 °C | 27 °C | 105 °C |
|---|---|---|---|
| 5.0/3 µm | 36.5 µV | 33.9 µV | 31.5 µV |
| 4.0/2 µm | 37.1 µV | 35.5 µV | 33.3 µV |
| 3.0/1.5 µm | 32.4 µV | 31.8 µV | 30.4 µV |
| 2.7/1 µm | 35.9 µV | 35.8 µV | 34.4 µV |

A shorter copy tracks the pair's gm more closely at the lower gate voltage, and 2.6/1 µm is the design. The LSB then reads 34.4 µV at tt, 29.2 µV at ss_hot, 37.3 µV at ff_hot and 30.1 µV at ss_cold, against 34.7, 32.4, 36.8 and 30.0 µV before.

Over supply and temperature at tt with the code frozen (R3.1), the follower moves from its 1.8 V, 27 °C value by +52.3 µV and −43.8 µV at 1.7 V and 1.9 V, and by +44.5 µV and −68.8 µV at −40 °C and 105 °C, against +55.2, −45.5, +44.2 and −73.8 µV before.

On the extracted core with the other blocks as schematics, the calibration testbench at the four corners then gave shifts from 0.45 V to 0.2 V of +4.3 µV (tt), +5.3 µV (ss_cold), +10.8 µV (ss_hot) and −37.2 µV (ff_hot), and from 0.45 V to 0.7 V of −2.7, −3.2, −4.5 and −1.0 µV. The phase margin at ff_hot on the extracted core is 64.8°.

With every block drawn and the 27 µm capacitor (`signoff run signoff/coifa.toml` before the clean-clone run), the nominal shifts to 0.2 V are +4.8, +5.1, +12.8 and −36.0 µV at tt, ss_cold, ss_hot and ff_hot, and to 0.7 V −3.0, −2.6, −5.8 and −1.8 µV. Over the nine samples the shifts stay within 23 µV at tt, ss_cold and ss_hot, but at ff_hot six samples pass the 40 µV budget towards 0.2 V, the worst by −58.1 µV (sample 3). The samples carry imbalances of their own between the mirror node and v1, which the same fall of A1 turns into offset. The rows still hold with margin, since the worst offset at 0.2 V is −79.6 µV against 150 µV. The repair has used its three attempts, so the budget miss is kept as found and listed as pending.

Runs: `signoff sim crossings/coifa_crossings.toml stage1 --schematic` at the four corners with `--at input=0.2,0.45`, `--at code=0,128`, `--at vdd=1.7,1.8,1.9` and `--at temp=-40,27,105`, and `signoff sim signoff/coifa.toml loop --schematic`, on copies of the stage-1, bias and stage-2 schematics at each step, and `signoff sim signoff/coifa.toml calibration loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on the design. The stage-1 testbench now prints both margins (`sink_margin`, `pair_margin`) from the devices' own saturation voltage.
