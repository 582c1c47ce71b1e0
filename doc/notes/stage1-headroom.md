# First-stage headroom with standard-threshold loads

The first netlist used `pfet_01v8` for the PMOS loads, the PMOS cascodes and their bias diode. At typical corner the loads needed 1.39 V of source-gate voltage at 44 µA, so with 0.3 V across the degeneration resistor the mirror node sat at 0.11 V and the NMOS cascode on the mirror side was in triode. The amplifier showed 52 mV of offset. At ss_cold and 1.7 V the stack cannot fit at all.

The loads and the PMOS cascodes are now `pfet_01v8_lvt`, as is the replica in the bias that sets the cascode gate. The DAC cascodes, which share that gate, are lvt too, so that the unit sources keep about 0.5 V across them.
