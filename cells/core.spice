* wl_core: NMOS cross-coupled pair, mirrored tail, RC-filtered bias, enable
.subckt wl_core vdd vss tankp tankn ibias en

* REFERENCE DIODE
* 100 uA from the pin in one 8 um finger (25 uA a 2 um finger); every tail in the macro mirrors it
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIAS FILTER
* tau = 4k * (0.4p + 1.5p of tail gate) = 7.5 ns; the filter stays settled while en is low
xrfilt ibias tailgate vss sky130_fd_pr__res_high_po w=0.35 l=3.4
xcfilt tailgate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ about 0.4 pF

* TAIL
* 44 fingers of the reference, 4.4 mA, for 0.45 V peak swing at code 31, slow and hot at 1.62 V
xmtail taild tailgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=44 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ENABLE
* in the drain path, so the gate keeps full drive and the mirror sees no degeneration
xmen tail en taild vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 60 um, about 50 mV at 4.4 mA

* CROSS-COUPLED PAIR
* 40 um a side, gm about 12 mS at 1.75 mA, twice the 2/Rp needed at code 31
xmp tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wl_core
