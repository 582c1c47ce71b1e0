# PMOS cascode bias window

The wide-swing mirror leaves the load and its cascode together only the source-gate voltage of the load, which for the lvt load at ff_hot is 0.35 V to 0.48 V. The first cascode bias came from a resistor and a separate lvt diode. Its drop tracked neither device, and at ff_hot the mirror-side cascode was in triode (0.09 V to 0.15 V across it), which gave a systematic offset of -2 mV there.

The cascode gate now comes from a replica of the load stack at one fifth of the current: the same degeneration drop, a load and a cascode at the same densities, and 0.18 V of resistor between their gates. At ff_hot the cascode and the load then keep 0.26 V and 0.31 V, and the systematic offset is below 0.45 mV at every corner. Lengthening the loads from 0.5 µm to 1 µm also widened the window, because the lvt threshold is higher at that length.
