wrasse-lock capacitor spread: kit capacitors at 1.8 GHz, for the choice of the fixed tank capacitance
* Each device sits at the bias it has in the tank. Run at each corner and compare.
vmim tmim 0 dc 1.8 ac 1
vvpp tvpp 0 dc 1.8 ac 1
vinv tinv 0 dc 1.8 ac 1
vacc tacc 0 dc 1.8 ac 1
vwell well 0 dc 0.45

* DEVICES
xmim tmim 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xvpp tvpp 0 0 sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield
xinv 0 tinv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xacc well tacc well well sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
ac lin 1 1.8e9 1.8e9
let omega = 2*3.14159265*1.8e9
let c_mim_ff = -imag(i(vmim))/omega*1e15
let c_vpp_ff = -imag(i(vvpp))/omega*1e15
let c_inversion_ff = -imag(i(vinv))/omega*1e15
let c_accumulation_ff = -imag(i(vacc))/omega*1e15
print c_mim_ff c_vpp_ff c_inversion_ff c_accumulation_ff
.endc
.end
