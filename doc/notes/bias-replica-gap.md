# Replica gap of the PMOS cascode bias

The schematic gave the gap between the replica load's gate (vbpl) and the cascode gate (vbpc) as 0.18 V. The bias testbench measured 0.238 V at tt and 0.218 V to 0.279 V over the four corners on the extracted netlist (`signoff run signoff/coifa_bias.toml -j 2`), and within 3 mV of that on the schematic (`signoff sim signoff/coifa_bias.toml bias --corner tt,ss_cold,ss_hot,ff_hot -j 2 --schematic`). The 0.18 V was the gap before xgap3 was lengthened from 36 µm to 72 µm for the first-stage gain. The circuit is kept, and its comment now gives about 0.24 V, which the testbench checks within 0.18 V to 0.30 V before it prints the supply current.
