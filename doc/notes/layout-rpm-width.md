# rpm around a narrow res_high_po

A 0.35 µm `res_high_po` drawn by `layout/devices.py` with rpm, psdm and npc 0.2 µm past the poly, as listed in Known here (Drawing SKY130 with klayout.db), failed KLayout's rpm.1a in the drc check of `signoff run --only drc,lvs` on a trial cell of the primitives: rpm must be at least 1.27 µm wide, and 0.35 + 2 × 0.2 is 0.75 µm. Magic did not report it. The trial cell behind those values passed because its resistor was wider.

`res_high_po()` now grows rpm, psdm and npc across the resistor to at least `RPM_W` (1.27 µm) and keeps 0.2 µm past the heads. A 0.35 µm resistor of l = 5 µm then passed both decks and LVS.
