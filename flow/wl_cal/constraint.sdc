current_design wl_cal

set clk_period 1.8182
set io_share 0.2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]

# ASYNCHRONOUS AND STATIC INPUTS
# ref and en are asynchronous to clk and enter through their own two-flop
# synchronisers (ref_pipe, reset_pipe), so their paths are bounded to one period
# and have no hold check.
set asynchronous [get_ports {en ref}]
set_input_delay -clock clk -max [expr {$io_share * $clk_period}] $asynchronous
set_input_delay -clock clk -min 0 $asynchronous
set_max_delay -ignore_clock_latency $clk_period -from $asynchronous
set_false_path -hold -from $asynchronous

# target may change only while en is low. start_q first feeds a window five
# clk cycles after en rises (two in reset_pipe, three arming), so the start table
# is given four periods and no hold check.
set static [get_ports {target[*]}]
set_input_delay -clock clk -max [expr {$io_share * $clk_period}] $static
set_input_delay -clock clk -min 0 $static
set_max_delay -ignore_clock_latency [expr {4 * $clk_period}] -from $static
set_false_path -hold -from $static

# CLOCK GATE AFTER DONE
# The one clock gate, first in the tree, takes !done as its enable. done rises
# at the last decision, when trial becomes zero; from then on the decision
# pulses are zero, so code, trial and done have next states equal to their
# states, and the edge after done changes nothing whether the gate passes it,
# stops it or cuts it short. At the slow corner the enable may therefore arrive
# after that edge's gating check (two cycles for setup), and at the fast corner
# the hold check stays on the launching edge (-hold 1), since it is the edge
# that done itself rises on.
set gate_enable [get_pins */GATE]
if {[llength $gate_enable] != 1} {
  error "expected one clock gate enable, found [llength $gate_enable]"
}
set_multicycle_path 2 -setup -from [get_cells {done*}] -to $gate_enable
# the hold companion of the two-cycle setup above, so that hold stays on the launching edge
set_multicycle_path 1 -hold -from [get_cells {done*}] -to $gate_enable

# OUTPUTS
# Output delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$io_share * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
