# Trim gate line settling after power-up

The first calibration at tt ran the code to +255 and raised `range_err`, while the static trim testbench showed a reach of 8.8 mV. The DAC gate line `vbt` carried about 190 pF of gate (two DACs of 255 units of 1 µm by 20 µm, two in series, and a 64-unit reference diode), and the reference diode was fed with only 0.88 µA. After the supply ramp the line was still falling at 27 µs (1.61 V at 12 µs, 1.32 V at 27 µs), so the DACs gave almost no current while the controller stepped the code.

The unit is now one 0.8 µm by 20 µm device, and the reference diode holds 512 units fed with 6.4 µA from a long copy of the bench current. The gate area fell to about 60%, and the slew current rose seven times at the same unit current. In a testbench with the supply ramp, the calibration hold and a full-scale code step at 12 µs, the reach at 13 µs equals the reach at 30 µs to 0.1 µV at tt, ss_cold, ss_hot and ff_hot. The full calibration at tt then froze the codes of both mismatch samples without a range error.
