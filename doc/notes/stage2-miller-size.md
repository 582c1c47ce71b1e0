# Miller capacitor resized in the schematic

After the Miller capacitor of `spice/coifa_stage2.spice` went from 26 µm to 28 µm, the lvs check of `signoff run signoff/coifa_stage2.toml -j 2` failed with "xmiller is cap_mim_m3_1 area=784 in the schematic and area=676 in the layout". The drawn stage still had the old size in its table of sizes.

The entry of `xmiller` in `SIZES` of `layout/coifa_stage2.py` now reads 28 µm by 28 µm, and the same command ended SIGNOFF PASS. The block grew from 1855 µm² to 1949 µm². The DC gain of `stage2_gain` did not change (28.36 dB at ss_hot, the worst corner), since the capacitor is open at DC.

With every block drawn, 28 µm left a UGF of 32.5 MHz at ss_hot. A run of `signoff sim signoff/coifa.toml loop step` at the four corners on the drawn blocks gave, for 26 µm, 27 µm and 28 µm, a phase margin at ff_hot of 60.4°, 63.8° and 66.9° and a UGF at ss_hot of 36.4 MHz, 34.4 MHz and 32.5 MHz. The capacitor is now 27 µm square, which keeps the phase margin above 62° at ff_hot with the most UGF.
