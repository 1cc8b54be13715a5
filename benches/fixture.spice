* Sources and loads shared by the macro benches: supply, bias, en through a kit
* inverter and 1k (high from ten for enhigh, and again every enperiod), vmod
* through 1k a side, vfine through 10k, the driver input, the logic's clock
* input and the seeded start-up current across the tank.
.include startup_current.spice
.param vmod=0 vf=0.9 ten=5n enhigh=1 enperiod=2

vsup vdd 0 {vdd}
iref vdd ibias 100u

ven enbar 0 pulse({vdd} 0 {ten} 100p 100p {enhigh} {enperiod})
xenin enbar 0 0 vdd vdd endrv sky130_fd_sc_hd__inv_2
ren endrv en 1k

vmp vmp 0 {0.9+vmod/2}
vmn vmn 0 {0.9-vmod/2}
rmp vmp vmodp 1k
rmn vmn vmodn 1k
vfi vfi 0 {vf}
rfi vfi vfine 10k

xdut vdd 0 ibias en vmodp vmodn vfine b4 b3 b2 b1 b0 outp outn div4 enlogic tankp tankn wrasse_lock

* LOGIC CLOCK INPUT
* The converter drives the clock input of the routed wl_cal: the routed wire of
* its clock port and the clock gate's input, the first cell of its tree, as
* capacitances (benches/cal_clock.spice, make clock-load).
.include cal_clock.spice
xcalclk div4 vdd 0 wl_cal_clock

* DRIVER INPUT
xdrvp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrvn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwop outp 0 50f
cwon outn 0 50f

* START-UP CURRENT
* Gaussian values drawn from the run's seed, 200 ps apart for the first 100 ns
* and joined linearly: 14.7 pA/rtHz at 1.8 GHz, the 15 pA/rtHz that .noise finds
* across the tank at tt (noise bench), within 1 dB of it from 1.6 to 2.0 GHz
* (benches/startup_current.spice, written by scripts/startup_current.py). Each
* point is a breakpoint at which ngspice cuts its time step, so the current
* stops once every tank has started: 7% fewer time points in the codes bench
* (doc/notes/ci-time.md). A bench that enables the tank again adds its own.
xstart tankp tankn wl_startup_current
