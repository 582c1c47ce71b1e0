* verilated controller between bridges
* the deck drives every input node, period and code_in included, sets the parameter vdd, and gives
* the model ctrl itself, because only signoff completes $ROOT in an included file:
* .model ctrl d_cosim simulation="$ROOT/build/rtl/coifa_ctrl_cosim.so" delay=100p
abits [clk rst_n start gamma2 gamma1 gamma0 comp retrim load period3 period2 period1 period0 code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] [dclk drst_n dstart dgamma2 dgamma1 dgamma0 dcomp dretrim dload dperiod3 dperiod2 dperiod1 dperiod0 dcode_in8 dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
actrl [dclk drst_n dstart dgamma2 dgamma1 dgamma0 dcomp dretrim dload dperiod3 dperiod2 dperiod1 dperiod0 dcode_in8 dcode_in7 dcode_in6 dcode_in5 dcode_in4 dcode_in3 dcode_in2 dcode_in1 dcode_in0] [dc_cal dc_hold dc_strobe dc_trimp7 dc_trimp6 dc_trimp5 dc_trimp4 dc_trimp3 dc_trimp2 dc_trimp1 dc_trimp0 dc_trimn7 dc_trimn6 dc_trimn5 dc_trimn4 dc_trimn3 dc_trimn2 dc_trimn1 dc_trimn0 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone drange_err] ctrl
alevels [dc_cal dc_hold dc_strobe dc_trimp7 dc_trimp6 dc_trimp5 dc_trimp4 dc_trimp3 dc_trimp2 dc_trimp1 dc_trimp0 dc_trimn7 dc_trimn6 dc_trimn5 dc_trimn4 dc_trimn3 dc_trimn2 dc_trimn1 dc_trimn0 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone drange_err] [c_cal c_hold c_strobe c_trimp7 c_trimp6 c_trimp5 c_trimp4 c_trimp3 c_trimp2 c_trimp1 c_trimp0 c_trimn7 c_trimn6 c_trimn5 c_trimn4 c_trimn3 c_trimn2 c_trimn1 c_trimn0 code8 code7 code6 code5 code4 code3 code2 code1 code0 done range_err] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* pin buffers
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
