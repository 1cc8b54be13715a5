// Successive-approximation calibration of the tank capacitor bank against the reference.
module wl_cal (
  input  logic       clk,     // carrier divided by 4
  input  logic       en,
  // The pin is named ref, which is a SystemVerilog keyword, hence the escaped identifier.
  input  logic       \ref ,
  input  logic [7:0] target,  // carrier in units of 10 MHz
  output logic [4:0] code,
  output logic       done
);

  // The successor of END_STATE differs from it in bit 4 only, so one masked
  // compare matches both and the flag stays set while the LFSR holds.
  localparam logic [7:0] END_STATE   = 8'h87;
  localparam logic [7:0] END_MASK    = 8'hef;
  localparam logic [7:0] LFSR_RESET  = 8'h10;  // keeps the slow set flop out of the compare
  localparam logic [7:0] TOGGLE_MASK = 8'hd4;  // taps of the window counter
  localparam int         LATENCY     = 2;      // window cycles in which the LFSR does not step

  logic [1:0] reset_pipe;
  logic       rst_n;
  logic       gate_open;
  logic       gclk;

  logic [1:0] ref_pipe;
  logic       ref_prev;
  logic [2:0] arm;
  logic [2:0] rise_pipe;      // [2] is rise, [0] two cycles ahead of it
  logic       rise;

  logic [7:0] start;
  logic [7:0] start_q;
  logic [4:0] first_value;    // shift bits 7, 5, 3, 1, 0
  logic [4:0] second_value;
  logic [4:0] force_one;
  logic       restart;
  logic       lfsr_open;
  logic       lfsr_clk;
  logic [7:0] lfsr;
  logic       reached;

  logic       counting;
  logic       decide;
  logic       sar_open;
  logic       sar_clk;
  logic [4:0] trial;
  logic [4:0] cleared;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) reset_pipe <= 2'b00;
    else     reset_pipe <= {reset_pipe[0], 1'b1};

  assign rst_n = reset_pipe[1];

  // CLOCK GATES
  // Behavioural ICGs, mapped to sky130_fd_sc_hd__dlclkp at synthesis. The
  // main gate stops the logic after done. The LFSR and SAR gates stand in for
  // enable muxes, which would not fit in the cycle at the slow corner.
  always_latch
    if (!clk) gate_open = !done;

  assign gclk = clk & gate_open;

  always_latch
    if (!gclk) lfsr_open = restart || !reached;

  assign lfsr_clk = gclk & lfsr_open;

  // The SAR clock also runs during reset, so that two-state simulators, which
  // see no reset edge at time zero, still clear code, trial and done.
  always_latch
    if (!gclk) sar_open = decide || !rst_n;

  assign sar_clk = gclk & sar_open;

  // REFERENCE EDGE DETECT
  // arm[1] rises two cycles after reset release, and ref_prev then takes the
  // synchronised ref in that cycle. Edges are taken only from the cycle after,
  // so a ref already high at arming never opens a window. The edge is then
  // carried two more cycles so that the LFSR restart can be prepared ahead.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      ref_pipe  <= 2'b00;
      ref_prev  <= 1'b0;
      arm       <= 3'b000;
      rise_pipe <= 3'b000;
    end else begin
      ref_pipe  <= {ref_pipe[0], \ref };
      ref_prev  <= ref_pipe[1];
      arm       <= {arm[1:0], 1'b1};
      rise_pipe <= {rise_pipe[1:0], arm[2] & ref_pipe[1] & !ref_prev};
    end

  assign rise = rise_pipe[2];

  // LFSR START STATE
  // The LFSR reaches END_STATE after target - LATENCY steps, and the registered
  // detector adds one more cycle, so reached is high at the closing rise
  // exactly when the window held target or more cycles. Targets 0 and 1 share the
  // start of target 2, which every window meets because rises are at least
  // two cycles apart. Each start is found at elaboration by stepping the LFSR
  // back from END_STATE, so synthesis sees a constant table.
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
  // restart logic.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      start_q   <= 8'h00;
      restart   <= 1'b0;
      force_one <= 5'b00000;
    end else begin
      start_q   <= start;
      restart   <= rise_pipe[0] | rise_pipe[1];
      force_one <= ({5{rise_pipe[0]}} & first_value) | ({5{rise_pipe[1]}} & second_value);
    end

  // WINDOW COUNTER
  // Galois LFSR shifting right with TOGGLE_MASK, 255 states.
  always_ff @(posedge lfsr_clk or negedge rst_n)
    if (!rst_n) begin
      lfsr <= LFSR_RESET;
    end else begin
      lfsr[7] <= force_one[4] | (!restart & lfsr[0]);
      lfsr[6] <= lfsr[7] ^ lfsr[0];
      lfsr[5] <= force_one[3] | (!restart & lfsr[6]);
      lfsr[4] <= lfsr[5] ^ lfsr[0];
      lfsr[3] <= force_one[2] | (!restart & lfsr[4]);
      lfsr[2] <= lfsr[3] ^ lfsr[0];
      lfsr[1] <= force_one[1] | (!restart & lfsr[2]);
      lfsr[0] <= force_one[0] | (!restart & lfsr[1]);
    end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) reached <= 1'b0;
    else        reached <= (lfsr & END_MASK) == END_STATE;

  // SUCCESSIVE APPROXIMATION
  // cleared holds the next code for a window that falls short. It settles in
  // one cycle, and decisions are at least two cycles apart.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      counting <= 1'b0;
      decide   <= 1'b0;
      cleared  <= 5'b01000;
    end else begin
      counting <= counting | rise;
      decide   <= rise_pipe[1] & counting;
      cleared  <= (code & ~trial) | (trial >> 1);
    end

  always_ff @(posedge sar_clk or negedge rst_n)
    if (!rst_n) begin
      trial <= 5'b10000;
      code  <= 5'b10000;
      done  <= 1'b0;
    end else begin
      code  <= cleared | (reached ? trial : 5'b00000);
      trial <= trial >> 1;
      done  <= trial[0];
    end

endmodule
