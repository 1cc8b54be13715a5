wrasse-lock phase-noise estimate at code 14, carrier from a transient, tank noise from .noise
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8

* CODE 14 (01110)
vone one 0 {vdd}
vzero zero 0 0
xbuf4 zero 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 one 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 one 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 one 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 zero 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* NOISE INPUT
* .noise refers its output noise to this source, so inoise_spectrum is the
* equivalent differential noise current of the tank and the core (A/rtHz)
iac tankp tankn dc 0 ac 1

* KLU returns wrong .noise results, so the Sparse solver is used
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save tankp tankn

* CARRIER AND AMPLITUDE
tran 6p 60n 0 6p
wrdata noise_tran.dat v(tankp) v(tankn)

* OPERATING POINT, CORE ENABLED
* .noise writes nothing under a save list, so the list is dropped. The reset
* keeps the operating point from starting at the running tank, and the enable
* pulse, which starts low, gets a DC value of 0 to hold en high.
delete all
reset
alter @ven[dc] = 0
op
print v(en) v(tankp) v(tankn) > noise_op.txt

* NOISE ESTIMATE
* ngspice devices make no noise in a transient and ngspice has no periodic noise
* analysis, so the phase noise is a time-invariant estimate from this run. It
* takes the pair at its balanced point, which is pessimistic against the
* switching pair in oscillation.
noise v(tankp,tankn) iac lin 121 1.5g 2.1g
setplot previous
wrdata noise_spectrum.dat inoise_spectrum onoise_spectrum
.endc
.end
