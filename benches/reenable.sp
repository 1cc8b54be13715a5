wrasse-lock reset hold when en falls for 25 ns once the tank runs and rises again, code 31
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=10p

* EN
* high at 5 ns, low from 100 ns to 125 ns, then high to the end
.param enhigh=95n enperiod=120n

* CODE 31
xbuf4 vdd 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 vdd 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 vdd 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 vdd 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 vdd 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* DIV4 LOAD
xlogic div4 0 0 vdd vdd div4b sky130_fd_sc_hd__inv_1
cdiv4b div4b 0 2f

.tran {tstep} 218n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn) v(en) v(enlogic)
run
wrdata reenable.dat v(tankp) v(tankn) v(en) v(enlogic)
.endc
.end
