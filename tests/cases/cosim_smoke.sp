* wl_cal co-simulation smoke test

* The library path is relative, so the deck is run from the repository root
* after the library has been built with make -f mk/rtl.mk.

* STIMULUS
* div4 at 450 MHz gives 180 cycles per reference period, above the target of
* 175, so every trial bit is kept and the search ends on code 31.
vdiv4 div4_src 0 pulse(0 1.8 0 50p 50p 1.06111n 2.22222n)
vref  ref_src  0 pulse(0 1.8 100n 1n 1n 199n 400n)
ven   en_src   0 pulse(0 1.8 50n 1n 1n 10u 20u)
vhigh high     0 1.8
vlow  low      0 0

rdiv4 div4_src div4 1k
cdiv4 div4     0    20f
rref  ref_src  ref  1k
cref  ref      0    20f
ren   en_src   en   1k
cen   en       0    20f

* BRIDGES
* target 175 = 1010_1111, first node of each vector is the MSB
ain [high low high low high high high high en ref div4]
+   [t7 t6 t5 t4 t3 t2 t1 t0 den dref ddiv4] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

acal [t7 t6 t5 t4 t3 t2 t1 t0 den dref ddiv4] [ddone dc4 dc3 dc2 dc1 dc0] null cal
.model cal d_cosim simulation="build/cosim/wl_cal_cosim.so" delay=10p

aout [ddone dc4 dc3 dc2 dc1 dc0] [done c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
set num_threads=1
save done c4 c3 c2 c1 c0
tran 100p 2.3u

* CODE AFTER THE MSB DECISION AND AT THE END
meas tran m4 find v(c4) at=700n
meas tran m3 find v(c3) at=700n
meas tran m2 find v(c2) at=700n
meas tran m1 find v(c1) at=700n
meas tran m0 find v(c0) at=700n
meas tran f4 find v(c4) at=2.25u
meas tran f3 find v(c3) at=2.25u
meas tran f2 find v(c2) at=2.25u
meas tran f1 find v(c1) at=2.25u
meas tran f0 find v(c0) at=2.25u
meas tran fdone find v(done) at=2.25u

let msb_code = 16*m4 + 8*m3 + 4*m2 + 2*m1 + m0
let final_code = 16*f4 + 8*f3 + 4*f2 + 2*f1 + f0
echo "code_msb = $&msb_code"
echo "code = $&final_code"
echo "done = $&fdone"
.endc

.end
