# Routed calibration logic missed setup at the slow corner

The first routed wl_cal (`make flow`, ss, -40 C, 1.60 V, 550 MHz with a 5% derate) had -1.455 ns of setup slack on 30 endpoints. It had three cascaded clock gates (the main gate, one for the LFSR and one for the SAR), and each gate took its enable from registers clocked below it in the tree. done, under the SAR's gated clock, sat 2.03 ns of tree below the main gate's clock pin, more than the 1.818 ns period. The earlier unplaced estimate (doc/notes/first-rtl-timing.md) used ideal clocks, in which that latency is zero.

## Fix, in three steps

Each step was timed after clock-tree synthesis on the flow's own placement, and the first and last also after routing.

1. One clock gate, the first cell of the tree, stops the logic after done; its enable is a two-cycle setup path with its -hold 1 companion, written in flow/wl_cal/constraint.sdc with its reason: once trial is zero, every register that reaches code or done has its next state equal to its state, so the edge after done changes nothing whether it passes, is gated or is cut short. The LFSR runs on every edge, and a sticky flag keeps its end state until two edges after the decision has read it. The SAR's clock gate became decision pulses registered one cycle ahead, so each code and trial bit's next state is one and-or of its own output and two pulses. Routed: -0.250 ns. The worst path was the end-state compare (an inverter, a half adder, a nand4b and a nor3b after the flop).
2. The compare registered in three groups of at most three bits, joined one edge later (the LFSR start moves one more step ahead, LATENCY 5), and synthesis mapping with the slow library (flow/wl_cal/config.mk) instead of the platform's typical one, where an or2 is as quick as a nand2. After the tree: the compare met, and 14 endpoints still failed by up to 0.17 ns, each a flop followed by one or two non-inverting gates (or2, and2, a22o). At this corner an or2 takes 0.53 to 0.65 ns to a falling output (the nor inside it lifts its output through two stacked pfets), against 0.10 to 0.30 ns for a nand2, nor2, a21oi or o21ai, in the kit's ss_n40C_1v60 tables, and the mapping kept them where the RTL asked for an or or an and of two flops.
3. The RTL stores each free register in the polarity that an inverting gate makes: the restart as shift (a nor), the forced bits and the decision pulses active low. Registers that the search loads before it reads them (the start state, the restart controls, the LFSR, its detector and flag, the decision strobe and pulses) have no reset: a reset flop is about 0.15 ns slower to a falling output, and the two edges of the reset synchroniser flush them before code, trial and done leave reset. The flag that let the first rise open a window without a decision (counting, an or2 around its own flop) became an opening step: the first rise decides a trial bit of its own, which only moves the trial to bit 4. After the tree every endpoint met, the worst by +0.07 ns (code[4] against its output budget). Routed: +0.127 ns of setup at the slow corner and +0.138 ns of hold at the fast, with no route violations (the bench flow, `signoff sim signoff/wrasse_lock.toml flow`); the worst path is now a decision pulse, a nor2b and a nand2 after a flop.

## What changed for the logic's behaviour

Nothing at its pins: the logic bench's 62 cases give the same codes, carriers and done times to 0.1 ns with the first RTL and this one. The new bench cases are windows of exactly target - 1, target and target + 1 cycles at 170, 180 and 190 on an ideal clock, and the gate forced open for 16 edges after done, across which code and done must hold.

The shortest window that the logic counts exactly is now 5 div4 cycles (it was 2), because the restart, the two detector stages and the flag take that many edges. One period of the 2.5 MHz reference holds at least 160 div4 cycles at 400 MHz, so no target that the macro uses comes near it; tests/rtl/tb_wl_cal.sv runs every target from 5 to 255.

In the macro's cal runs the logic arms 28.0 to 32.0 ns after en (clean-clone CI run of commit a928641), against 26 to 29 ns in the run before. Arming is read on the analog side, from the logic's released enable and five div4 edges, so it moved with the start-up. Two things changed there: the converter's load, and the logic's code before its first clock edge under Verilator's two-state start, which is now 10000 from time zero, since bit 4 is stored inverted, where the first RTL showed 00000 until its first edge. Which of them moved it was not traced; the settle time stays within 2.440 to 2.446 us against 2.5 us.

The routed result's figures and worst path are in flow/README.md.
