# BEHAVIOURAL CLOCK GATE
# extract needs processes turned into cells and the latch outputs free of
# dangling wires, hence proc and opt_clean first. The only latch in wl_cal
# belongs to its clock gate, so one left over means the gate was not matched.
yosys proc
opt_clean
extract -map $::env(WL_CAL_CLOCK_GATE)
select -assert-none t:\$dlatch
# wl_cal has one clock gate, the first cell of its tree (constraint.sdc times its enable).
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
