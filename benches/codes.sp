wrasse-lock coarse range: all 32 codes at 0.9 V fine voltage, from code 31 down to code 0
.include ../cells/wrasse_lock.spice
.include fixture.spice
.param vdd=1.8 tstep=6p

* CODE SEQUENCE
* Code 31 until 70 ns, then one code less every 40 ns, so bit i falls first at
* 30 ns + 40 ns * 2^i. Each code settles for 26 ns, because an off unit's switch
* nodes recharge through 100k with a time constant near 8 ns.
vc4 c4 0 pulse({vdd} 0 {30n+40n*16} 100p 100p {40n*16-100p} {80n*16})
xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
vc3 c3 0 pulse({vdd} 0 {30n+40n*8} 100p 100p {40n*8-100p} {80n*8})
xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
vc2 c2 0 pulse({vdd} 0 {30n+40n*4} 100p 100p {40n*4-100p} {80n*4})
xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
vc1 c1 0 pulse({vdd} 0 {30n+40n*2} 100p 100p {40n*2-100p} {80n*2})
xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
vc0 c0 0 pulse({vdd} 0 {30n+40n*1} 100p 100p {40n*1-100p} {80n*1})
xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
.tran {tstep} 1310n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn) v(vdd) v(en) v(vmodp) v(vmodn) v(vfine) v(outp) v(outn)
+ v(xdut.xvco.xcore_tail) v(xdut.xvco.xcore_taild) v(xdut.xvco.xcore_tailgate)
+ v(xdut.xvco.xtank_vacc) v(xdut.xvco.xtank_modgp) v(xdut.xvco.xtank_modwn)
+ v(xdut.xvco.xtank_finegp) v(xdut.xvco.xtank_finegn)
+ v(xdut.xvco.xtank_g4)
+ v(xdut.xvco.xtank_g0) v(xdut.xvco.xtank_xu0_0_a) v(xdut.xvco.xtank_xu0_0_b)
+ v(xdut.xbuf.tail) v(xdut.xdiv1.clkp) v(xdut.xdiv1.ms) v(xdut.xdiv1.mt) v(xdut.xdiv1.mn)
run
wrdata codes.dat v(tankp) v(tankn) v(vdd) v(en) v(vmodp) v(vmodn) v(vfine) v(outp) v(outn)
+ v(xdut.xvco.xcore_tail) v(xdut.xvco.xcore_taild) v(xdut.xvco.xcore_tailgate)
+ v(xdut.xvco.xtank_vacc) v(xdut.xvco.xtank_modgp) v(xdut.xvco.xtank_modwn)
+ v(xdut.xvco.xtank_finegp) v(xdut.xvco.xtank_finegn)
+ v(xdut.xvco.xtank_g4)
+ v(xdut.xvco.xtank_g0) v(xdut.xvco.xtank_xu0_0_a) v(xdut.xvco.xtank_xu0_0_b)
+ v(xdut.xbuf.tail) v(xdut.xdiv1.clkp) v(xdut.xdiv1.ms) v(xdut.xdiv1.mt) v(xdut.xdiv1.mn)
.endc
.end
