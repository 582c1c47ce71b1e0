# Estimated wire loads in a drawn block

The first lvs check of `signoff run signoff/coifa_switches.toml --only drc,lvs -j 2` failed with "the schematic holds ideal elements, which can't be drawn: cgp, cgn, ccalb, ccald, choldon and 3 more". The estimated wire loads of the schematic were still in place. They were removed from `spice/coifa_switches.spice`, since the extracted netlist carries the wiring, and the next run matched.
