# Mismatch samples of the extracted core

On the schematic the two fixed mismatch samples had pre-trim offsets of opposite sign at every corner (−780 µV and +1601 µV at tt), so the calibrations of the sign-off stepped both DACs. The merged extracted netlist of the core holds the same devices in Magic's order and grouping, and the kit draws each device's mismatch in netlist order, so both samples became new draws. They read −419 µV and −1008 µV at tt and are negative at all four corners (`signoff sim signoff/coifa.toml trim --corner CORNER --samples 2`). Magic's netlist with every unit as its own device gave −633 µV and +1960 µV at tt, but it is too slow for the calibrations of CI.

Choosing a netlist order for the sake of its draws would only hide the gap, so nothing in the design was changed. The row `cal_sample_positive` fails at every corner and stands in the pending list. A larger sample count in the locked mismatch rows is the fix. The DAC of positive codes is still judged at every corner by the core's own row `core_reach_pos`, whose full-scale reach is 7.80 mV at ss_cold, but no calibration steps it.
