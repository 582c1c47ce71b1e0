coifa follower step, 0.2 v to 0.7 v
.include ../spice/coifa.spice

vsupply vdd 0 {vdd}
ibench 0 ibias 10u
vcm vcm_src 0 0.45
rcm vcm_src vcm 100
vin in_src 0 pwl(0 0.2 2u 0.2 2.001u 0.7)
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
save v(out) v(inp)
tran 0.1n 3u 0 0.2n

* final value from the last 200 ns
meas tran final avg v(out) from=2.8u to=3u
let err = abs(v(out) - final)
meas tran t_exit when err=0.0005 fall=last
meas tran t_step when v(inp)=0.45 rise=1
let settle = (t_exit - t_step) * 1e9
if settle > 0
  echo "settle_ns = $&settle"
end
echo "final_v = $&final"
.endc
.end
