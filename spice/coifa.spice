.subckt coifa inp inn out vcm ibias cal hold strobe
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ comp vdd vss

* the bench current's nmos diode sets the sink gates directly
xbias ibias vbp vbpc vbnc vbt vdd vss coifa_bias

xswitches inp inn vcm out gp gn cal hold vdd vss coifa_switches

xcore gp gn v1 vbp vbpc ibias vbnc vbt
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ vdd vss coifa_core

xstage2 v1 out vbp vdd vss coifa_stage2

xcomparator out vcm strobe comp vdd vss coifa_comparator

* wire loads between blocks
cgp gp vss 10f
cgn gn vss 15f
cv1 v1 vss 10f
cout out vss 20f
cvbp vbp vss 20f
cvbn ibias vss 20f
.ends coifa
