wrasse-lock reset hold when en falls for 25 ns once the tank runs and rises again, code 31
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=10p

* EN
* high at 5 ns, low from 100 ns to 125 ns, then high to the end
.param enhigh=95n enperiod=120n

* START-UP CURRENT AGAIN
* The fixture's current stops at 100 ns; the tank, off for 25 ns, starts again
* from its own, drawn from the same seed, when en rises.
xrestart tankp tankn wl_startup_current start=125n

* CODE 31
* The code drives the bank's pins directly. The bank buffers them with its own
* inverters, and the logic's kit output buffers, kept where codes change under
* the search (cal, codes, codestep), would add 30 MOSFETs to every time point.
vb4 b4 vdd 0
vb3 b3 vdd 0
vb2 b2 vdd 0
vb1 b1 vdd 0
vb0 b0 vdd 0

* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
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
