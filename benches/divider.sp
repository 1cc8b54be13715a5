* Divider chain testbench: tank drive, two wl_div2 stages, wl_cml2cmos

.param vdd=1.8
.param fin=2.15e9
.param ain=0.2

.include cells/div2.spice
.include cells/cml2cmos.spice

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd ibias 100u
xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK DRIVE
vtankp srcp 0 sin({vdd} {ain} {fin})
vtankn srcn 0 sin({vdd} {-ain} {fin})
rtankp srcp tankp 50
rtankn srcn tankn 50

* CHAIN
xdiv1 vdd 0 ibias tankp tankn half_p half_n wl_div2
xdiv2 vdd 0 ibias half_p half_n quarter_p quarter_n wl_div2
xconv vdd 0 ibias quarter_p quarter_n out wl_cml2cmos

* WIRE AND LOGIC LOAD
cwire1p half_p 0 10f
cwire1n half_n 0 10f
cwire2p quarter_p 0 10f
cwire2n quarter_n 0 10f
cwire3 out 0 5f
clogic out 0 5f

* The operating point of a CML divider is the balanced, metastable state, and a
* perfectly symmetric netlist stays there. Each stage is kicked once to start it,
* the second one after the first stage toggles, because a kick into an unclocked
* stage decays.
ikick1 half_p 0 pulse(0 200u 50p 20p 20p 200p 1)
ikick2 quarter_p 0 pulse(0 200u 2n 20p 20p 200p 1)

* MEASUREMENT
* Counting starts at the sixth rising edge of out to let the trip-point bias in
* wl_cml2cmos settle. The high time is taken modulo the period, so the result does
* not depend on the level out starts at.
.param ncyc=10
.param tstop={3n+(ncyc+7)*4/fin}
.tran {1/(80*fin)} {tstop} 0 {1/(80*fin)}
.meas tran rise_a when v(out)={vdd/2} rise=6
.meas tran rise_b when v(out)={vdd/2} rise={6+ncyc}
.meas tran fall_a when v(out)={vdd/2} fall=6
.meas tran fall_b when v(out)={vdd/2} fall={6+ncyc}
.meas tran period param='(rise_b-rise_a)/ncyc'
.meas tran high_a param='fall_a>rise_a ? fall_a-rise_a : fall_a-rise_a+period'
.meas tran high_b param='fall_b>rise_b ? fall_b-rise_b : fall_b-rise_b+period'
.meas tran div_ratio param='fin*period'
.meas tran duty_pct param='50*(high_a+high_b)/period'
