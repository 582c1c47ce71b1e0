# Met3 tab beside the Miller capacitor

The out line of `coifa_stage2` first reached the Miller capacitor's met3 plate through a 0.6 µm met3 tab from the side, with its via2 0.7 µm from capm. The drc check of `signoff run signoff/coifa_stage2.toml --only drc,lvs -j 2` failed with 8 errors of Magic's capm.11, "MiM cap spacing to unrelated metal3 < 1.34um", at the corners where the tab met the plate. KLayout's deck passed it. Magic counts the tab's edges as met3 apart from the plate although they are one shape.

The met3 plate is now widened on that side over the capacitor's full height, out to the via, so that it stays a rectangle around capm. The same command then passed both decks, and LVS still matched.
