coifa start-up and supply power
.include ../spice/coifa.spice
.include amplifier.inc

* 1 us supply ramp with the bench current present from the start
vsupply vdd 0 pwl(0 0 1u {vdd})
vin in_src 0 0.45
rin in_src inp 100
rfb out inn 100

.include idle.inc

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
