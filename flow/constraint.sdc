set period 390.625
set port_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 [all_outputs]
# cal_mode drives the gates of OTA1's two 20 um feedback switches, about 0.15 pF with its wire.
set_load 0.15 [get_ports cal_mode]

# port budgets from the mean clock arrival
# Budget the slow pins cal_start, ovr_en and ovr_code as clocked inputs too, which is tighter than they need.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $port_fraction}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$period * $port_fraction}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Bound reset within one period and drop its hold check, since it asserts asynchronously and
# its release reaches the logic only through the two-register synchroniser.
set_max_delay $period -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# Bound comp_cal within one period and drop its hold check, since it never changes near the edge
# that registers it. clkgen strobes the latch on the falling edge in the cal_strobe period, the
# controller registers the decision one and a half periods later, and the latch holds it until
# the next strobe eight periods on.
set_max_delay $period -ignore_clock_latency -from [get_ports comp_cal]
set_false_path -hold -from [get_ports comp_cal]
