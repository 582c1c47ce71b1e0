coifa follower step, 0.2 v to 0.7 v, for the datasheet
.include ../spice/coifa.spice
.include ../benches/amplifier.inc

vsupply vdd 0 {vdd}
vin in_src 0 pwl(0 0.2 2u 0.2 2.001u 0.7 3u 0.7 3.001u 0.2)
rin in_src inp 100
rfb out inn 100

.include ../benches/idle.inc

.control
set num_threads=1
save v(out) v(inp)
tran 0.1n 4u 0 0.2n

meas tran final avg v(out) from=2.8u to=3u
let err = abs(v(out) - final)
meas tran t_exit when err=0.0005 fall=last from=2u to=3u
meas tran t_step when v(inp)=0.45 rise=1
let settle = (t_exit - t_step) * 1e9
if settle > 0
  echo "settle_ns = $&settle"
end
set wr_singlescale
linearize v(out) v(inp)
wrdata step.dat v(inp) v(out)
.endc
.end
