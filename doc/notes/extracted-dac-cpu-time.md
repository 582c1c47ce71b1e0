# CPU time of a calibration with every DAC unit as its own device

The drawn core extracts every DAC unit and every finger as a device of its own, so each DAC becomes 255 unit transistors instead of eight. To time that before drawing, the calibration testbench was run at ss_hot on a schematic whose DAC units were written out one by one (263 PMOS a DAC), nominal circuit only. It had not finished when signoff's 10-minute limit ended it (`signoff sim` of the calibration bench at ss_hot, `--samples 0`, 601 s). The same run on the schematic with one device a bit took 154 s. With twelve calibration transients in the sign-off, the unit netlist alone would take CI past its 30-minute budget on 8 cores.

The core is therefore signed off on its extracted netlist with parallel transistors merged (`layout/merge_parallel.py`). Transistors that share all four nets, model, W and L become one device with `m` and `mult` equal to their count, so that the mismatch draw of a bit is scaled to the gate area of all its units, and every capacitor that Magic extracted is kept. Signoff accepts the merged netlist only when it matches the schematic and holds at least half of Magic's capacitance.
