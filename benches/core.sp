coifa core transconductance and trim reach, v1 held
.include ../spice/coifa_bias.spice
.include ../spice/coifa_core.spice

.param vid=0 codep=0 coden=0

vsupply vdd 0 {vdd}
ibench 0 ibias 10u
xbias ibias vbp vbpc vbnc vbt vdd 0 coifa_bias

* inputs at the 0.45 V common mode, v1 held near the driver's gate voltage
vgp gp 0 {0.45 + vid/2}
vgn gn 0 {0.45 - vid/2}
vv1 v1 0 0.65

* trim bits, all of one sign at a time
vp0 trimp0 0 {codep*vdd}
vp1 trimp1 0 {codep*vdd}
vp2 trimp2 0 {codep*vdd}
vp3 trimp3 0 {codep*vdd}
vp4 trimp4 0 {codep*vdd}
vp5 trimp5 0 {codep*vdd}
vp6 trimp6 0 {codep*vdd}
vp7 trimp7 0 {codep*vdd}
vn0 trimn0 0 {coden*vdd}
vn1 trimn1 0 {coden*vdd}
vn2 trimn2 0 {coden*vdd}
vn3 trimn3 0 {coden*vdd}
vn4 trimn4 0 {coden*vdd}
vn5 trimn5 0 {coden*vdd}
vn6 trimn6 0 {coden*vdd}
vn7 trimn7 0 {coden*vdd}

xdut gp gn v1 vbp vbpc ibias vbnc vbt
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ vdd 0 coifa_core

.control
set num_threads=1
op
let i_zero = i(vv1)
alterparam vid=1m
reset
op
let i_input = i(vv1)
alterparam vid=0
alterparam codep=1
reset
op
let i_positive = i(vv1)
alterparam codep=0
alterparam coden=1
reset
op
let i_negative = i(vv1)

* transconductance into v1, and the input offset that each full-scale dac cancels
* a positive code must move v1 as a negative input does, so both reaches come out positive
let i_zero = op1.i_zero
let i_input = op2.i_input
let i_positive = op3.i_positive
let gm = (i_input - i_zero) / 1m
let gm_ms = -gm * 1e3
let trimp_ua = -(i_positive - i_zero) * 1e6
let trimn_ua = -(i_negative - i_zero) * 1e6
let reach_pos_mv = -(i_positive - i_zero) / gm * 1e3
let reach_neg_mv = (i_negative - i_zero) / gm * 1e3
echo "gm_ms = $&gm_ms"
echo "trimp_ua = $&trimp_ua"
echo "trimn_ua = $&trimn_ua"
echo "reach_pos_mv = $&reach_pos_mv"
echo "reach_neg_mv = $&reach_neg_mv"
.endc
.end
