.subckt coifa_stage1 gp gn v1 foldp foldn vbp vbpc vbn vbnc vdd vss

* tail, no cascode for the headroom at 0.7 V input
* 100 uA raises gm1, which sets how much of the sinks' noise reaches the input
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=8 ad=58 as=58 pd=204.6 ps=204.6

* input pair, wells on the common source
* w = 600 gives 9 % more gm than w = 300 at the same current, for the sinks' thermal noise at 1 MHz
* l = 1 keeps the common-source pole, above which the signal goes through the mirror alone, clear of the crossover
xinp foldp gp tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=24 ad=174 as=174 pd=613.9 ps=613.9
xinn foldn gn tail tail sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=24 ad=174 as=174 pd=613.9 ps=613.9

* folding sinks, 100 uA each, at least the tail current so that a slewing pair cannot starve a branch
* w/l = 100 copies the reference at ten times its current, 0.10 V past saturation at ss_cold with
* the pair 0.12 V past saturation at a 0.2 V input (ff_hot); l = 6 for the area against flicker noise
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=6 nf=24 ad=174 as=174 pd=613.9 ps=613.9
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=600 l=6 nf=24 ad=174 as=174 pd=613.9 ps=613.9

* nmos cascodes, l = 1 for the first-stage gain
* w = 80 (was 40) lifts the folded nodes about 30 mV, so the sinks sit further into saturation
xcasp v1 vbnc foldp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.6 ps=84.6
xcasn mirror vbnc foldn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.6 ps=84.6

* pmos cascodes, wide for a low saturation voltage
* l = 1 (was 0.75) raises gm/gds from 33 to 59 for the first-stage gain, and the bias replica follows
xpcasp v1 vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=34.8 as=34.8 pd=127 ps=127
xpcasn mirror vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=34.8 as=34.8 pd=127 ps=127

* pmos loads, gates on the mirror side, small for a fast mirror
* lvt and 6 kohm of degeneration, because a 1.7 V supply leaves no room for a standard-vt load under 0.4 V of drop
xloadp loadp mirror degp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=33.2 ps=33.2
xloadn loadn mirror degn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=33.2 ps=33.2
xdegp vdd degp vdd sky130_fd_pr__res_high_po w=2 l=36
xdegn vdd degn vdd sky130_fd_pr__res_high_po w=2 l=36
* bypass so that the degeneration sets the dc match but not the mirror pole
xbypp degp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbypn degn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends coifa_stage1
