wrasse-lock calibration: the whole macro on transistors with wl_cal in the loop through d_cosim
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=6p ftarget=1.8e9 tref=25n
.param target={floor(ftarget/1e7+0.5)}

* REFERENCE
* 2.5 MHz from a kit inverter through 1k. Its first edge comes 20 ns after en,
* before the logic arms, so ref is high at arming and that edge must open no window.
vrefbar refbar 0 pulse({vdd} 0 {tref} 200p 200p 200n 400n)
xrefin refbar 0 0 vdd vdd refdrv sky130_fd_sc_hd__inv_2
rref refdrv ref 1k

* TARGET
vt7 t7 0 {vdd*(floor(target/128)-2*floor(target/256))}
vt6 t6 0 {vdd*(floor(target/64)-2*floor(target/128))}
vt5 t5 0 {vdd*(floor(target/32)-2*floor(target/64))}
vt4 t4 0 {vdd*(floor(target/16)-2*floor(target/32))}
vt3 t3 0 {vdd*(floor(target/8)-2*floor(target/16))}
vt2 t2 0 {vdd*(floor(target/4)-2*floor(target/8))}
vt1 t1 0 {vdd*(floor(target/2)-2*floor(target/4))}
vt0 t0 0 {vdd*(floor(target/1)-2*floor(target/2))}

* LOGIC
* The first node of each vector is the most significant bit of the port.
* Bridges switch in 10 ps, because their default of 1 ns would delay div4.
ain [t7 t6 t5 t4 t3 t2 t1 t0 enlogic ref div4] [dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 den dref ddiv4] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 den dref ddiv4] [ddone dc4 dc3 dc2 dc1 dc0] null wlcal
.model wlcal d_cosim simulation="$ROOT/build/cosim/wl_cal_cosim.so" delay=10p
aout [ddone dc4 dc3 dc2 dc1 dc0] [done c4 c3 c2 c1 c0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* OUTPUT CELLS OF THE LOGIC
xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* Breakpoints closer than 0.1 fs are merged. The default with XSPICE is 1e-10
* of the step, 3e-22 s at 3 ps, finer than the resolution of time above 1.9 us,
* so a reference edge one ulp from a step of the start-up current was kept as
* two breakpoints and the step after the first fell below delmin.
.option minbreak=1e-16
* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
.tran {tstep} 2560n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn) v(div4) v(en) v(enlogic) v(ref) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) i(vsup)
run
wrdata cal.dat v(tankp) v(tankn) v(div4) v(en) v(enlogic) v(ref) v(done) v(c4) v(c3) v(c2) v(c1) v(c0) i(vsup)
.endc
.end
