###############################################################################
# Created by write_sdc
###############################################################################
current_design lilcap_trim
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ph1 -period 20000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 ph1
set_clock_uncertainty -hold 0.0500 ph1
set_propagated_clock [get_clocks {ph1}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[0]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[1]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[2]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[3]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[4]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[5]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[6]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[7]}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_in[8]}]
set_input_delay 15000.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {comp}]
set_input_delay 15500.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {comp}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {rst_n}]
set_input_delay 0.0000 -clock [get_clocks {ph1}] -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {trim}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[0]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[1]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[2]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[3]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[4]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[5]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[5]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[6]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[6]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[7]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[7]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[8]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code[8]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[0]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[0]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[1]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[1]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[2]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[2]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[3]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[3]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[4]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[4]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[5]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[5]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[6]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[6]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[7]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[7]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[8]}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {code_out[8]}]
set_output_delay 0.0000 -clock [get_clocks {ph1}] -min -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {done}]
set_output_delay 19000.0000 -clock [get_clocks {ph1}] -max -add_delay -reference_pin [get_pins {magnitude[7]$_DFFE_PN0P_/CLK}] [get_ports {done}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {code_in[0]}]\
           [get_ports {code_in[1]}]\
           [get_ports {code_in[2]}]\
           [get_ports {code_in[3]}]\
           [get_ports {code_in[4]}]\
           [get_ports {code_in[5]}]\
           [get_ports {code_in[6]}]\
           [get_ports {code_in[7]}]\
           [get_ports {code_in[8]}]\
           [get_ports {rst_n}]\
           [get_ports {trim}]] 5.0000
set_false_path -hold\
    -from [list [get_ports {code_in[0]}]\
           [get_ports {code_in[1]}]\
           [get_ports {code_in[2]}]\
           [get_ports {code_in[3]}]\
           [get_ports {code_in[4]}]\
           [get_ports {code_in[5]}]\
           [get_ports {code_in[6]}]\
           [get_ports {code_in[7]}]\
           [get_ports {code_in[8]}]\
           [get_ports {rst_n}]\
           [get_ports {trim}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {done}]
set_load -pin_load 0.0050 [get_ports {code[8]}]
set_load -pin_load 0.0050 [get_ports {code[7]}]
set_load -pin_load 0.0050 [get_ports {code[6]}]
set_load -pin_load 0.0050 [get_ports {code[5]}]
set_load -pin_load 0.0050 [get_ports {code[4]}]
set_load -pin_load 0.0050 [get_ports {code[3]}]
set_load -pin_load 0.0050 [get_ports {code[2]}]
set_load -pin_load 0.0050 [get_ports {code[1]}]
set_load -pin_load 0.0050 [get_ports {code[0]}]
set_load -pin_load 0.0050 [get_ports {code_out[8]}]
set_load -pin_load 0.0050 [get_ports {code_out[7]}]
set_load -pin_load 0.0050 [get_ports {code_out[6]}]
set_load -pin_load 0.0050 [get_ports {code_out[5]}]
set_load -pin_load 0.0050 [get_ports {code_out[4]}]
set_load -pin_load 0.0050 [get_ports {code_out[3]}]
set_load -pin_load 0.0050 [get_ports {code_out[2]}]
set_load -pin_load 0.0050 [get_ports {code_out[1]}]
set_load -pin_load 0.0050 [get_ports {code_out[0]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {comp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[8]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[7]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[6]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[5]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[4]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[3]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[2]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[1]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code_in[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
