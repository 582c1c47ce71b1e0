# Outer reset sources off the vss strip

The first draw of the comparator ran the vss strip over the latch's nmos only between x = -3 µm and +3 µm, which held the regeneration nmos and the inner resets (xrla, xrlb). The outer resets (xrxa, xrxb) sit 0.7 µm further out, and their source columns were drawn down to a height where no strip lay under them. The lvs check of `signoff run signoff/coifa_comparator.toml --only drc,lvs -j 2` failed with 23 nets in the layout against 22 in the schematic, port vss lacking one nfet_01v8 source and an unmatched net at (-3.885, 48.95).

The strip now runs from -4.4 µm to +4.4 µm, under all four reset sources. The same command then reported the lvs check passed.
