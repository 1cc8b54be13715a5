.subckt wl_cml2cmos vdd vss ibias inp inn out

* PREAMP
XRAP vdd ap vss sky130_fd_pr__res_high_po_1p41 l=5.3 $ 1.5 kohm, 0.6 V swing at 0.4 mA
XRAN vdd an vss sky130_fd_pr__res_high_po_1p41 l=5.3
XMAP an inp at vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches 0.4 mA with the 0.6 V divider swing
XMAN ap inn at vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT at ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 fingers, 0.4 mA

* SELF-BIASED INVERTERS
* Each inverter is held at its own trip point through its feedback resistor, so
* the AC-coupled swing is sliced at its mean and the duty cycle does not depend
* on the preamp common mode. The inn side only balances the preamp load.
XCBP ap bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, large against the 4 fF inverter input
XCBN an bn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRBP cp bp vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, trip-point bias settles within about 10 ns
XRBN cn bn vss sky130_fd_pr__res_high_po_0p35 l=50
XMBPN cp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, about 30 uA crowbar current at the trip point
XMBPP cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x for the weaker pfet
XMBNN cn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNP cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT BUFFER
XMCPN dp cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of 2 into the driver
XMCPP dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCNN vss cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy gate load on cn
XMCNP vdd cn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy gate load on cn
XMDN out dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 35 ps edges into 10 fF
XMDP out dp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends wl_cml2cmos
