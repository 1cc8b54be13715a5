wrasse-lock start-up from en at code 31, then a step to code 0
.include ../cells/wrasse_lock.spice
.include fixture.spice
* 10 ps steps are enough here, because div_ratio is a ratio of two frequencies of one
* run and no absolute frequency is judged
.param vdd=1.8 tstep=10p

* CODE 31, THEN CODE 0 ONCE THE TANK RUNS
vcode code 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
* The code drives the bank's pins directly. The bank buffers them with its own
* inverters, and the logic's kit output buffers, kept where codes change under
* the search (cal, codes, codestep), would add 30 MOSFETs to every time point.
vb4 b4 code 0
vb3 b3 code 0
vb2 b2 code 0
vb1 b1 code 0
vb0 b0 code 0

* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
.tran {tstep} 122n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn) v(div4) v(en) v(enlogic)
run
wrdata startup.dat v(tankp) v(tankn) v(div4) v(en) v(enlogic)
.endc
.end
