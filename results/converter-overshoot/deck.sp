converter overshoot at ff_hot into the routed wl_cal clock input (see command.txt for head.sp, icg.spice, div2.spice and conv.spice)
.include head.sp
.include icg.spice
.include div2.spice
.param vdd=1.98
.include conv.spice
vsup vdd 0 {vdd}
iref vdd ibias 100u
xmref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* both dividers, driven by an ideal tank swing of 0.34 V a side at 1.96 GHz (code 0 at ff_hot)
vp tp 0 sin({vdd} 0.34 1.96e9 0 0 0)
vn tn 0 sin({vdd} 0.34 1.96e9 0 0 180)
xdiv1 vdd 0 ibias tp tn d2p d2n wl_div2
xdiv2 vdd 0 ibias d2p d2n inp inn wl_div2
cd2p d2p 0 10f
cd2n d2n 0 10f
cd4p inp 0 10f
cd4n inn 0 10f
xconv vdd 0 ibias inp inn div4 wl_cml2cmos
cw div4 0 5f
* the routed wl_cal's clock input as the first benches/cal_clock.spice of make clock-load drew it: the port's
* routed wire, the clock gate in transistors (enabled) and its output net's wire and the buffer's input
cwire div4 0 10.734f
xgate div4 vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
cgclk gclk 0 8.438f
.option klu
.control
set num_threads=1
tran 1p 60n 0 1p
meas tran peak max v(div4) from=30n to=60n
wrdata wave.dat v(div4) v(xconv.dp) v(xconv.cp) v(gclk)
meas tran low min v(div4) from=30n to=60n
meas tran dppk max v(xconv.dp) from=30n to=60n
.endc
.end
