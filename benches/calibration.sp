coifa calibration with the verilated controller
.include ../spice/coifa.spice
.include amplifier.inc

* supply ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

* follower at 0.45 v, then at both ends of the input range with the frozen code
* the steps come after the longest calibration that the cycle limit allows
vin in_src 0 pwl(0 0.45 67u 0.45 67.1u 0.2 70u 0.2 70.1u 0.7)
rin in_src inp 100
rfb out inn 100

* 5 mhz clock, reset released at the end of the supply ramp, start tied high, gamma0 = 5
vclk clk 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
vrst rst_n 0 pwl(0 0 1.1u 0 1.101u {vdd})
vstart start 0 {vdd}
vgamma2 gamma2 0 {vdd}
vgamma1 gamma1 0 0
vgamma0 gamma0 0 {vdd}
* retrim, load, period and code_in low: a power-up calibration with no stored code and no timer
vretrim retrim 0 0
vload load 0 0
vperiod3 period3 0 0
vperiod2 period2 0 0
vperiod1 period1 0 0
vperiod0 period0 0 0
vcode_in8 code_in8 0 0
vcode_in7 code_in7 0 0
vcode_in6 code_in6 0 0
vcode_in5 code_in5 0 0
vcode_in4 code_in4 0 0
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

.include controller.inc
.model ctrl d_cosim simulation="$ROOT/build/rtl/coifa_ctrl_cosim.so" delay=100p

.control
set num_threads=1
save v(out) v(inp) v(vcm) v(vdd) v(rst_n) v(comp) v(cal) v(strobe) v(c_cal) v(done) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
* a 5 ns step limit gave the figures of a 1 ns limit to five digits at ss_hot, in 40% of the time
tran 1n 73u 0 5n

let offset = v(out) - v(inp)

* pre-trim offset at code 0 in the wait before cal rises
meas tran pre avg offset from=11u to=13.5u
let offset_pre_uv = pre * 1e6
echo "offset_pre_uv = $&offset_pre_uv"
* sign flags for the two mismatch samples (Design review, R2.1): 300 uV is about
* 8 LSB of trim, so a flagged sample drives its own DAC well away from code 0
* (gt and lt, because > and < redirect in the control language)
let pre_pos = offset_pre_uv gt 300
let pre_neg = offset_pre_uv lt -300
echo "pre_pos = $&pre_pos"
echo "pre_neg = $&pre_neg"

meas tran t_cal when v(c_cal)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
let cycles = floor((t_done - t_cal) / 200n + 0.5)
echo "cycles = $&cycles"

* clocks from reset release to a trimmed part, the 64-clock wait included
meas tran t_release when v(rst_n)=0.8 rise=1
let cycles_from_reset = floor((t_done - t_release) / 200n + 0.5)
echo "cycles_from_reset = $&cycles_from_reset"

* frozen code and its offset, from 1 us after done
let t_from = t_done + 1u
let t_to = t_done + 3u
meas tran supply avg v(vdd) from=$&t_from to=$&t_to
let magnitude = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
let codev = magnitude * (1 - 2*v(code8)/supply) / supply
meas tran code_end avg codev from=$&t_from to=$&t_to
meas tran error_flag max v(range_err) from=$&t_from to=$&t_to
meas tran post avg offset from=$&t_from to=$&t_to
let code = floor(code_end + 0.5)
let range_err = floor(error_flag / supply + 0.5)
let offset_uv = post * 1e6

* same code at 0.2 v and 0.7 v, each read after 1.4 us of settling
meas tran low avg offset from=68.5u to=70u
meas tran high avg offset from=71.5u to=73u
let offset_low_uv = low * 1e6
let offset_high_uv = high * 1e6

* a code frozen after the 250-cycle limit is read while the input steps, so its offsets are withheld
if t_to <= 67u
  echo "code = $&code"
  echo "range_err = $&range_err"
  echo "offset_uv = $&offset_uv"
  echo "offset_low_uv = $&offset_low_uv"
  echo "offset_high_uv = $&offset_high_uv"
else
  echo "code frozen too late to read its offsets before the input steps"
end

set wr_singlescale
set wr_vecnames
wrdata calibration.dat v(out) v(vcm) v(comp) v(strobe) v(cal) codev
.endc
.end
