# met1 beside the bias supply via

The vdd strip of the bias devices is carried to the vdd rail on met2, since the load resistors' heads lie across its path on met1. Its first via sat at x = -3.25 µm, 0.04 µm from the source column of the diode pmos, and the tie of the triode nmos gate to the strip ran beside both. KLayout's deck reported 1 error of m1.2 and Magic 6 errors of met1.2 (0.14 µm) near (-3.0, 3.5) in the drc check of `signoff run signoff/coifa_comparator.toml --only drc,lvs -j 2`.

The strip now starts at -4.0 µm with the via at -3.7 µm, and the gate tie is drawn on the other side, at +3.0 µm to +3.4 µm. The same command then reported the drc check passed, with no error left in either deck.
