wrasse-lock modulation varactor C-V: gate against its joined source, drain and well at 1.8 GHz
* One varactor of the modulation pair as drawn. The well is grounded, so the
* gate voltage is Vgw.
vg gate 0 dc 0 ac 1
xvar 0 gate 0 0 sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 nf=1 m=5 ad=1.305 as=1.305 pd=9.58 ps=9.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* SWEEP, -0.6 to 1.0 V in 5 mV
let points = 321
let vgw = vector(points)
let c_ff = vector(points)
let k = 0
while k < points
  let bias = -0.6 + k * 0.005
  alter vg dc = $&bias
  ac lin 1 1.8e9 1.8e9
  let vgw[k] = bias
  let c_ff[k] = -imag(i(vg)) / (2 * pi * 1.8e9) * 1e15
  let k = k + 1
end

setplot const
setscale vgw
wrdata cv.dat c_ff
.endc
.end
