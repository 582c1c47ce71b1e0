* bench current, common mode, 2 pf and 20 kohm load
ibench 0 ibias 10u
vcm vcm_src 0 0.45
rcm vcm_src vcm 100
cload out 0 2p
rload out 0 20k

xdut inp inn out vcm ibias cal hold strobe
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ comp vdd 0 coifa
