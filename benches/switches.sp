coifa input switches: on-resistance of the series gate from inp to gp at 0.7 V
.include ../spice/coifa_switches.spice

.param itest=0

vsupply vdd 0 {vdd}

* inputs and the common mode from low-impedance sources
vinp inp_src 0 0.7
rinp inp_src inp 100
vinn inn_src 0 0.7
rinn inn_src inn 100
vvcm vcm_src 0 0.45
rvcm vcm_src vcm 100
vout out_src 0 0.45
rout out_src out 100

* cal and hold low, as the controller's buffers hold them in normal operation
vcal cal_src 0 0
rcal cal_src cal 500
vhold hold_src 0 0
rhold hold_src hold 500

* the input pair's gates, about 1.7 pF each at w = 300 and l = 1, and a test current out of gp
cgp gp 0 1.7p
cgn gn 0 1.7p
itest gp 0 {itest}

xdut inp inn vcm out gp gn cal hold vdd 0 coifa_switches

.control
set num_threads=1
save inp gp
op
let drop_zero = v(inp) - v(gp)
alterparam itest=50u
reset
op
let drop_test = v(inp) - v(gp)

* resistance from the change of the drop across the gate
let drop_zero = op1.drop_zero
let ron_ohm = (drop_test - drop_zero) / 50u
let gp_v = v(gp)
echo "gp_v = $&gp_v"
if ron_ohm > 0
  echo "ron_ohm = $&ron_ohm"
else
  echo "error: the test current did not lower gp"
end
.endc
.end
