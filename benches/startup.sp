coifa start-up and supply power
.include ../spice/coifa.spice

* 1 us supply ramp with the bench current present from the start
vsupply vdd 0 pwl(0 0 1u {vdd})
ibench 0 ibias 10u
vcm vcm_src 0 0.45
rcm vcm_src vcm 100
vin in_src 0 0.45
rin in_src inp 100
rfb out inn 100
cload out 0 2p
rload out 0 20k

* controls idle
rcal cal 0 1k
rhold hold 0 1k
rstrobe strobe 0 1k
rp0 trimp0 0 1k
rp1 trimp1 0 1k
rp2 trimp2 0 1k
rp3 trimp3 0 1k
rp4 trimp4 0 1k
rp5 trimp5 0 1k
rp6 trimp6 0 1k
rp7 trimp7 0 1k
rn0 trimn0 0 1k
rn1 trimn1 0 1k
rn2 trimn2 0 1k
rn3 trimn3 0 1k
rn4 trimn4 0 1k
rn5 trimn5 0 1k
rn6 trimn6 0 1k
rn7 trimn7 0 1k

xdut inp inn out vcm ibias cal hold strobe
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ comp vdd 0 coifa

.control
set num_threads=1
save v(out) v(vdd) i(vsupply)
tran 1n 20u 0 5n

* ready is the last exit from a 1 mv band about 0.45 v, counted from the start of the ramp
let err = abs(v(out) - 0.45)
meas tran err_end max err from=18u to=20u
meas tran t_exit when err=0.001 fall=last
if err_end < 0.001
  let ready = t_exit * 1e6
  echo "ready_us = $&ready"
end

* power from the supply pin only, so the bench current is not counted
let supply_power = -v(vdd) * i(vsupply)
meas tran power_avg avg supply_power from=15u to=20u
let power_mw = power_avg * 1e3
echo "supply_mw = $&power_mw"
.endc
.end
