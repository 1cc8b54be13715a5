wrasse-lock range ends: code 31, then code 0, each held from the operating point at 0.9 V fine voltage
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=6p tstop=100n

* CODE
vcode code 0 {vdd}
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
