# Channel tracks of the switch gates

The gate lines of the switches run on met3 tracks in two channels, one under the row of drive gates for the NMOS gates and one over it for the PMOS gates. The pin lines of the drive gates come down or up on met2 to their tracks, and each switch's gate stub reaches its track on met1, so a stub's via must stay clear of every pin line that passes its track.

In the first order of the tracks, the PMOS shunt gates, whose gate bars are only 1.5 µm long beside the axis, found no such place, and `layout/coifa_switches.py` stopped with "no free place for a gate stub". The tracks that stubs reach now lie farthest from the drive row, so that a pin line passes them only on its way to a track farther out, and the stubs found places that mirror each other on both sides.

The next drc check of `signoff run signoff/coifa_switches.toml --only drc,lvs -j 2` failed with 12 errors of KLayout's m3.2 and 75 of Magic's met3.2. The via stacks of `stack()` grow the met3 pad to the minimum area, 0.65 µm along the channel's height, which reached the next track at a pitch of 0.7 µm. The vias to the tracks are now drawn without a met3 pad, the 0.33 µm track enclosing the via2 by 0.065 µm, and the same command passed both decks and LVS.
