.subckt coifa_stage2 v1 out vbp vdd vss

* source, 25 times the pmos reference
xsource out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=1 nf=20 ad=145 as=145 pd=512 ps=512

* driver, about 3 mS at 250 uA with a short channel for a small gate
xdriver out v1 vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=52.9 ps=52.9

* miller compensation, 1.46 pF and about 2.3 kohm
* 27 um (was 26) takes the crossover down from the folded-node pole, which the wider sinks lowered
* a larger resistor lifts the gain above the zero to near 0 dB at ss_cold, where the crossover then jumps out
xzero v1 zero vss sky130_fd_pr__res_high_po w=1 l=6
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends coifa_stage2
