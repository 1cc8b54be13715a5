// Self-checking testbench of the wl_cal calibration logic.
module tb_wl_cal;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real REF_PERIOD = 400000.0;  // 2.5 MHz
  localparam real FIXED_PERIOD = 2000.0;  // 500 MHz div4
  localparam int VCO_COUNT_AT_ZERO = 244; // div4 cycles per reference period at code 0
  // The tuning step is far steeper than the tank's so that the one-cycle
  // quantisation of a window cannot flip a decision of the model.
  localparam int VCO_COUNT_STEP = 4;
  localparam int DONE_TIMEOUT = 4000;     // div4 cycles
  localparam int MIN_WINDOW = 5;          // shortest window wl_cal counts exactly

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       ref_in;
  logic [7:0] target = 8'd0;
  logic [4:0] code;
  logic       done;

  bit  vco_mode = 1'b0;
  bit  locked_mode = 1'b0;
  int  ref_cycles = 180;
  int  locked_count = 0;
  logic ref_free = 1'b0;
  logic ref_locked = 1'b0;

  bit  x_check = 1'b0;
  int  x_errors = 0;
  int  gclk_rises = 0;
  bit  reached_kept;
  int  lfsr_errors = 0;
  int  ref_rises = 0;
  int  passed = 0;
  int  failed = 0;

  wl_cal dut (
    .clk    (clk),
    .en     (en),
    .\ref   (ref_in),
    .target (target),
    .code   (code),
    .done   (done)
  );

  // CLOCK
  // In VCO mode the div4 period follows the code, as the tank would.
  always begin : clock_source
    real period;
    period = vco_mode ? REF_PERIOD / (VCO_COUNT_AT_ZERO - VCO_COUNT_STEP * code)
                      : FIXED_PERIOD;
    #(period / 2.0) clk = 1'b1;
    #(period / 2.0) clk = 1'b0;
  end

  // REFERENCE
  always #(REF_PERIOD / 2.0) ref_free = !ref_free;

  // The locked reference has a period of exactly ref_cycles div4 cycles, with
  // its edges 100 ps after a rising clock edge.
  always @(posedge clk) begin
    locked_count <= (locked_count + 1 >= ref_cycles) ? 0 : locked_count + 1;
    ref_locked <= #100 (locked_count < ref_cycles / 2);
  end

  assign ref_in = locked_mode ? ref_locked : ref_free;

  // MONITORS
  // Icarus returns 1 for $isunknown of a concatenation, so each signal is tested alone.
  always @(negedge clk)
    if (x_check && ($isunknown(code) || $isunknown(done)))
      x_errors++;

  always @(posedge dut.gclk)
    gclk_rises++;

  always @(posedge dut.gclk)
    if (dut.rst_n === 1'b1) begin
      reached_kept = dut.reached && !dut.rise_pipe[3];
      #1;
      if (dut.lfsr === 8'h00 || (reached_kept && dut.reached !== 1'b1))
        lfsr_errors++;
    end

  always @(posedge ref_in)
    if (en && !done)
      ref_rises++;

  // HELPERS
  function automatic int model_code(input int t);
    int best;
    best = 0;
    for (int c = 0; c < 32; c++)
      if (VCO_COUNT_AT_ZERO - VCO_COUNT_STEP * c >= t)
        best = c;
    return best;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s: %s", name, detail);
    end
  endtask

  task automatic hold_reset(input logic [7:0] t);
    en = 1'b0;
    target = t;
    repeat (5) @(posedge clk);
  endtask

  task automatic release_reset;
    #300 en = 1'b1;
    ref_rises = 0;
  endtask

  task automatic wait_done(output bit seen);
    int cycles;
    cycles = 0;
    while (!done && cycles < DONE_TIMEOUT) begin
      @(posedge clk);
      cycles++;
    end
    seen = done;
  endtask

  task automatic run(input logic [7:0] t, output bit seen);
    hold_reset(t);
    release_reset();
    wait_done(seen);
  endtask

  // Drops en just after a clock edge and checks the reset without any further edge.
  task automatic drop_en(output bit ok);
    @(posedge clk);
    #10 en = 1'b0;
    #10 ok = (code === 5'b10000) && (done === 1'b0);
  endtask

  // CASES
  initial begin
    bit    seen;
    bit    ok;
    int    errors;
    int    expected;
    int    gclk_mark;
    string detail;

    en = 1'b0;
    repeat (5) @(posedge clk);
    x_check = 1'b1;

    // WINDOW LENGTH AROUND THE TARGET
    locked_mode = 1'b1;
    errors = 0;
    detail = "";
    // wl_cal needs windows of at least MIN_WINDOW cycles: the LFSR restart,
    // the two stages of its end detector and the sticky flag take five
    // edges. A 2.5 MHz reference holds at least 160 div4 cycles at 400 MHz.
    for (int t = MIN_WINDOW; t < 256; t++)
      for (int n = (t > MIN_WINDOW) ? t - 1 : MIN_WINDOW; n <= t + 1; n++) begin
        ref_cycles = n;
        run(t[7:0], seen);
        expected = (n >= t) ? 31 : 0;
        if (!seen || code !== expected[4:0]) begin
          if (errors < 4)
            detail = {detail, $sformatf(" target %0d window %0d code %0d done %0b;",
                                        t, n, code, done)};
          errors++;
        end
      end
    report($sformatf("windows of target-1, target and target+1 cycles, targets %0d to 255", MIN_WINDOW),
           errors == 0, $sformatf("%0d runs wrong:%s", errors, detail));

    // REF HIGH AT ARMING
    // A window opened at arming would be short, clear the MSB and end the
    // search one reference edge early.
    ref_cycles = 180;
    hold_reset(8'd180);
    @(posedge ref_locked);
    repeat (10) @(posedge clk);
    release_reset();
    wait_done(seen);
    report("ref high at arming opens no window",
           seen && code === 5'd31 && ref_rises == 6,
           $sformatf("code %0d done %0b, %0d ref rises before done", code, done, ref_rises));

    // EN PHASE SWEEP
    locked_mode = 1'b0;
    vco_mode = 1'b1;
    expected = model_code(171);
    errors = 0;
    detail = "";
    for (int step = 0; step < 16; step++) begin
      hold_reset(8'd171);
      @(posedge ref_free);
      #(step * REF_PERIOD / 16.0);
      release_reset();
      wait_done(seen);
      if (!seen || code !== expected[4:0]) begin
        detail = {detail, $sformatf(" step %0d code %0d done %0b;", step, code, done)};
        errors++;
      end
    end
    report($sformatf("en phase swept over one ref period in 16 steps, code %0d", expected),
           errors == 0, detail);

    // CODES ACROSS THE BANK
    errors = 0;
    detail = "";
    for (int c = 1; c < 32; c += 5) begin
      int t;
      t = VCO_COUNT_AT_ZERO - VCO_COUNT_STEP * c - 1;
      run(t[7:0], seen);
      if (!seen || code !== model_code(t)) begin
        detail = {detail, $sformatf(" target %0d code %0d expected %0d;", t, code, model_code(t))};
        errors++;
      end
    end
    report("VCO model, targets across the bank", errors == 0, detail);

    // EN LOW DURING THE SEARCH
    expected = model_code(171);
    hold_reset(8'd171);
    release_reset();
    #(2.5 * REF_PERIOD);
    ok = (done === 1'b0);
    drop_en(seen);
    ok = ok && seen;
    repeat (20) @(posedge clk);
    release_reset();
    wait_done(seen);
    report("en low in the middle of the search, then restart",
           ok && seen && code === expected[4:0],
           $sformatf("reset seen %0b, final code %0d done %0b", ok, code, done));

    // CLOCK GATE AND EN LOW AFTER DONE
    run(8'd171, seen);
    gclk_mark = gclk_rises;
    #(2.0 * REF_PERIOD);
    report("internal clock stops after done",
           seen && gclk_rises == gclk_mark && done === 1'b1 && code === expected[4:0],
           $sformatf("%0d gclk rises after done", gclk_rises - gclk_mark));

    drop_en(ok);
    repeat (20) @(posedge clk);
    release_reset();
    wait_done(seen);
    report("en low after done, then restart",
           ok && seen && code === expected[4:0],
           $sformatf("reset seen %0b, final code %0d done %0b", ok, code, done));

    // TARGETS OUTSIDE THE RANGE
    run(8'd0, seen);
    report("target 0 ends on code 31 with done", seen && code === 5'd31,
           $sformatf("code %0d done %0b", code, done));

    run(8'd250, seen);
    report("target above reach ends on code 0 with done", seen && code === 5'd0,
           $sformatf("code %0d done %0b", code, done));

    report("no x or z on code and done after reset", x_errors == 0,
           $sformatf("%0d samples unknown", x_errors));

    report("LFSR never all-zero, reached held until its clear", lfsr_errors == 0,
           $sformatf("%0d bad steps", lfsr_errors));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "wl_cal testbench failed");
    $finish;
  end

endmodule
