* wl_tank: modulation and fine varactor pairs, fixed MOS capacitance, 5-bit MIM bank
.subckt wl_tank vdd vss tankp tankn ibias vmodp vmodn vfine b4 b3 b2 b1 b0

* VARACTOR REFERENCE
* vcm is the common mode of vmodp and vmodn, the one level at the pins that
* moves with neither vdd nor the corner. The loop below copies it onto x, which
* biases the fine pair's tank side and, vcm/4 off it, the modulation pair's, and
* it sets the fixed capacitors' bias. vcm itself carries only xccm and a gate, so
* it settles in 40 ns.
xrcmp vmodp vcm vss sky130_fd_pr__res_high_po w=0.35 l=115   $ 100k a side, 0.5% of a 1k source's vmod
xrcmn vmodn vcm vss sky130_fd_pr__res_high_po w=0.35 l=115
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, carrier on vcm cancels here

* FIXED-CAPACITOR BIAS
* The tank's common mode is vdd, so the accumulation capacitors' wells sit a fixed
* 1.35 V below it: a loop holds x at vcm, so 25 uA flows in rx, and the same
* current drawn through rdrop puts vacc at vdd - vcm*rdrop/rx at every supply.
* x is also the varactors' bias. Fed from vcm through 50k, the varactors' own
* current once the tank swings (about 40 nA at ff_hot) moved vcm by 2 mV, vacc
* by 3 mV with it, and the carrier by 0.5 MHz over 1.5 us; the loop takes that
* current at x, and the carrier moves by 20 kHz from 150 ns to 1.15 us.
xatail atail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one 25 uA reference finger
xain1 amir x atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low current density, so the tail keeps 0.25 V at ss_cold with 0.9 V inputs
xain2 aout vcm atail vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamir1 amir amir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamir2 aout amir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacomp aout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, dominant pole; x, with the varactor bias behind 5k, is the only other node in the loop
xasrc x aout vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 25 uA into rx
xrx1 x xm vss sky130_fd_pr__res_high_po w=0.35 l=17   $ rx, two 18k units
xrx2 xm vss vss sky130_fd_pr__res_high_po w=0.35 l=17
xacopy adn aout vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ copy of xasrc
xadn adn adn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 0.1 V overdrive, vacc is only 0.27 V at 1.62 V
xasink vacc adn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd1 vdd vd1 vss sky130_fd_pr__res_high_po w=0.35 l=17   $ rdrop, three units of rx's kind, so 1.35 V at every corner
xrd2 vd1 vd2 vss sky130_fd_pr__res_high_po w=0.35 l=17
xrd3 vd2 vacc vss sky130_fd_pr__res_high_po w=0.35 l=17
xcacc vacc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BANK LEVELS
* voff (0.66 vdd) holds off units' switch nodes, von (6% of vdd) on ones, from a
* stiff divider with no varactor on it. A code change moves about 2 pC onto them.
* voff sits as high as an off switch node allows (it carries 0.64 V of swing at
* code 0 and ff_hot and stays under 1.95 V from its gate), which gives the off
* drivers only 1.07 V of drive at 1.62 V, near a standard pfet's threshold at ss
* and -40 C; they are low-threshold pfets (doc/notes/off-driver-threshold.md). An on
* switch's nodes ripple by 0.1 V below von and its gate rises 30 mV above vdd at
* ff_hot, so von keeps its gate-source voltage under 1.98 V.
xrlv1 vdd voff vss sky130_fd_pr__res_high_po w=0.35 l=2.15   $ 2.8k, 210 uA in the divider
xrlv2 voff von vss sky130_fd_pr__res_high_po w=0.35 l=4.65   $ 5.1k
xrlv3 von vss vss sky130_fd_pr__res_high_po w=5.73 l=7.25   $ 470 ohm
xcoff voff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcon von vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FIXED CAPACITANCE
* pfet accumulation capacitors move by under 1% over the corners, MIM moves by 15%.
* Their C still moves by 6%/V with bias, so vacc must track vdd exactly.
xcfp vacc tankp vacc vacc sky130_fd_pr__pfet_01v8 w=4.545 l=0.5 nf=1 m=175 ad=1.318 as=1.318 pd=9.67 ps=9.67   $ 3.4 pF a side at 1.35 V, trimmed on the extracted core with its 121 fF a side of tank wiring, and centred on the range rows with that wiring 15% low and 30% high
xcfn vacc tankn vacc vacc sky130_fd_pr__pfet_01v8 w=4.545 l=0.5 nf=1 m=175 ad=1.318 as=1.318 pd=9.67 ps=9.67

* MODULATION PAIR BIAS
* The pair sits on its accumulation edge, where the swing-weighted slope moves
* least over the corners: the p side's gate and the n side's well are held
* vcm/4 (0.225 V) off x. Each offset is half the loop's current vcm/rx in one of
* rx's two units, so it is a ratio of resistors times vcm. xoffp's current leaves
* x again through xoffn, since a net current at x moves vacc by 54 mV per uA.
xoffp modbp aout vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ half of xasrc
xroffp modbp x vss sky130_fd_pr__res_high_po w=0.35 l=17   $ 18k, one unit of rx
xroffn x modbn vss sky130_fd_pr__res_high_po w=0.35 l=17
xoffn modbn adn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ half of xadn

