coifa trim reach in calibration hold, codes 0, +255 and -255
.include ../spice/coifa.spice
.include amplifier.inc

.param codep=0 coden=0

vsupply vdd 0 {vdd}
vin in_src 0 0.45
rin in_src inp 100
rfb out inn 100

* calibration hold: gp on vcm, gn on the output
vcal cal_drive 0 {vdd}
rcal cal_drive cal 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
rstrobe strobe 0 1k

* trim bits, all of one sign at a time
vp0 trimp0_drive 0 {codep*vdd}
rp0 trimp0_drive trimp0 1k
vp1 trimp1_drive 0 {codep*vdd}
rp1 trimp1_drive trimp1 1k
vp2 trimp2_drive 0 {codep*vdd}
rp2 trimp2_drive trimp2 1k
vp3 trimp3_drive 0 {codep*vdd}
rp3 trimp3_drive trimp3 1k
vp4 trimp4_drive 0 {codep*vdd}
rp4 trimp4_drive trimp4 1k
vp5 trimp5_drive 0 {codep*vdd}
rp5 trimp5_drive trimp5 1k
vp6 trimp6_drive 0 {codep*vdd}
rp6 trimp6_drive trimp6 1k
vp7 trimp7_drive 0 {codep*vdd}
rp7 trimp7_drive trimp7 1k
vn0 trimn0_drive 0 {coden*vdd}
rn0 trimn0_drive trimn0 1k
vn1 trimn1_drive 0 {coden*vdd}
rn1 trimn1_drive trimn1 1k
vn2 trimn2_drive 0 {coden*vdd}
rn2 trimn2_drive trimn2 1k
vn3 trimn3_drive 0 {coden*vdd}
rn3 trimn3_drive trimn3 1k
vn4 trimn4_drive 0 {coden*vdd}
rn4 trimn4_drive trimn4 1k
vn5 trimn5_drive 0 {coden*vdd}
rn5 trimn5_drive trimn5 1k
vn6 trimn6_drive 0 {coden*vdd}
rn6 trimn6_drive trimn6 1k
vn7 trimn7_drive 0 {coden*vdd}
rn7 trimn7_drive trimn7 1k

.control
set num_threads=1
save v(out) v(vcm)
op
let offset_zero = v(out) - v(vcm)
alterparam codep=1
reset
op
let offset_positive = v(out) - v(vcm)
alterparam codep=0
alterparam coden=1
reset
op
let offset_negative = v(out) - v(vcm)

* a positive code must pull the output down, a negative one up
let offset_zero = op1.offset_zero
let offset_positive = op2.offset_positive
let offset_pre_uv = offset_zero * 1e6
let reach_pos_mv = (offset_zero - offset_positive) * 1e3
let reach_neg_mv = (offset_negative - offset_zero) * 1e3
echo "offset_pre_uv = $&offset_pre_uv"
echo "reach_pos_mv = $&reach_pos_mv"
echo "reach_neg_mv = $&reach_neg_mv"
if offset_zero > 0
  let cover = reach_pos_mv * 1e3 / offset_pre_uv
else
  let cover = -reach_neg_mv * 1e3 / offset_pre_uv
end
echo "cover = $&cover"
.endc
.end
