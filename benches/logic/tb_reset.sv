// Reset test of the calibration logic in the macro model: no unknown on code or done.
module tb_reset;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real REF_PERIOD   = 400000.0;  // 2.5 MHz
  localparam real LOW_TIME     = 200000.0;  // en low from time zero
  localparam real LOW_SAMPLE   = 1000.0;    // sample spacing while en is low
  localparam real SECOND_LOW   = 150000.0;
  localparam int  RESET_CYCLES = 4;         // div4 cycles after en rises before sampling
  localparam int  HIGH_CYCLES  = 6000;      // div4 edges sampled after reset, past done

  logic       en;
  logic       ref_clock = 1'b0;
  logic [7:0] target = 8'd180;
  real        vfine = 0.9;
  real        vmod = 0.0;
  logic [4:0] code;
  logic       done;
  logic       div4;
  real        carrier;

  int         max_ref_cycles;
  int         ref_cycles = 0;
  int         samples = 0;
  int         unknowns = 0;

  wl_vco_model dut (
    .en      (en),
    .\ref    (ref_clock),
    .target  (target),
    .vfine   (vfine),
    .vmod    (vmod),
    .code    (code),
    .done    (done),
    .div4    (div4),
    .carrier (carrier)
  );

  always #(REF_PERIOD / 2.0) ref_clock = !ref_clock;

  // TIME-OUT
  always @(posedge ref_clock) begin
    ref_cycles++;
    if (ref_cycles > max_ref_cycles) begin
      $display("error: tb_reset ran past %0d reference cycles", max_ref_cycles);
      $fatal(1, "tb_reset: time-out");
    end
  end

  // SAMPLING
  // Icarus returns 1 for $isunknown of a concatenation, so each signal is tested alone.
  task automatic sample(input string where);
    samples++;
    if ($isunknown(code) || $isunknown(done)) begin
      if (unknowns < 5)
        $display("unknown: %s at %.3f ns: code %b done %b", where, $realtime / 1000.0, code, done);
      unknowns++;
    end
  endtask

  task automatic sample_low(input real length);
    realtime stop;
    stop = $realtime + length;
    while ($realtime + LOW_SAMPLE <= stop) begin
      #(LOW_SAMPLE);
      sample("en low");
    end
  endtask

  task automatic sample_high(input int edges);
    repeat (RESET_CYCLES) @(posedge div4);
    repeat (edges) begin
      @(div4);
      sample("en high");
    end
  endtask

  // SEQUENCE
  // en goes from unknown to low at time zero through a nonblocking assignment,
  // so the logic's asynchronous reset sees the edge. div4 is held low while en
  // is low, and with a declaration initializer, which makes no edge, the logic
  // would stay unknown.
  initial en <= 1'b0;

  initial begin
    if (!$value$plusargs("max_ref_cycles=%d", max_ref_cycles))
      $fatal(1, "tb_reset: +max_ref_cycles=N is required");

    sample_low(LOW_TIME);
    en = 1'b1;
    sample_high(HIGH_CYCLES);

    // again after done
    en = 1'b0;
    sample_low(SECOND_LOW);
    en = 1'b1;
    sample_high(HIGH_CYCLES);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
