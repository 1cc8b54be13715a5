# BEHAVIOURAL CLOCK GATES
# extract needs processes turned into cells and the latch outputs free of
# dangling wires, hence proc and opt_clean first. Every latch in wl_cal belongs
# to a clock gate, so one left over means a gate was not matched.
yosys proc
opt_clean
extract -map $::env(WL_CAL_CLOCK_GATE)
select -assert-none t:\$dlatch
select -assert-min 1 t:sky130_fd_sc_hd__dlclkp_1
