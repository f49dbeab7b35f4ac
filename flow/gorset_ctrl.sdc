# Gorset control logic: ref at 50 MHz, fb counted in its own domain
source /opt/signoff/sdc.tcl

# fb runs at ref in lock, but a band search trial can reach the ring's top over N = 10 (about 175 MHz at ff)
set fb_period 5.0

# The flow reads synthesis's target from the first clock period written here, so ref comes first, as a number
create_clock -name ref -period 20.0 [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set data_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we slip vc_high vc_low vc_mid_high vc_mid_low}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk fb}]
set_load 0.02 [all_outputs]

# Port budgets
set outside [at_mean_arrival ref]

# Register writes and reset come from the tile on ref's rising edge, and slip from the lock window within about
# 3.5 ns of it
set rising_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we slip}]
set_input_delay {*}$outside -max 4.0 $rising_inputs
set_input_delay {*}$outside -min 0.5 $rising_inputs

# The window comparators latch on ref's falling edge, and their flags are read back through reg_rdata before
# the next rising edge
set falling_inputs [get_ports {vc_high vc_low vc_mid_high vc_mid_low}]
set_input_delay {*}$outside -clock_fall -max 2.5 $falling_inputs
set_input_delay {*}$outside -clock_fall -min 0.5 $falling_inputs

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# fb to ref crossing. The count crosses in Gray code, so its bits must arrive within one fb period of each
# other, and there is no hold relation between the two clocks.
set_max_delay $fb_period -from [get_clocks fb] -to [get_clocks ref] -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# ref to fb crossing: only the reset reaches the fb counter, whose release is not synchronised to fb because only
# differences of the count are used
set_max_delay $fb_period -from [get_clocks ref] -to [get_clocks fb] -ignore_clock_latency
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