* MODULATION VARACTORS
* Opposite orientation, so a differential vmod moves both halves the same way
xcmodp tankp modgp sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 0.45 pF, ten times the varactor, so its own spread hardly reaches the tank
xrmodp modgp modbp vss sky130_fd_pr__res_high_po w=0.35 l=23   $ 20k; with roffp a vmod step settles with about 20 ns, and the tank is loaded by 1%
xvmodp vmodp modgp vmodp vmodp sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 nf=1 m=5 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ 22.5 um, five sixths of the pair at the foot, since on the edge the slope at tt is 1.28 times higher
xcmodn tankn modwn sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrmodn modwn modbn vss sky130_fd_pr__res_high_po w=0.35 l=23
xvmodn modwn vmodn modwn modwn sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 nf=1 m=5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* CONTROL DECOUPLING
* The control side of each varactor needs an RF ground on chip. Fed only through
* the 1k of the pin, vmodp carried 0.25 V of carrier and the gain did not grow
* with the varactor.
xdmodp vmodp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, 50 ohm at 1.8 GHz
xdmodn vmodn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdfine vfine vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* FINE VARACTORS
xcfinep tankp finegp sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF coupling
xrfinep finegp x vss sky130_fd_pr__res_high_po w=0.35 l=23   $ 20k, so the bias settles in 120 ns after start-up
xvfinep vfine finegp vfine vfine sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 100 um, biased at Vgw = 0, the foot of accumulation
xcfinen tankn finegn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrfinen finegn x vss sky130_fd_pr__res_high_po w=0.35 l=23
xvfinen vfine finegn vfine vfine sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* BANK DRIVERS
* g follows the bit at full rail, sb is von for an on unit and voff for an off one.
* The off pfet's well is voff, because with its body at vdd it does not turn on at ss_cold.
* It has only voff (1.07 V at 1.62 V) of drive, so it is a low-threshold pfet.
xdi4p bb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi4n bb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg4p g4 bb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg4n g4 bb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds4p sb4 b4 voff voff sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=7 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ low threshold: the standard pfet's 1 V at ss and -40 C left 1.06 MHz 100 ns after code 31 to 0
xds4n sb4 b4 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi3p bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi3n bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg3p g3 bb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg3n g3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds3p sb3 b3 voff voff sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xds3n sb3 b3 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi2p bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi2n bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg2p g2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg2n g2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2p sb2 b2 voff voff sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xds2n sb2 b2 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi1p bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi1n bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg1p g1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg1n g1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds1p sb1 b1 voff voff sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xds1n sb1 b1 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi0p bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi0n bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg0p g0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg0n g0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds0p sb0 b0 voff voff sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xds0n sb0 b0 von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BANK
* one instance per unit, so that each unit draws its own mismatch
xu0_0 tankp tankn g0 sb0 vss wl_bank_unit
xu1_0 tankp tankn g1 sb1 vss wl_bank_unit
xu1_1 tankp tankn g1 sb1 vss wl_bank_unit
xu2_0 tankp tankn g2 sb2 vss wl_bank_unit
xu2_1 tankp tankn g2 sb2 vss wl_bank_unit
xu2_2 tankp tankn g2 sb2 vss wl_bank_unit
xu2_3 tankp tankn g2 sb2 vss wl_bank_unit
xu3_0 tankp tankn g3 sb3 vss wl_bank_unit
xu3_1 tankp tankn g3 sb3 vss wl_bank_unit
xu3_2 tankp tankn g3 sb3 vss wl_bank_unit
xu3_3 tankp tankn g3 sb3 vss wl_bank_unit
xu3_4 tankp tankn g3 sb3 vss wl_bank_unit
xu3_5 tankp tankn g3 sb3 vss wl_bank_unit
xu3_6 tankp tankn g3 sb3 vss wl_bank_unit
xu3_7 tankp tankn g3 sb3 vss wl_bank_unit
xu4_0 tankp tankn g4 sb4 vss wl_bank_unit
xu4_1 tankp tankn g4 sb4 vss wl_bank_unit
xu4_2 tankp tankn g4 sb4 vss wl_bank_unit
xu4_3 tankp tankn g4 sb4 vss wl_bank_unit
xu4_4 tankp tankn g4 sb4 vss wl_bank_unit
xu4_5 tankp tankn g4 sb4 vss wl_bank_unit
xu4_6 tankp tankn g4 sb4 vss wl_bank_unit
xu4_7 tankp tankn g4 sb4 vss wl_bank_unit
xu4_8 tankp tankn g4 sb4 vss wl_bank_unit
xu4_9 tankp tankn g4 sb4 vss wl_bank_unit
xu4_10 tankp tankn g4 sb4 vss wl_bank_unit
xu4_11 tankp tankn g4 sb4 vss wl_bank_unit
xu4_12 tankp tankn g4 sb4 vss wl_bank_unit
xu4_13 tankp tankn g4 sb4 vss wl_bank_unit
xu4_14 tankp tankn g4 sb4 vss wl_bank_unit
xu4_15 tankp tankn g4 sb4 vss wl_bank_unit
.ends wl_tank

* BANK UNIT
* differential 32 fF when on, the MIM in series through the switch
.subckt wl_bank_unit tankp tankn g sb vss
xcp tankp a sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24   $ about 75 fF, trimmed on the extracted core, where each switch node carries 2 fF more
xcn tankn b sky130_fd_pr__cap_mim_m3_1 w=6.24 l=6.24
xsw a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=5.58 ps=11.16   $ about 100 ohm on, Q of the unit near 25; its junctions set the off capacitance
xra a sb vss sky130_fd_pr__res_high_po w=0.35 l=115   $ 100k, 62 legs in parallel still load the tank by under 2%
xrb b sb vss sky130_fd_pr__res_high_po w=0.35 l=115
.ends wl_bank_unit
