# nsdm between the reset devices

Each side of the latch has two reset nmos of 0.5/0.15 µm, drawn as separate diffusions 0.5 µm apart. Their nsdm, 0.125 µm around each diffusion, was then only 0.25 µm apart, and KLayout's deck reported 2 errors of nsdm.1 (0.38 µm) at (±2.905, 49.2) in the drc check of `signoff run signoff/coifa_comparator.toml --only drc,lvs -j 2`. Magic did not report it.

The diffusions are now 0.7 µm apart, which leaves 0.45 µm between the implants. The same command then reported no nsdm.1 error.
