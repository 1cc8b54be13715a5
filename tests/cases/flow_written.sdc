###############################################################################
# Created by write_sdc
###############################################################################
current_design wl_cal
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1.8182 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {en}]
set_input_delay 0.3636 -clock [get_clocks {clk}] -max -add_delay [get_ports {en}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {reached$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_output_delay 0.3636 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {reached$_DFF_PN0_/CLK}] [get_ports {code[0]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {en}]\
           [get_ports {ref}]] 1.8182
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {target[0]}]\
           [get_ports {target[1]}]\
           [get_ports {target[2]}]\
           [get_ports {target[3]}]\
           [get_ports {target[4]}]\
           [get_ports {target[5]}]\
           [get_ports {target[6]}]\
           [get_ports {target[7]}]] 7.2728
set_false_path -hold\
    -from [list [get_ports {en}]\
           [get_ports {ref}]\
           [get_ports {target[0]}]\
           [get_ports {target[1]}]\
           [get_ports {target[2]}]\
           [get_ports {target[3]}]\
           [get_ports {target[4]}]\
           [get_ports {target[5]}]\
           [get_ports {target[6]}]\
           [get_ports {target[7]}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0050 [get_ports {done}]
set_load -pin_load 0.0050 [get_ports {code[4]}]
set_load -pin_load 0.0050 [get_ports {code[3]}]
set_load -pin_load 0.0050 [get_ports {code[2]}]
set_load -pin_load 0.0050 [get_ports {code[1]}]
set_load -pin_load 0.0050 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {ref}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[7]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[6]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[5]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[4]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[3]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[2]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[1]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {target[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
