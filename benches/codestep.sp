wrasse-lock code changes: code 31, then code 0 at 80 ns, then code 31 again at 480 ns
.include ../cells/wrasse_lock.spice
.include fixture.spice
* The figure is a difference of two frequencies in one run, so 10 ps steps serve
.param vdd=1.8 tstep=10p

* CODE
* Each change flips every unit, which moves the most charge onto the bank levels
vcode code 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 480n 0 480.1n {vdd})
xbuf4 code 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
.tran {tstep} 880n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn)
run
wrdata codestep.dat v(tankp) v(tankn)
.endc
.end
