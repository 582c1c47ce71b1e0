.subckt coifa_switches inp inn vcm out gp gn cal hold vdd vss

* switch drives
xcalb cal vss vss vdd vdd calb sky130_fd_sc_hd__inv_2
xcald calb vss vss vdd vdd cald sky130_fd_sc_hd__inv_2
xholdb cald hold vss vss vdd vdd holdb sky130_fd_sc_hd__nand2_2
xholdon holdb vss vss vdd vdd holdon sky130_fd_sc_hd__inv_2
xshunt calb hold vss vss vdd vdd shunt sky130_fd_sc_hd__nor2_2
xshuntb shunt vss vss vdd vdd shuntb sky130_fd_sc_hd__inv_2

* series gates, pins to the input pair
* nmos sized for 0.7 V at ss_cold, where the pmos half is off
xsnp gp calb inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xspp gp cald inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xsnn gn calb inn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xspn gn cald inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* calibration shunts to vcm
* the gp shunt sees the pair's source through its gate, so it is as strong as the series gate
xhnp gp cald vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xhpp gp calb vcm vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xhnn gn shunt vcm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xhpn gn shuntb vcm vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* hold gate, closes the follower loop
xfn gn holdon out vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xfp gn holdb out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

.ends coifa_switches
