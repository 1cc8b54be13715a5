* wl_endelay: holds the logic in reset while the tank starts
.subckt wl_endelay vdd vss en enlogic

* RC
* 45k * 1.2 pF = 54 ns; the first inverter trips near vdd/2 after about 35 to 55 ns,
* which clears the 20 ns start-up of the tank and leaves room in the 2.5 us budget
xr en slow vss sky130_fd_pr__res_high_po w=0.35 l=52
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* SHAPING
xi1p slowb slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n slowb slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR OF en BAR AND slow BAR
* a falling en resets the logic at once, a rising one only after the delay
xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnp1 mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2 enlogic slowb mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 enlogic enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnn2 enlogic slowb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends wl_endelay
