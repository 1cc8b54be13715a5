* wl_inductor: lumped differential model, 3 nH with Q = 10 at 1.8 GHz
.subckt wl_inductor tankp tankn ct
* HALF WINDINGS
l1 tankp a 1.5n
r1 a ct 1.7     $ wL/R = 2*pi*1.8G*1.5n/1.7 = 10
l2 tankn b 1.5n
r2 b ct 1.7
.ends wl_inductor
