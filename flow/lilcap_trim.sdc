source /opt/signoff/sdc.tcl

create_clock -name ph1 -period 20000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ph1]
set_clock_uncertainty -hold 0.05 [get_clocks ph1]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# a kit buffer into a level shifter, with its wire
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set outside [at_mean_arrival ph1]
set asynchronous [get_ports {trim rst_n code_in[*]}]

# comp moves within 500 ns of the PH4 fall, which is 5 us before the PH1 rise
set_input_delay {*}$outside -max 15500 [get_ports comp]
set_input_delay {*}$outside -min 15000 [get_ports comp]
set_input_delay {*}$outside 0 $asynchronous

# the level shifters and trim arrays get 1 us of the PH1 reset to settle
set_output_delay {*}$outside -max 19000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# trim, rst_n and code_in move at any time against PH1, so they keep a 5 ns bound and no hold check
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
