# lvtn around the gates and npc around the poly contacts

The blocks drawn for the second release passed the drc check of the sign-off, yet broke two of the kit's periphery rules: lvtn.4b (lvtn must enclose each gate that it marks by 0.18 µm) at 212 gates of `coifa_core`, 56 of `coifa_comparator` and 10 of `coifa_bias`, and licon.15 (npc must enclose a poly contact by 0.1 µm) at 2 poly contacts of `coifa_bias`, where npc reached 0.085 µm past them. The kit's KLayout deck `sky130A.lydrc` reports both with its front-end section switched on; the deck that the sign-off runs, `sky130A_mr.drc`, has neither rule, and Magic's rules did not report them.

Cause: `mos()` in `layout/devices.py` and `finger_row()` in `layout/stage1.py` drew the lvtn box equal to the diffusion, so lvtn ended where each gate crosses the diffusion's edge. The npc strip that `finger_row()` draws over its gate contact bars ended at the ends of the bars, and a bar's licons sit as little as 0.08 µm inside its ends.

Fix: both draw lvtn 0.18 µm past the diffusion edges that the gates cross (`VT_GATE`), and the npc strip reaches 0.115 µm past the outer licons (`NPC_CT`). The outlines of the blocks did not change, and the three blocks passed the sign-off's drc and lvs again. `scripts/check_layout_rules.py`, run by `make layout-rules` in `make test`, checks both rules on every block; on the earlier GDS it found the same 212, 56, 10 and 2.
