# Reaching the pins of the kit's cells

The drive gates of `coifa_switches` are the kit's `sky130_fd_sc_hd` cells, placed from the kit's GDS as subcells. A trial cell of kind analog with one `inv_2` and one `tapvpwrvgnd_1` matched in LVS at once, but its drc check (`signoff run --only drc,lvs` on the trial configuration) failed with 8 errors in KLayout (li.3 and m1.2) and 37 in Magic (li.3 and met1.2). The pins had been reached with the `stack()` of `layout/devices.py`, which draws its own li pad around the mcon and grows the met1 pad to the minimum area, so both pads came within 0.17 µm and 0.14 µm of the cell's other li and of the pad on the next pin, 0.46 µm away.

The script now places only an mcon on the cell's own li pin, with a met1 pad and a met2 pad of 0.26 µm by 0.32 µm around the mcon and the via, and takes the pin lines up on met2. The block then passed both decks.
