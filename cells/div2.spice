.subckt wl_div2 vdd vss ibias inp inn outp outn

* CLOCK COUPLING
XCP inp clkp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, passes about 0.8 of the tank swing to the gates
XCN inn clkn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRBP vbias clkp vss sky130_fd_pr__res_high_po_0p35 l=19 $ 20 kohm, 39 MHz corner with the coupling cap
XRBN vbias clkn vss sky130_fd_pr__res_high_po_0p35 l=19

* CLOCK BIAS
* The clock gates sit 0.45 V below vdd (1.13 V at 1.62 V, ss, -40 C). An nfet_01v8
* follower from vdd would give only 0.74 V there because of body effect, which
* leaves the tail mirror in triode, so a poly IR drop from vdd is used instead.
XRR vdd vbias vss sky130_fd_pr__res_high_po_0p35 l=17 $ 17.9 kohm x 25 uA = 0.45 V
XMR vbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one 25 uA finger
XCR vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* MASTER LATCH
XRMP vdd mp vss sky130_fd_pr__res_high_po_1p41 l=2.05 $ 750 ohm, 0.6 V swing at 0.8 mA
XRMN vdd mn vss sky130_fd_pr__res_high_po_1p41 l=2.05
XMMA mn outn ms vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches 0.8 mA with 0.6 V of drive
XMMB mp outp ms vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMC mn mp mh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm x 750 ohm near 3 at 0.4 mA
XMMD mp mn mh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMME ms clkp mt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vgs, steers 0.8 mA with 0.3 V differential
XMMF mh clkn mt vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMT mt ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 fingers, 0.8 mA

* SLAVE LATCH
XRSP vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.05
XRSN vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.05
XMSA outn mp ss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB outp mn ss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSC outn outp sh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD outp outn sh vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE ss clkn st vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSF sh clkp st vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMST st ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wl_div2
