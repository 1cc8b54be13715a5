* wl_endelay: holds the logic in reset until the tank swings
.subckt wl_endelay vdd vss en ibias tankp tankn enlogic

* The hold ends on the tank's own amplitude, not on a fixed delay. The tank takes
* from 12 ns to over 50 ns to reach 90% of its swing, depending on process,
* temperature, mismatch and the start-up noise, so no delay from ibias fits between
* the slowest start and the calibration budget. The detector trips at 95 to 140 mV
* a side, far above the 0.1 mV that a self-oscillating first divider leaves on a
* dead tank.

* UNIT CURRENT
* long nfet on the reference diode's gate, about 1.2 uA a unit
xnbias pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PEAK DETECTOR
* The followers hold the peak of the higher tank side on peak. xcommona and xcommonb
* sit at the tank's common mode (vdd, through the centre tap) and keep more than the
* 3-unit load until the swing reaches the threshold, so sense stays low. xpurge
* pulls peak down while en is low, so the detector is idle again within 3 ns of the
* swing vanishing and a short low on en restarts the hold from zero.
xtail peak ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 8 units
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 170 fF, under 10 mV of droop between peaks
xpurge peak enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 20 to 33 uA while en is low
xfolp vdd tankp peak vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ about 2 fF on each tank node, code 0 falls by 0.4 to 0.7 MHz
xfoln vdd tankn peak vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcommona sense vdd peak vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcommonb sense vdd peak vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xload sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 3 of 8 units: 36 mV from a false trip at ss and -40 C, 5 sigma of mismatch

* LEVEL SHIFT
* At rest sense sits one nfet Vgs below vdd, which leaves a standard pfet off at ss
* and -40 C, so a low-Vt pfet turns it into a logic level. idle is high until the
* tank swings.
xidle idle sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidlesink idle ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RAMP
* 4 units into about 35 fF add 5 to 8 ns after the threshold, while the tank goes
* on to 90% of its swing. The ramp trips at the reference diode's Vgs, because
* xtrip is a unit device on a unit load, so the time does not move with vdd. xclear
* empties the ramp whenever en is low.
xfeed feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch ramp idle feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ 20 fF
xclear ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIP AND LATCH
* Once tripped the ramp is pulled to vdd, so a later dip in swing (a code step)
* cannot reset the logic. enb breaks the pull-up, so xclear wins when en falls.
xtrip held ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtripload held pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch1 latch held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch2 ramp enb latch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR OF en BAR AND held
* a falling en resets the logic at once, a rising one only after the hold
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnp1 mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 enlogic held mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 enlogic enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnn2 enlogic held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends wl_endelay
