.subckt coifa_comparator inp inn strobe comp vdd vss

* preamplifier bias, about 2.5 uA through a long triode nmos
xbiasn bias vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4
xbiasp bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xpretail common bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* The static preamplifier keeps the latch's kickback off the inputs, because the amplifier
* output and vcm present very different source impedances to it during calibration.
* input pair, four units a side for the offset, wells on the common source
xpp1 dp inp common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpp2 dp inp common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpp3 dp inp common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpp4 dp inp common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpn1 dn inn common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpn2 dn inn common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpn3 dn inn common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xpn4 dn inn common common sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

* preamplifier loads, 70 kohm
xloadp dp vss vss sky130_fd_pr__res_high_po_0p35 l=64
xloadn dn vss vss sky130_fd_pr__res_high_po_0p35 l=64

* About 50 fF on each preamplifier output absorbs the latch's kick, which otherwise reaches
* the inputs through the pair's gate-drain capacitance (4 mV of offset at ff_hot with one input stiff).
xfilterp dp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xfiltern dn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch clock
xclock strobe vss vss vdd vdd strobeb sky130_fd_sc_hd__inv_2

* latch tail, on while strobe is high
xtail tail strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.6 ps=2.6

* latch input pair, driven by the preamplifier, wells on the tail
* dp falls when inp rises, so side a sets comp
xia1 xa dp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xia2 xa dp tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xib1 xb dn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2
xib2 xb dn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.6 ps=9.2

* regeneration
xlpa latcha latchb xa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xlpb latchb latcha xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.6 ps=4.6
xlna latcha latchb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.6 ps=2.6
xlnb latchb latcha vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.6 ps=2.6

* reset to ground while strobe is low
xrxa xa strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xrxb xb strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xrla latcha strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xrlb latchb strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* set-reset latch
xsetb latcha vss vss vdd vdd setb sky130_fd_sc_hd__inv_1
xresetb latchb vss vss vdd vdd resetb sky130_fd_sc_hd__inv_1
xq setb qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xqb resetb q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
xout qb vss vss vdd vdd comp sky130_fd_sc_hd__inv_2

.ends coifa_comparator
