wrasse-lock drawn core alone: tank swing at code 31, then at code 0
.include ../cells/inductor.spice
.include ../cells/div2.spice
.include ../cells/buffer.spice
* 10 ps steps are enough, because only the swing is judged here
.param vdd=1.8 tstep=10p ten=5n noise_rms=1.1u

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
xbuf4 code 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf3 code 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf2 code 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf1 code 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf0 code 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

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
* the seeded source of the macro benches, 15 pA/rtHz across the tank
inz tankp tankn trrandom(2 100p 0 {noise_rms} 0)

.tran {tstep} 140n 0 {tstep}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata vco.dat v(tankp) v(tankn)
.endc
.end
