current_design coifa_ctrl

set period 200.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set inputs [get_ports {rst_n start gamma0[*] retrim load period[*] code_in[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# each output drives a kit-cell gate in the analog blocks, taken as 20 fF with its wire
set_load 0.02 $outputs

# the control inputs are taken as launched on clk by logic outside the controller, which keeps a
# fifth of the period, although start, retrim and load also pass a synchroniser. The min of 0 keeps
# a hold or removal check on each of them.
set_input_delay -clock clk -max $budget $inputs
set_input_delay -clock clk -min 0 $inputs

# comp comes from the comparator's latch, which strobe clocks from the falling edge, and the next
# rising edge samples it. The 20 ns is the limit of the comparator's decision row.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# the switches, DACs and comparator are given a fifth of the period to settle before the next edge
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0 $outputs
