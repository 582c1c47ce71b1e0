# Poly contacts beside p-diffusion

The trim DAC array's first draw put the contacts of each row's vbt poly sheet, and of the dummy units' own poly, 0.2 µm from the nearest p-diffusion, which is the kit's licon.14 (0.19 µm) with a little margin. KLayout's deck passed it. The drc check of `signoff run --only drc,lvs` on a configuration of kind analog holding the array alone (cell coifa_trimpair, the two DAC instances of coifa_core) failed on Magic's full rules with 1740 errors "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)".

Magic adds the psdm enclosure of the diffusion (0.125 µm) to the licon.9 spacing of a poly contact from psdm (0.11 µm), so beside p-diffusion a poly contact needs 0.235 µm, not 0.19 µm. The gate contacts of `layout/devices.py` were clear of it (their licons sit 0.365 µm from the diffusion); only contacts placed by hand beside the diffusion met it.

`CT_OFF` in `layout/trimdac.py` is now 0.24 µm, which moves the dummy columns 0.08 µm further from the end columns (0.89 µm of field instead of the 0.4 µm between units).
