* wl_vco: the drawn core, wl_core with wl_tank
.include core.spice
.include tank.spice
.subckt wl_vco vdd vss tankp tankn ibias en vmodp vmodn vfine b4 b3 b2 b1 b0
xcore vdd vss tankp tankn ibias en wl_core
xtank vdd vss tankp tankn ibias vmodp vmodn vfine b4 b3 b2 b1 b0 wl_tank
.ends wl_vco
