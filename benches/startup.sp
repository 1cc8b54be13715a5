wrasse-lock start-up from en at code 31, then a step to code 0
.include ../cells/wrasse_lock.spice
.include fixture.spice
* 10 ps steps are enough here, because div_ratio is a ratio of two frequencies of one
* run and no absolute frequency is judged
.param vdd=1.8 tstep=10p

* CODE 31, THEN CODE 0 ONCE THE TANK RUNS
vcode code 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
xbuf4 code 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* DIV4 LOAD
xlogic div4 0 0 vdd vdd div4b sky130_fd_sc_hd__inv_1
cdiv4b div4b 0 2f

.tran {tstep} 140n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata startup.dat v(tankp) v(tankn) v(div4) v(en) v(enlogic)
.endc
.end
