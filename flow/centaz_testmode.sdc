# ==================================================================================================
# centaz_testmode.sdc  Constraints of the test-mode logic
# ==================================================================================================

current_design centaz_testmode

# --------------------------------------------------------------------------------------------------
# Clock
# --------------------------------------------------------------------------------------------------

# The logic runs on the channel's own 200 ns phi1 and clocks on its rising edge.
create_clock -name phi1 -period 200.0 [get_ports phi1]
set_clock_uncertainty -setup 0.20 [get_clocks phi1]
set_clock_uncertainty -hold  0.05 [get_clocks phi1]

# --------------------------------------------------------------------------------------------------
# Tester ports
# --------------------------------------------------------------------------------------------------

set inputs  [get_ports {start chop_mode out addr[*] rst_n}]
set outputs [get_ports {code[*] busy done range_flag start_flag dout rdata[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# chop drives the channel's chop gating, 20.0 to 21.8 fF from the chop_load bench on the extracted
# sampler at the three corners, rounded up.
set_load 0.022 [get_ports chop]

# The reset is timed like the other inputs, so its release keeps recovery and removal checks.
set_input_delay  -clock phi1 -max 20.0 $inputs
set_input_delay  -clock phi1 -min  5.0 $inputs
set_output_delay -clock phi1 -max 20.0 $outputs
set_output_delay -clock phi1 -min  0.0 $outputs

# chop must settle while phi1 is high, which ends 145 ns after its rising edge.
set_output_delay -clock phi1 -max 55.0 [get_ports chop]
set_output_delay -clock phi1 -min  0.0 [get_ports chop]

# --------------------------------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
