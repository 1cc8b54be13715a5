wrasse-lock drawn core alone: tank swing at code 31, then at code 0
.include ../cells/inductor.spice
.include ../cells/div2.spice
.include ../cells/buffer.spice
* 10 ps steps are enough, because only the swing is judged here
.param vdd=1.8 tstep=10p ten=5n

* SOURCES
vsup vdd 0 {vdd}
iref vdd ibias 100u
ven enbar 0 pulse({vdd} 0 {ten} 100p 100p 1 2)
xenin enbar 0 0 vdd vdd endrv sky130_fd_sc_hd__inv_2
ren endrv en 1k
vmp vmp 0 0.9
vmn vmn 0 0.9
rmp vmp vmodp 1k
rmn vmn vmodn 1k
vfi vfi 0 0.9
rfi vfi vfine 10k

* CODE 31, THEN CODE 0 ONCE THE TANK RUNS
vcode code 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
* The code drives the bank's pins directly; the bank buffers them with its own
* inverters.
vb4 b4 code 0
vb3 b3 code 0
vb2 b2 code 0
vb1 b1 code 0
vb0 b0 code 0

* DRAWN CORE, INDUCTOR AND LOADS
* The first divider and the buffer load the tank as in the macro and mirror their tails from
* the core's ibias. Their outputs see the driver input and nothing else.
xvco vdd 0 tankp tankn ibias en vmodp vmodn vfine b4 b3 b2 b1 b0 wl_vco
xind tankp tankn vdd wl_inductor
xbuf vdd 0 ibias tankp tankn outp outn wl_buffer
xdiv vdd 0 ibias tankp tankn d2p d2n wl_div2
xdrvp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrvn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwop outp 0 50f
cwon outn 0 50f

* WIRE LOADS BETWEEN BLOCKS
cwtp tankp 0 20f
cwtn tankn 0 20f
cwib ibias 0 50f

* START-UP CURRENT
* the seeded source of the macro benches, 14.7 pA/rtHz across the tank for 100 ns
.include startup_current.spice
xstart tankp tankn wl_startup_current

* KLU factors the matrix in a fifth less time than Sparse 1.3, with the same
* carrier to a few Hz (doc/notes/ci-time.md). It is not used for .noise.
.option klu
.tran {tstep} 122n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tankp) v(tankn)
run
wrdata vco.dat v(tankp) v(tankn)
.endc
.end
