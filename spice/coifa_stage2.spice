.subckt coifa_stage2 v1 out vbp vdd vss

* source, 25 times the pmos reference
xsource out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=1 nf=20 ad=145 as=145 pd=512 ps=512

* driver, about 3 mS at 250 uA with a short channel for a small gate
xdriver out v1 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9

* miller compensation, 3.5 pF and about 1.9 kohm
* 42 um scales cc with gm1, which doubled, and keeps the crossover below the folded-node pole
* rz falls as gm1 rises, because a larger gm1 rz lifts the gain above the zero to near 0 dB at ss_cold,
* where the crossover then jumps out
xzero v1 zero vss sky130_fd_pr__res_high_po w=1 l=5
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=42 l=42
.ends coifa_stage2
