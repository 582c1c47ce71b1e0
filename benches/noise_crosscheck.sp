coifa calibration with the verilated controller and a noise source in series with gp
.include ../spice/coifa.spice
.include ../build/noise/coifa_noise.spice

* bench current, common mode, 2 pf and 20 kohm load, as in amplifier.inc, around the noise top
ibench 0 ibias 10u
vcm vcm_src 0 0.45
rcm vcm_src vcm 100
cload out 0 2p
rload out 0 20k

xdut inp inn out vcm ibias cal hold strobe
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7
+ comp vdd 0 gp gp_switches coifa_noise

* input-referred noise, positive at the pair's gate; benches/noise_crosscheck.py puts each seed's
* waveform in place of this line, and the deck alone is the noiseless run
vnoise gp gp_switches 0

* supply ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

* follower at 0.45 v throughout
vin in_src 0 0.45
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
save v(out) v(inp) v(vdd) v(c_cal) v(done) v(range_err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(gp) v(gp_switches)
* a 5 ns step limit gave the figures of a 1 ns limit to five digits at ss_hot, in 40% of the time
tran 1n 67.2u 0 5n

let offset = v(out) - v(inp)

meas tran t_cal when v(c_cal)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
let cycles = floor((t_done - t_cal) / 200n + 0.5)
echo "cycles = $&cycles"

* the noise starts half a point before the clock edge that raises cal and ends 250 cycles and half
* a point after it; the code and the offset are read 1 us to 3 us after its end
let cal_edge = floor(t_cal / 200n) * 200n
let noise_end = cal_edge + 250 * 200n + 50n
let t_from = noise_end + 1u
let t_to = noise_end + 3u
let cal_edge_us = cal_edge * 1e6
let noise_end_us = noise_end * 1e6
echo "cal_edge_us = $&cal_edge_us"
echo "noise_end_us = $&noise_end_us"

meas tran supply avg v(vdd) from=$&t_from to=$&t_to
let magnitude = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7)
let codev = magnitude * (1 - 2*v(code8)/supply) / supply
meas tran code_end avg codev from=$&t_from to=$&t_to
meas tran error_flag max v(range_err) from=$&t_from to=$&t_to
meas tran done_flag min v(done) from=$&t_from to=$&t_to
meas tran post avg offset from=$&t_from to=$&t_to
let noise_level = abs(v(gp) - v(gp_switches))
meas tran noise_left max noise_level from=$&t_from to=$&t_to
let code = floor(code_end + 0.5)
let range_err = floor(error_flag / supply + 0.5)
let done = floor(done_flag / supply + 0.5)
let offset_uv = post * 1e6
let noise_left_uv = noise_left * 1e6
echo "code = $&code"
echo "range_err = $&range_err"
echo "done = $&done"
echo "offset_uv = $&offset_uv"
echo "noise_left_uv = $&noise_left_uv"
.endc
.end
