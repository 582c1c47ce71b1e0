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
vlow low 0 0

* controller
abits [clk rst_n start gamma2 gamma1 gamma0 comp low] [dclk drst_n dstart dgamma2 dgamma1 dgamma0 dcomp dlow] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actrl [dclk drst_n dstart dgamma2 dgamma1 dgamma0 dcomp dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow] [dcal dhold dstrobe dtrimp7 dtrimp6 dtrimp5 dtrimp4 dtrimp3 dtrimp2 dtrimp1 dtrimp0 dtrimn7 dtrimn6 dtrimn5 dtrimn4 dtrimn3 dtrimn2 dtrimn1 dtrimn0 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone drange_err] ctrl
.model ctrl d_cosim simulation="$ROOT/build/rtl/coifa_ctrl_cosim.so" delay=100p
alevels [dcal dhold dstrobe dtrimp7 dtrimp6 dtrimp5 dtrimp4 dtrimp3 dtrimp2 dtrimp1 dtrimp0 dtrimn7 dtrimn6 dtrimn5 dtrimn4 dtrimn3 dtrimn2 dtrimn1 dtrimn0 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone drange_err] [c_cal c_hold c_strobe c_trimp7 c_trimp6 c_trimp5 c_trimp4 c_trimp3 c_trimp2 c_trimp1 c_trimp0 c_trimn7 c_trimn6 c_trimn5 c_trimn4 c_trimn3 c_trimn2 c_trimn1 c_trimn0 code8 code7 code6 code5 code4 code3 code2 code1 code0 done range_err] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* controller outputs reach the pins through kit buffers
xbuf_cal c_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbuf_hold c_hold 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_strobe c_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbuf_trimp0 c_trimp0 0 0 vdd vdd trimp0 sky130_fd_sc_hd__buf_2
xbuf_trimp1 c_trimp1 0 0 vdd vdd trimp1 sky130_fd_sc_hd__buf_2
xbuf_trimp2 c_trimp2 0 0 vdd vdd trimp2 sky130_fd_sc_hd__buf_2
xbuf_trimp3 c_trimp3 0 0 vdd vdd trimp3 sky130_fd_sc_hd__buf_2
xbuf_trimp4 c_trimp4 0 0 vdd vdd trimp4 sky130_fd_sc_hd__buf_2
xbuf_trimp5 c_trimp5 0 0 vdd vdd trimp5 sky130_fd_sc_hd__buf_2
xbuf_trimp6 c_trimp6 0 0 vdd vdd trimp6 sky130_fd_sc_hd__buf_2
xbuf_trimp7 c_trimp7 0 0 vdd vdd trimp7 sky130_fd_sc_hd__buf_2
xbuf_trimn0 c_trimn0 0 0 vdd vdd trimn0 sky130_fd_sc_hd__buf_2
xbuf_trimn1 c_trimn1 0 0 vdd vdd trimn1 sky130_fd_sc_hd__buf_2
xbuf_trimn2 c_trimn2 0 0 vdd vdd trimn2 sky130_fd_sc_hd__buf_2
xbuf_trimn3 c_trimn3 0 0 vdd vdd trimn3 sky130_fd_sc_hd__buf_2
xbuf_trimn4 c_trimn4 0 0 vdd vdd trimn4 sky130_fd_sc_hd__buf_2
xbuf_trimn5 c_trimn5 0 0 vdd vdd trimn5 sky130_fd_sc_hd__buf_2
xbuf_trimn6 c_trimn6 0 0 vdd vdd trimn6 sky130_fd_sc_hd__buf_2
xbuf_trimn7 c_trimn7 0 0 vdd vdd trimn7 sky130_fd_sc_hd__buf_2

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
