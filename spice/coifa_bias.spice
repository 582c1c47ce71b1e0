.subckt coifa_bias ibias vbp vbpc vbnc vbt vdd vss

* bench current into the nmos reference, at the density and length of the folding sinks
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.6 ps=120.6

* pmos reference at the tail's density, a tenth of its current
xmirp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.6 ps=120.6
xrefp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* nmos cascode gate, a weak diode that leaves the sinks about 0.2 V
* w = 1.6 (was 1) lowers the folded nodes by 80 mV for the pair's headroom at a 0.2 V input
xcopc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdioc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1.7 ad=0.46 as=0.46 pd=3.8 ps=3.8

* pmos cascode gate from a fifth-current replica of the load stack
* the gap of about 0.24 V between the replica load and cascode gates tracks the lvt cascode, whose threshold bounds the mirror-side headroom
xdegc1 vdd rc1 vdd sky130_fd_pr__res_high_po w=2 l=36
xdegc2 rc1 rc2 vdd sky130_fd_pr__res_high_po w=2 l=36
xdegc3 rc2 rc3 vdd sky130_fd_pr__res_high_po w=2 l=36
xdegc4 rc3 rc4 vdd sky130_fd_pr__res_high_po w=2 l=36
xdegc5 rc4 rc5 vdd sky130_fd_pr__res_high_po w=2 l=36
xloadc rc6 vbpl rc5 vdd sky130_fd_pr__pfet_01v8_lvt w=6.6 l=1 ad=1.91 as=1.91 pd=13.8 ps=13.8
* l = 1 (was 0.75) with the stage-1 pmos cascodes, so that the replica keeps tracking their threshold
xcasc vbpl vbpc rc6 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
* xgap3 at l = 72 (was 36) gives the stage-1 loads back the drain voltage that their longer cascodes took, for the gain
* it is lengthened rather than joined by a fourth unit, because an added instance reshuffles the mismatch draws of every later device
xgap1 vbpl rg1 vdd sky130_fd_pr__res_high_po w=2 l=36
xgap2 rg1 rg2 vdd sky130_fd_pr__res_high_po w=2 l=36
xgap3 rg2 vbpc vdd sky130_fd_pr__res_high_po w=2 l=72
xmirpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 ad=17.4 as=17.4 pd=120.6 ps=120.6

* trim reference, 512 dac units fed by a copy of the bench current
* the reference holds half of the 1022 units on vbt, so the line settles within 10 us of power-up
* the copy is lvt, so its current falls with temperature as the pair's gm does and the lsb stays near 35 uV
* l = 1 gives that slope from the reference's lower gate voltage (l = 3 did at a quarter of its width)
* w = 5.8 scales the dac current with gm1, which the doubled tail and pair raised twofold; two fingers
* keep the 2.6 um finger's model bin
* changing this device's model redrew every later mismatch sample
xmirt vbt ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.8 l=1 nf=2 ad=1.68 as=1.68 pd=6.96 ps=6.96
xunit vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=512 m=512 ad=0.23 as=0.23 pd=2.18 ps=2.18
.ends coifa_bias
