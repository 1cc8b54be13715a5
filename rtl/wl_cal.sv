// Successive-approximation calibration of the tank capacitor bank against the reference.
//
// Timing (sky130_fd_sc_hd at ss, -40 C, 1.60 V, 550 MHz with a 5% derate): one
// clock gate, the first cell of the tree, stops the logic after done; its
// enable is a two-cycle path (flow/wl_cal/constraint.sdc). No other enable
// reaches the tree. Between two flops there is at most one and-or, one xor or
// a nand and a nor; at that corner an and or an or gate takes up to 0.6 ns
// against 0.1 to 0.3 ns for an inverting gate, so registers whose polarity is
// free store the one that an inverting gate makes. Bits that reset to one are
// stored inverted, because a set flop is slow to a rising output. Registers
// that the search loads before it reads them (the start state, the restart
// controls, the LFSR, its detector and flag, the decision strobe and pulses)
// have no reset: a reset flop is about 0.15 ns slower to a falling output,
// and the reset synchroniser's two edges flush them (see there).
module wl_cal (
  input  logic       clk,     // carrier divided by 4
  input  logic       en,
  // The pin is named ref, which is a SystemVerilog keyword, hence the escaped identifier.
  input  logic       \ref ,
  input  logic [7:0] target,  // carrier in units of 10 MHz
  output logic [4:0] code,
  output logic       done
);

  // The successor of END_STATE differs from it in bit 4 only, so the compare
  // leaves bit 4 out and matches both; the sticky flag behind it makes the
  // second match change nothing.
  localparam logic [7:0] END_STATE   = 8'h87;
  localparam logic [7:0] TOGGLE_MASK = 8'hd4;  // taps of the window counter
  // Cycles of a window in which the LFSR does not count towards reached: the
  // two restart edges, the end-state detector's two registered stages and the
  // sticky flag. Windows must hold at least LATENCY cycles; one period of the
  // 2.5 MHz reference holds at least 160 div4 cycles at 400 MHz.
  localparam int         LATENCY     = 5;

  logic [1:0] reset_pipe;
  logic       rst_n;
  logic       gate_open;
  logic       gclk;

  logic [1:0] ref_pipe;
  logic       ref_prev;
  logic [2:0] arm;
  logic [3:0] rise_pipe;      // [0] on the edge that sees a reference rise

  logic [7:0] start;
  logic [7:0] start_q;
  logic [4:0] first_value;    // shift bits 7, 5, 3, 1, 0
  logic [4:0] second_value;
  logic [4:0] force_n;        // low: force a shift bit to one
  logic       shift;          // low on the two restart edges
  logic [7:0] lfsr;
  logic [2:0] match;          // bits 7 to 5, 3 and 2, 1 and 0 of END_STATE
  logic       hit_n;
  logic       reached;

  logic       counting;       // a window is open or has been (for the benches)
  logic       decide_ahead;   // high in the cycle before a decision's pulses are registered
  logic [5:0] advance_n;      // low: trial bit i is decided at the next edge
  logic [4:0] clear_n;        // low: ... and falls short, so code bit i is cleared
  logic       opening_n;      // the opening step's trial bit, stored inverted
  logic [4:0] trial;
  logic [3:0] code_low;
  logic       code4_n;        // code[4], stored inverted

  // RESET SYNCHRONISER
  // rst_n rises on the second edge after en. The registers without reset are
  // known by then: decide_ahead takes zero on the first edge (rise_pipe is
  // held clear), and the decision pulses take their idle level on the second,
  // before the first edge that code, trial and done follow.
  always_ff @(posedge gclk or negedge en)
    if (!en) reset_pipe <= 2'b00;
    else     reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_n = reset_pipe[1];

  // CLOCK GATE
  // A latch open while the clock is low and an AND, mapped to
  // sky130_fd_sc_hd__dlclkp at synthesis. Its enable comes from done and has
  // two cycles: once trial is zero every register that reaches code or done
  // holds its state, so the edge after done changes nothing whether it passes,
  // is gated or is cut short. While en is low, done is held clear and the gate
  // is open, so the registers see clock edges during reset, which two-state
  // simulators, seeing no reset edge at time zero, need to leave it.
  always_latch
    if (!clk) gate_open = !done;

  assign gclk = clk & gate_open;

  // REFERENCE EDGE DETECT
  // arm[1] rises two cycles after reset release, and ref_prev then takes the
  // synchronised ref in that cycle. Edges are taken only from the cycle after,
  // so a ref already high at arming never opens a window. The edge is then
  // carried three more cycles, which time the LFSR restart, the decision
  // pulses and the clearing of reached.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      ref_pipe  <= 2'b00;
      ref_prev  <= 1'b0;
      arm       <= 3'b000;
      rise_pipe <= 4'b0000;
    end else begin
      ref_pipe  <= {ref_pipe[0], \ref };
      ref_prev  <= ref_pipe[1];
      arm       <= {arm[1:0], 1'b1};
      rise_pipe <= {rise_pipe[2:0], arm[2] & ref_pipe[1] & !ref_prev};
    end

  // LFSR START STATE
  // The LFSR reaches END_STATE after target - LATENCY steps, so reached is high
  // when the decision pulses are registered exactly when the window held
  // target or more cycles. Targets below LATENCY share the start of target
  // LATENCY; windows shorter than LATENCY cycles are outside the logic's range,
  // since one reference period holds at least 160 div4 cycles. Each start is
  // found at elaboration by stepping the LFSR back from END_STATE, so
  // synthesis sees a constant table.
  function automatic logic [7:0] lfsr_previous(input logic [7:0] state);
    return {state[6:0] ^ (TOGGLE_MASK[6:0] & {7{state[7]}}), state[7]};
  endfunction

  // Icarus takes no packed-array parameter, so the table is one flat vector.
  function automatic logic [2047:0] lfsr_starts();
    logic [7:0] state;
    state = END_STATE;
    for (int count = 0; count < 256; count++) begin
      if (count > LATENCY) state = lfsr_previous(state);
      lfsr_starts[8 * count +: 8] = state;
    end
  endfunction

  localparam logic [2047:0] START_TABLE = lfsr_starts();

  assign start = START_TABLE[8 * target +: 8];

  // LFSR RESTART
  // Only the shift bits (7, 5, 3, 1, 0) are forced, on the two edges that end
  // a window, so no mux follows an XOR. The first edge sets the inputs of the
  // XOR bits (6, 4, 2) with bit 0 cleared, the second edge the shift bits, and
  // bit 1 is set on the first edge to keep the LFSR away from zero.
  assign first_value  = {start_q[6], start_q[4], start_q[2], 1'b1, 1'b0};
  assign second_value = {start_q[7], start_q[5], start_q[3], start_q[1], start_q[0]};

  // start is registered so that synthesis cannot merge the table into the
  // restart logic. shift and force_n are stored as their inverting gates make
  // them.
  always_ff @(posedge gclk) begin
    start_q <= start;
    shift   <= !(rise_pipe[0] | rise_pipe[1]);
    force_n <= ~(({5{rise_pipe[0]}} & first_value) | ({5{rise_pipe[1]}} & second_value));
  end

  // WINDOW COUNTER
  // Galois LFSR shifting right with TOGGLE_MASK, 255 states, running on every
  // edge. A window holds at most about 215 cycles, fewer than its 255 states.
  // It has no reset: the restart loads it before the first window is read,
  // and the state it loads is never the all-zero lock-up state.
  always_ff @(posedge gclk) begin
    lfsr[7] <= !force_n[4] | (shift & lfsr[0]);
    lfsr[6] <= lfsr[7] ^ lfsr[0];
    lfsr[5] <= !force_n[3] | (shift & lfsr[6]);
    lfsr[4] <= lfsr[5] ^ lfsr[0];
    lfsr[3] <= !force_n[2] | (shift & lfsr[4]);
    lfsr[2] <= lfsr[3] ^ lfsr[0];
    lfsr[1] <= !force_n[1] | (shift & lfsr[2]);
    lfsr[0] <= !force_n[0] | (shift & lfsr[1]);
  end

  // END DETECTOR AND STICKY FLAG
  // The compare is registered in three groups of at most three bits, and hit_n
  // joins them, so that each stage is one gate. reached keeps a hit until
  // rise_pipe[3] clears it, two edges after the decision pulses have read it.
  // The closing window's last state, left by the edge that sets rise_pipe[1],
  // reaches reached on that same clearing edge and is cleared with it. The
  // state loaded first on a restart has bit 0 clear, so it never matches.
  // None of them has a reset: the first rise clears reached before the first
  // decision, which waits for the second rise.
  always_ff @(posedge gclk) begin
    match   <= {lfsr[7:5] == END_STATE[7:5], lfsr[3:2] == END_STATE[3:2], lfsr[1:0] == END_STATE[1:0]};
    hit_n   <= !(&match);
    reached <= (reached | !hit_n) & !rise_pipe[3];
  end

  // SUCCESSIVE APPROXIMATION
  // Every rise ends a step. The first rise only opens the first window: it
  // ends the opening step, whose trial is opening (high from reset), and moves
  // the trial to bit 4. Each later rise decides the bit on trial. A step's
  // pulses are registered one cycle before its decision edge, active low as
  // their nand gates make them, so each code and trial bit's next state is one
  // and-or of its own output and two pulses. reached is read when the pulses
  // are registered, two edges after the rise was seen. decide_ahead is
  // rise_pipe[1] again, but without reset, so that the eleven pulses do not
  // load the edge detector.
  always_ff @(posedge gclk) begin
    decide_ahead <= rise_pipe[0];
    advance_n    <= ~({6{decide_ahead}} & {!opening_n, trial});
    clear_n      <= ~({5{decide_ahead & !reached}} & trial);
  end

  // Bit i is set when the trial moves to it and cleared when its window falls
  // short; code bit 4 is set from reset. After the LSB's decision trial is
  // zero, so the pulses stay high and code and done hold.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      opening_n <= 1'b0;
      trial     <= 5'b00000;
      code4_n   <= 1'b0;
      code_low  <= 4'b0000;
      done      <= 1'b0;
    end else begin
      opening_n <= opening_n | !advance_n[5];
      trial     <= (trial & advance_n[4:0]) | ~advance_n[5:1];
      code4_n   <= code4_n | !clear_n[4];
      code_low  <= (code_low & clear_n[3:0]) | ~advance_n[4:1];
      done      <= done | !advance_n[0];
    end

  assign counting = opening_n;
  assign code  = {!code4_n, code_low};

endmodule
