// One calibration of wl_vco_model, or the carrier of one held code.
module tb_model_run;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real REF_PERIOD = 400000.0;   // 2.5 MHz
  localparam real EN_RISE    = 5000.0;
  localparam real DONE_LIMIT = 4000000.0;  // from en

  logic       en;
  logic       ref_in = 1'b0;
  logic [7:0] target = 8'd0;
  real        vfine = 0.9;
  real        vmod = 0.0;
  real        ref_phase = 0.0;             // ns, first rising edge of ref
  logic [4:0] code;
  logic       done;
  logic       div4;
  real        carrier;
  bit         ready = 1'b0;
  realtime    done_at;

  wl_vco_model dut (
    .en      (en),
    .\ref    (ref_in),
    .target  (target),
    .vfine   (vfine),
    .vmod    (vmod),
    .code    (code),
    .done    (done),
    .div4    (div4),
    .carrier (carrier)
  );

  // PLUSARGS
  // Values are read as text and parsed here, so that a malformed one stops
  // the run instead of reading as zero.
  function automatic real real_plusarg(input string name, input real fallback);
    string text;
    string rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "tb_model_run: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int int_plusarg(input string name, input int low, input int high);
    string text;
    string rest;
    int    value;
    if (!$value$plusargs({name, "=%s"}, text))
      return -1;
    if ($sscanf(text, "%d%s", value, rest) != 1 || value < low || value > high)
      $fatal(1, "tb_model_run: +%s=%s is not an integer from %0d to %0d", name, text, low, high);
    return value;
  endfunction

  always @(posedge done)
    done_at = $realtime;

  // REFERENCE
  initial begin
    wait (ready);
    #(ref_phase * 1000.0);
    forever begin
      ref_in = 1'b1;
      #(REF_PERIOD / 2.0) ref_in = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // RUN
  // en goes from unknown to low at time zero through a nonblocking assignment,
  // so the logic's asynchronous reset sees the edge. div4 is held low while en
  // is low, and without that edge the logic would stay unknown.
  initial en <= 1'b0;

  initial begin
    int held;
    int goal;

    vfine = real_plusarg("vfine", 0.9);
    vmod = real_plusarg("vmod", 0.0);
    ref_phase = real_plusarg("ref_phase_ns", 0.0);
    if (ref_phase < 0.0 || ref_phase >= REF_PERIOD / 1000.0)
      $fatal(1, "tb_model_run: +ref_phase_ns must be from 0 to below 400");
    held = int_plusarg("hold_code", 0, 31);
    goal = int_plusarg("target", 0, 255);

    if (held >= 0) begin
      wait (dut.loaded);
      $display("carrier_ghz = %.6f", dut.tank_frequency(held[4:0]) / 1.0e9);
      $finish;
    end

    if (goal < 0)
      $fatal(1, "tb_model_run: +target=N or +hold_code=N is required");
    target = goal[7:0];
    ready = 1'b1;

    #(EN_RISE) en = 1'b1;
    fork
      wait (done === 1'b1);
      #(DONE_LIMIT);
    join_any
    disable fork;

    if (done !== 1'b1) begin
      $display("error: done not seen within %.1f us of en", DONE_LIMIT / 1.0e6);
      $fatal(1, "tb_model_run: no done");
    end
    #1;  // carrier follows the final code in the same time step
    $display("code = %0d", code);
    $display("carrier_ghz = %.6f", carrier / 1.0e9);
    $display("done_us = %.4f", (done_at - EN_RISE) / 1.0e6);
    $finish;
  end

endmodule
