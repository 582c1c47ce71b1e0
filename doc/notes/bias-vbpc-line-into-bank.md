# vbpc line across the resistor bank

In the first bank of replica resistors, the vbpc line of the channel ran on met2 to the far end of xgap3 and passed the via stacks that bring vbpl and rc5 down onto the bank's left ends. At the nominal sizes it passed 1.45 µm below the rc5 stack. With the reference group at 14 µm, the rows above the channel rose by 1 µm and the line came within the 0.14 µm met2 spacing of that stack. The drc check of `signoff run CONFIG --only drc,lvs -j 2 -D bias_netlist=`, on a scratch configuration with that size in copies of the schematic and the script, reported 1 error of m2.2 in KLayout's deck and 13 errors of met2.2 in Magic near (79.0, 141.7).

xgap3 now starts at the bank's left edge. Its vbpc end is carried on met1 to a met3 riser 0.75 µm left of the bank, so the line stops short of the bank. The same scratch run then passed both decks and LVS. So did the nominal layout and copies with the group at 6 µm, 20 µm and 60 µm.
