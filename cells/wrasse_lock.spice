* wrasse_lock: analog top of the macro, with estimated wire loads between blocks
.include vco.spice
.include inductor.spice
.include div2.spice
.include cml2cmos.spice
.include buffer.spice
.include endelay.spice

.subckt wrasse_lock vdd vss ibias en vmodp vmodn vfine b4 b3 b2 b1 b0 outp outn div4 enlogic tankp tankn

* VCO CORE AND INDUCTOR
xvco vdd vss tankp tankn ibias en vmodp vmodn vfine b4 b3 b2 b1 b0 wl_vco
xind tankp tankn vdd wl_inductor

* CARRIER OUTPUT
xbuf vdd vss ibias tankp tankn outp outn wl_buffer

* DIVIDER PATH
xdiv1 vdd vss ibias tankp tankn d2p d2n wl_div2
xdiv2 vdd vss ibias d2p d2n d4p d4n wl_div2
xconv vdd vss ibias d4p d4n div4 wl_cml2cmos

* RESET HOLD
xendly vdd vss en ibias tankp tankn enlogic wl_endelay

* WIRE LOADS
* estimates for the routing between blocks, kept until the top level is drawn;
* the wiring inside wl_vco comes from its extraction
cwtp tankp vss 20f
cwtn tankn vss 20f
cwd2p d2p vss 10f
cwd2n d2n vss 10f
cwd4p d4p vss 10f
cwd4n d4n vss 10f
cwdiv4 div4 vss 5f
cwib ibias vss 50f
cwb4 b4 vss 10f
cwb3 b3 vss 10f
cwb2 b2 vss 10f
cwb1 b1 vss 10f
cwb0 b0 vss 10f
.ends wrasse_lock
