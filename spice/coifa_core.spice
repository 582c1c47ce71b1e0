.subckt coifa_core gp gn v1 vbp vbpc vbn vbnc vbt
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ vdd vss

xstage1 gp gn v1 foldp foldn vbp vbpc vbn vbnc vdd vss coifa_stage1

* a positive code lowers the output, so its dac feeds the non-inverting side
xtrimp trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7 foldp vbt vbpc vdd vss coifa_trimdac
xtrimn trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 foldn vbt vbpc vdd vss coifa_trimdac
.ends coifa_core
