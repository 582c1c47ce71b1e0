# Load resistor implant beside the substrate strip

The load resistors were first drawn from 1.0 µm above the bottom of the block, where the p-tap strip of vss lies from 0 to 0.45 µm. `res_high_po()` puts psdm 0.2 µm past the poly, and the strip's psdm reaches 0.125 µm above the tap, so the two were 0.225 µm apart. KLayout's deck reported 8 errors of psdm.1 (0.38 µm) along y = 0.69 µm, one under each resistor segment, in the drc check of `signoff run signoff/coifa_comparator.toml --only drc,lvs -j 2`.

The segments now start 1.3 µm above the bottom (`RES_Y`), 0.525 µm of implant spacing. The outer segment still reaches the strip with its met1. The same command then reported no psdm.1 error.
