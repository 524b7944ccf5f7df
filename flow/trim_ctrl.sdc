# trim_ctrl constraints for the stock OpenROAD flow

source /opt/signoff/sdc.tcl

# clock
set period 20.0
create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [get_clocks sclk]
set_clock_uncertainty -hold 0.05 [get_clocks sclk]

# design rules
set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# tester drive and loads
# Every input comes from the tester through 1 kohm (pulling_resistance_unit is 1 kohm) with 100 ps edges.
set tester_inputs [get_ports {sclk sdi supd rst_n}]
set_drive 1.0 $tester_inputs
set_input_transition 0.1 $tester_inputs
set_load 0.02 [get_ports sdo]
set_load 0.01 [get_ports {trim[*] gain[*]}]

# serial inputs
# The tester moves SDI and SUPD on the falling SCLK edge, as the channel ahead in a daisy chain does
# with its SDO. The 5 ns late bound covers 1 kohm into about 2 pF of pad and wiring (4.4 ns to 90%)
# and the tester's skew, the early bound its skew alone.
set outside [at_mean_arrival sclk]
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports {sdi supd}]
set_input_delay {*}$outside -clock_fall -min -1.0 [get_ports {sdi supd}]

# serial output
# SDO leaves on the falling edge and the next channel takes it on its rising edge. It needs SDO 4 ns
# ahead of that edge for its input buffer, setup and SCLK skew, and held 1 ns after it.
set_output_delay {*}$outside -max 4.0 [get_ports sdo]
set_output_delay {*}$outside -min -1.0 [get_ports sdo]

# held codes
# The DACs read static codes, so each bit must only settle within half a period of the update edge.
set_output_delay {*}$outside -max 10.0 [get_ports {trim[*] gain[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim[*] gain[*]}]

# asynchronous reset
# RST_N is not timed to SCLK. Its release must reach every register within 5 ns while SCLK is idle,
# so it keeps a bound and has no hold check. The zero input delay only gives the port a clock for
# check_setup, because the bound replaces its recovery check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
