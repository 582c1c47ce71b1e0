# DAC dummies that LVS does not drop

Each DAC has 255 units in 256 sites, so the array has two sites left over at its centre, under a row's vbt poly sheet. A unit drawn there with source, drain and well on vdd keeps its gate on vbt, since the sheet cannot be cut around it and contacted inside the row. In the lvs check of `signoff run --only drc,lvs` on a trial cell, netgen dropped a PMOS with all four terminals on vdd but kept one with source, drain and well on vdd and its gate on another net, and LVS failed with one pfet_01v8 too many.

The two leftover sites are therefore left empty (the sheet runs on over field), and the ring of dummies around the array has poly of its own: one sheet per dummy row, and one island per dummy unit at the row ends, each contacted on its outer side and tied by li to the n-tap strip. The vbt sheet of a row is contacted between the end unit and its dummy, which puts 0.89 µm of field there instead of 0.4 µm.
