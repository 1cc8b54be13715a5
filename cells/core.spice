* wl_core: NMOS cross-coupled pair, mirrored tail, RC-filtered bias, enable
.subckt wl_core vdd vss tankp tankn ibias en

* REFERENCE DIODE
* 100 uA from the pin, 25 uA a finger; every tail in the macro mirrors these fingers
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS FILTER
* tau = 4k * (0.4p + 1.4p of tail gate) = 7 ns; the filter stays settled while en is low
xrfilt ibias tailgate vss sky130_fd_pr__res_high_po w=0.35 l=3.4
xcfilt tailgate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ about 0.4 pF

* TAIL
* 160 fingers of the reference, 4 mA, sized for 0.4 V peak swing at code 31, slow and hot at 1.62 V
xmtail taild tailgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=160 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE
* in the drain path, so the gate keeps full drive and the mirror sees no degeneration
xmen tail en taild vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 60 um, about 40 mV at 3.5 mA

* CROSS-COUPLED PAIR
* 40 um a side, gm about 12 mS at 1.75 mA, twice the 2/Rp needed at code 31
xmp tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wl_core
