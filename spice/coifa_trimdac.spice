.subckt coifa_trimdac b0 b1 b2 b3 b4 b5 b6 b7 fold vbt vbc vdd vss

* bit sources, 2^k units of 0.8 um by 20 um, one cascode a bit
* mult = m gives a bit the mismatch of its 2^k units, and one unit width keeps every bit in one model bin
* units of 16 um2 keep the gate line fast at a unit sigma near 2 %, where 40 um2 units took tens of us to settle
xs0 c0 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs1 c1 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=2 m=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs2 c2 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=4 m=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs3 c3 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=8 m=8 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs4 c4 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=16 m=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs5 c5 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=32 m=32 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs6 c6 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=64 m=64 ad=0.23 as=0.23 pd=2.18 ps=2.18
xs7 c7 vbt vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=20 mult=128 m=128 ad=0.23 as=0.23 pd=2.18 ps=2.18

* cascodes
xc0 d0 vbc c0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 d1 vbc c1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 d2 vbc c2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 d3 vbc c3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 d4 vbc c4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 d5 vbc c5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6 d6 vbc c6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc7 d7 vbc c7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit drives: an inverter of two transistors a bit (0.65/0.15 and 1/0.15, standard vt)
xin0 n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip0 n0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip1 n1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip2 n2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip3 n3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip4 n4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 n5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip5 n5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin6 n6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip6 n6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin7 n7 b7 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xip7 n7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering, to the folded node when the bit is set and to ground when not
* nmos because the folded node sits near 0.25 V; l = 0.5 keeps the off leakage well below an lsb when hot
xf0 fold b0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1 fold b1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2 fold b2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3 fold b3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf4 fold b4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf5 fold b5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf6 fold b6 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf7 fold b7 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0 vss n0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1 vss n1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2 vss n2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg3 vss n3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg4 vss n4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg5 vss n5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg6 vss n6 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg7 vss n7 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends coifa_trimdac
