# Mismatch draws and instance order

The first version of the larger bias gap added a fourth resistor unit (`xgap4`) to the PMOS cascode replica. Every other row held, but the two sign rows `cal_sample_positive` and `cal_sample_negative` failed at all four corners. Sample 1, which read −780 µV before trim at tt, read +498 µV, and sample 2 moved from +1601 µV to +1053 µV, so both samples carried the same sign.

The kit draws each device's mismatch in netlist order, and the bias is expanded before the core. One added instance therefore shifts the draw of every later device, and both samples become new draws. Size changes alone keep the order, because each device still takes the same number of draws. A change of model does not: the trim reference copy's move from `nfet_01v8` to `nfet_01v8_lvt` redrew every sample, although both models take two draws (see the trim reference note).

The gap is now the third unit lengthened to l = 72 µm, which sets vbpc within 2 mV of the four-unit chain. The samples read −759 µV and +1626 µV at tt, and both sign rows hold at every corner. The same reshuffle happens whenever an instance is added or removed ahead of the core, so the signs must be read with `trim --samples 2` after any such change, as for the extraction.

Runs: `signoff run signoff/coifa.toml` with four units (SIGNOFF FAIL on the two sign rows) and with the lengthened unit (SIGNOFF OPEN, only the pending rows open), and `signoff sim crossings/coifa_crossings.toml trim --corner tt --samples 2` on both netlists.
