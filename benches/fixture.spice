* Sources and loads shared by the macro benches: supply, bias, en through a kit
* inverter and 1k (high from ten for enhigh, and again every enperiod), vmod
* through 1k a side, vfine through 10k, the driver input, and the seeded
* start-up current across the tank.
.param vmod=0 vf=0.9 ten=5n enhigh=1 enperiod=2 noise_rms=0.92u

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

* DRIVER INPUT
xdrvp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrvn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cwop outp 0 50f
cwon outn 0 50f

* START-UP CURRENT
* Gaussian, seeded through .option seed, and held for 200 ps steps. A held step
* has the density sqrt(2 rms^2 T) sinc(pi f T): 0.92 uA rms gives 14.7 pA/rtHz at
* 1.8 GHz, as 1.1 uA held for 100 ps did, which is the 15 pA/rtHz that .noise finds
* across the tank at tt (noise bench); from 1.6 to 2.0 GHz it is within 0.5 dB of
* that. Every step is a breakpoint at which ngspice cuts its time step, and 100 ps
* steps cost 17% more time points than none (doc/notes/ci-time.md).
inz tankp tankn trrandom(2 200p 0 {noise_rms} 0)
