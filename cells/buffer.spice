.subckt wl_buffer vdd vss ibias inp inn outp outn

* LOADS
XR1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.6 $ 220 ohm (59 head + 325*2.85/5.73 body), 0.62 V full swing at 2.8 mA, pole near 7 GHz with 100 fF
XR2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.6 $ as XR1

* DIFFERENTIAL PAIR
* The gates sit at vdd, so the pair works with about 0.8 V of back bias and a
* threshold near 0.83 V. Each extra micron of width adds about 1.6 fF per side to the tank.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 um, 0.15 V overdrive at 1.4 mA, 0.4 V peak differential steers nearly all the tail
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XM1

* TAIL
XM3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=112 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 112 x 25 uA = 2.8 mA, margin under 3.0 mA for mirror gain error

.ends wl_buffer
