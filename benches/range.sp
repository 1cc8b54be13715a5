wrasse-lock range ends: code 31, then code 0, each held from the operating point at 0.9 V fine voltage
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=6p tstop=100n

* CODE
vcode code 0 {vdd}
xbuf4 code 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* DIV4 LOAD
xlogic div4 0 0 vdd vdd div4b sky130_fd_sc_hd__inv_1
cdiv4b div4b 0 2f

.tran {tstep} {tstop} 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn)
run
wrdata range31.dat v(tankp) v(tankn)
alter vcode dc=0
run
wrdata range0.dat v(tankp) v(tankn)
.endc
.end
