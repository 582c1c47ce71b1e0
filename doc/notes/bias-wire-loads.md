# Estimated wire loads in the drawn bias generator

The first lvs check of `signoff run signoff/coifa_bias.toml --only drc,lvs -j 2 -D bias_netlist=` failed with "the schematic holds ideal elements, which can't be drawn: cvbp, cvbpc, cvbnc, cvbt". The estimated wire loads of the schematic were still in place. They were removed from `spice/coifa_bias.spice`, since the extracted netlist carries the wiring, and the next run of the same command matched.
