# Bias reference resized with the folding sinks

When the folding sinks were widened to 300 µm, the schematic's bench-current diode and its copies xmirp and xmirpc went from 10 µm to 40 µm, the weak diode xdioc from 1 µm to 1.6 µm, and the trim copy xmirt from 2.36/3 µm to 2.6/1 µm. LVS of the layout of the old sizes against the new schematic failed on those five devices (for example "xref is nfet_01v8 W=40 L=4 in the schematic and W=10 L=4 in the layout").

The sizes were changed in the table of `layout/coifa_bias.py`. The matched group keeps four fingers a device, each 10 µm wide, since fingers of 5 µm would have made the row 111 µm long and pushed the resistor bank past the array's width. `signoff run signoff/coifa_bias.toml -j 2` then ended SIGNOFF PASS, and the block grew from 24126 µm² to 25329 µm².
