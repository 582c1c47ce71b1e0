# Bias fingers in another model bin

The first drawn bias generator split its wide devices into fingers of at most 5 µm (the PMOS reference and cascode-gate copy, 20 µm each, into four) or 6 µm (the replica load of 6.6 µm into two of 3.3 µm, the replica cascode of 24 µm into four). It passed DRC, LVS and its own row. On the amplifier, `signoff run signoff/coifa.toml` then missed two rows: the UGF read 27.4 MHz at ss_hot (at least 30 MHz) and the trim LSB 40.9 µV at tt (at most 40 µV), and the supply power at tt fell from 0.81 mW to 0.75 mW.

The extracted netlist is simulated finger by finger, and the kit's models are binned by finger width. The pfet_01v8 bins change at 5 µm and 7 µm, so a 5 µm finger of the reference used other parameters than the 25 µm fingers of the tail and of the stage-2 source that copy it, and the tail current, gm1 and with it the UGF fell, while the LSB, a unit current over gm1, rose. LVS compares only the total width, so it could not see this.

The script now keeps every finger in the bin of the schematic's device: the matched PMOS pair is drawn as one two-finger unit a device, 10 µm a finger, and a lone device takes fingers of up to 12 µm (one finger for the replica load and two for the replica cascode). The same run then met every row, with a UGF of 34.4 MHz at ss_hot and an LSB of 35.8 µV at tt. The other drawn blocks were checked the same way, and their extracted fingers have the schematic's widths.
