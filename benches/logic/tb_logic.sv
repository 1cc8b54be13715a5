// Self-checking testbench of the calibration logic in the loop of the macro model.
module tb_logic;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real REF_PERIOD  = 400000.0;   // 2.5 MHz
  localparam real DONE_LIMIT  = 2500000.0;  // from en
  localparam real WAIT_LIMIT  = 4000000.0;  // a run without done is judged here
  localparam real GATED_WAIT  = 20000000.0;
  localparam real EN_LOW      = 100000.0;
  localparam real EN_DELAY    = 100000.0;   // after a ref rise, the normal case
  localparam real COUNT       = 10.0e6;     // Hz, one div4 cycle in a window
  localparam real PI          = 3.14159265358979;
  localparam int  PHASES      = 16;
  localparam int  PHASE_GOAL  = 180;
  localparam int  DROP_GOAL   = 175;
  localparam int  EDGES_AFTER = 16;

  logic       en;
  logic       ref_clock = 1'b0;
  logic       ref_in;
  bit         ref_stuck = 1'b0;
  logic       ref_level = 1'b0;
  logic [7:0] target = 8'd180;
  real        vfine = 0.9;
  real        vmod = 0.0;
  logic [4:0] code;
  logic       done;
  logic       div4;
  real        carrier;

  int         failures = 0;
  int         cases = 0;
  int         max_ref_cycles;
  int         ref_cycles = 0;
  int         gclk_edges = 0;
  realtime    done_at = 0.0;
  realtime    run_start;
  string      result;                       // outcome of the last run, for the log
  bit         watch_stuck = 1'b0;
  int         stuck_errors = 0;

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

  // REFERENCE
  always #(REF_PERIOD / 2.0) ref_clock = !ref_clock;

  // EXACT COUNTS
  // A second wl_cal on an ideal clock, with a reference of exactly
  // count_period clock cycles that changes on the clock's falling edge. Every
  // window then holds count_period cycles, so each trial bit is kept when
  // count_period >= target and cleared otherwise: code 31 or code 0.
  localparam real COUNT_HALF = 1000.0;      // ps, a 500 MHz clock
  logic       count_clk = 1'b0;
  logic       count_en = 1'b0;
  logic       count_ref = 1'b0;
  logic [7:0] count_target = 8'd180;
  logic [4:0] count_code;
  logic       count_done;
  int         count_period = 180;
  int         count_phase = 0;
  int         count_gclk_edges = 0;

  wl_cal counter (
    .clk    (count_clk),
    .en     (count_en),
    .\ref   (count_ref),
    .target (count_target),
    .code   (count_code),
    .done   (count_done)
  );

  always #(COUNT_HALF) count_clk = !count_clk;

  always @(negedge count_clk)
    if (count_phase + 1 >= count_period) begin
      count_phase <= 0;
      count_ref   <= 1'b1;
    end else begin
      count_phase <= count_phase + 1;
      if (count_phase + 1 == count_period / 2)
        count_ref <= 1'b0;
    end

  always @(posedge counter.gclk)
    count_gclk_edges++;

  assign ref_in = ref_stuck ? ref_level : ref_clock;

  // MONITORS
  // The time-out is counted in reference cycles, so it does not depend on
  // how fast the machine is.
  always @(posedge ref_clock) begin
    ref_cycles++;
    if (ref_cycles > max_ref_cycles) begin
      $display("error: tb_logic ran past %0d reference cycles", max_ref_cycles);
      $fatal(1, "tb_logic: time-out");
    end
  end

  always @(posedge dut.cal.gclk)
    gclk_edges++;

  always @(posedge done)
    done_at = $realtime;

  always @(posedge div4)
    if (watch_stuck && ($isunknown(code) || done !== 1'b0))
      stuck_errors++;

  // EXPECTED CODES
  // Codes reachable by a binary search in which any decision whose trial
  // carrier is within one count of the target may go either way.
  function automatic logic [31:0] reachable(input int goal);
    logic [31:0] codes;
    logic [31:0] next;
    int          trial;
    real         frequency;
    codes = 32'd1;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      next = 32'd0;
      for (int c = 0; c < 32; c++)
        if (codes[c]) begin
          trial = c | (1 << bit_index);
          frequency = dut.tank_frequency(trial[4:0]);
          if (frequency >= goal * COUNT - COUNT)
            next[trial] = 1'b1;
          if (frequency <= goal * COUNT + COUNT)
            next[c] = 1'b1;
        end
      codes = next;
    end
    return codes;
  endfunction

  function automatic int best_code(input int goal);
    int c;
    c = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      if (dut.tank_frequency(5'(c | (1 << bit_index))) >= goal * COUNT)
        c = c | (1 << bit_index);
    return c;
  endfunction

  function automatic string code_list(input logic [31:0] codes);
    string text;
    text = "";
    for (int c = 0; c < 32; c++)
      if (codes[c])
        text = {text, (text == "") ? "" : " ", $sformatf("%0d", c)};
    return text;
  endfunction

  // STEPS
  // One run of the exact-count instance: code 31 when period >= goal, else 0.
  task automatic count_run(input int goal, input int period, inout string what);
    int      expected;
    realtime start;
    count_en = 1'b0;
    count_target = goal[7:0];
    count_period = period;
    #(EN_LOW);
    @(negedge count_clk);
    count_en = 1'b1;
    start = $realtime;
    while (count_done !== 1'b1 && $realtime - start < WAIT_LIMIT)
      @(posedge count_clk);
    expected = (period >= goal) ? 31 : 0;
    result = $sformatf("code %0d, done %.4f us after en", count_code, ($realtime - start) / 1.0e6);
    if (count_done !== 1'b1)
      what = {what, $sformatf(" no done within %.1f us, code %b;", WAIT_LIMIT / 1.0e6, count_code)};
    else if (count_code !== 5'(expected))
      what = {what, $sformatf(" code %b, expected %0d;", count_code, expected)};
  endtask

  task automatic start_case(input int goal);
    en = 1'b0;
    ref_stuck = 1'b0;
    target = goal[7:0];
    #(EN_LOW);
  endtask

  // Raises en at the given time after a rising edge of the reference.
  task automatic raise_en(input real delay, output realtime start);
    @(posedge ref_clock);
    #(delay);
    en = 1'b1;
    start = $realtime;
  endtask

  task automatic wait_done(input realtime start);
    while (done !== 1'b1 && $realtime - start < WAIT_LIMIT)
      #1000;
  endtask

  // Judges a run that started at start. exact >= 0 asks for that code only.
  task automatic check_run(input int goal, input realtime start, input int exact, inout string what);
    logic [31:0] allowed;
    realtime     elapsed;
    allowed = (exact >= 0) ? (32'd1 << exact) : reachable(goal);
    wait_done(start);
    result = $sformatf("code %0d, %.4f GHz", code, carrier / 1.0e9);
    if (done !== 1'b1) begin
      what = {what, $sformatf(" no done within %.1f us, code %b;", WAIT_LIMIT / 1.0e6, code)};
      return;
    end
    elapsed = done_at - start;
    result = {result, $sformatf(", done %.4f us after en", elapsed / 1.0e6)};
    if ($isunknown(code) || !allowed[code])
      what = {what, $sformatf(" code %0d at %.4f GHz, best %0d, accepted %s;",
                              code, carrier / 1.0e9, best_code(goal), code_list(allowed))};
    if (elapsed > DONE_LIMIT)
      what = {what, $sformatf(" done %.4f us after en;", elapsed / 1.0e6)};
  endtask

  task automatic judge(input string name, input string what);
    cases++;
    if (what == "") begin
      $display("ok: %s: %s", name, result);
    end else begin
      failures++;
      $display("miss: %s:%s", name, what);
    end
  endtask

  // CASES
  initial en <= 1'b0;

  initial begin
    string      what;
    string      level_name;
    int         goal;
    int         above;
    int         below;
    int         mark;
    logic [4:0] final_code;
    realtime    start;

    if (!$value$plusargs("max_ref_cycles=%d", max_ref_cycles))
      $fatal(1, "tb_logic: +max_ref_cycles=N is required");
    wait (dut.loaded);

    // EVERY TARGET
    for (goal = 170; goal <= 190; goal++) begin
      what = "";
      start_case(goal);
      raise_en(EN_DELAY, run_start);
      check_run(goal, run_start, -1, what);
      judge($sformatf("target %0d", goal), what);
    end

    // ONE COUNT FROM THE THRESHOLD
    // The fixed capacitance is moved so that code 12 sits half a count below
    // 1.80 GHz. Its window then holds 179 or 180 cycles by the phase of ref
    // against div4, and either decision must end on an accepted code.
    begin : threshold
      real saved;
      real wanted;
      real present;
      saved = dut.c_fixed;
      wanted = 1.0 / (4.0 * PI * PI * (180 * COUNT - COUNT / 2.0) * (180 * COUNT - COUNT / 2.0) * dut.l_tank);
      present = 1.0 / (4.0 * PI * PI * dut.tank_frequency(5'd12) * dut.tank_frequency(5'd12) * dut.l_tank);
      dut.c_fixed = saved + wanted - present;
      for (int phase = 0; phase < 4; phase++) begin
        what = "";
        start_case(180);
        raise_en(EN_DELAY + phase * REF_PERIOD / 4.0, run_start);
        check_run(180, run_start, -1, what);
        judge($sformatf("code 12 half a count below 1.80 GHz, en %0d/4 period later", phase), what);
      end
      dut.c_fixed = saved;
    end

    // REFERENCE PHASE
    for (int phase = 0; phase < PHASES; phase++) begin
      what = "";
      start_case(PHASE_GOAL);
      raise_en(phase * REF_PERIOD / PHASES, run_start);
      check_run(PHASE_GOAL, run_start, -1, what);
      judge($sformatf("target %0d, en %0d/%0d of a period after ref rises", PHASE_GOAL, phase, PHASES), what);
    end

    // EN DROPPED IN EACH WINDOW
    // en falls in the middle of the window of bit 4 - window, and the logic
    // must be back at its reset code before en rises again.
    for (int window = 0; window < 5; window++) begin
      what = "";
      start_case(DROP_GOAL);
      raise_en(EN_DELAY, start);
      while (!(dut.cal.counting === 1'b1 && dut.cal.trial === (5'b10000 >> window))
             && $realtime - start < WAIT_LIMIT)
        #1000;
      if ($realtime - start >= WAIT_LIMIT)
        what = {what, " window never opened;"};
      #(REF_PERIOD / 2.0);
      en = 1'b0;
      #(EN_LOW);
      if (code !== 5'b10000 || done !== 1'b0)
        what = {what, $sformatf(" code %b done %b while en low;", code, done)};
      raise_en(EN_DELAY, run_start);
      check_run(DROP_GOAL, run_start, -1, what);
      judge($sformatf("en dropped in window %0d, target %0d", window, DROP_GOAL), what);
    end

    // EN RAISED WITH REF HIGH
    what = "";
    start_case(PHASE_GOAL);
    raise_en(REF_PERIOD / 8.0, run_start);
    if (ref_in !== 1'b1)
      what = {what, " ref was low at en;"};
    check_run(PHASE_GOAL, run_start, -1, what);
    judge($sformatf("en raised with ref high, target %0d", PHASE_GOAL), what);

    // TARGETS OUT OF RANGE
    // the nearest targets beyond code 0 and code 31
    above = $rtoi($ceil(dut.tank_frequency(5'd0) / COUNT));
    below = $rtoi($floor(dut.tank_frequency(5'd31) / COUNT));
    if (above * COUNT == dut.tank_frequency(5'd0))
      above++;
    if (below * COUNT == dut.tank_frequency(5'd31))
      below--;

    what = "";
    start_case(above);
    raise_en(EN_DELAY, run_start);
    check_run(above, run_start, 0, what);
    judge($sformatf("target %0d above code 0", above), what);

    what = "";
    start_case(below);
    raise_en(EN_DELAY, run_start);
    check_run(below, run_start, 31, what);
    judge($sformatf("target %0d below code 31", below), what);

    // MISSING REFERENCE
    // The logic must wait without done and with known codes. The case ends
    // after WAIT_LIMIT, so a dead reference cannot hang the bench.
    for (int level = 0; level < 2; level++) begin
      if (level == 0)
        level_name = "low";
      else
        level_name = "high";
      what = "";
      start_case(PHASE_GOAL);
      ref_stuck = 1'b1;
      ref_level = level[0];
      stuck_errors = 0;
      watch_stuck = 1'b1;
      raise_en(EN_DELAY, run_start);
      #(WAIT_LIMIT);
      watch_stuck = 1'b0;
      if (stuck_errors != 0)
        what = {what, $sformatf(" %0d div4 edges with done set or an unknown code;", stuck_errors)};
      if (done !== 1'b0 || $isunknown(code))
        what = {what, $sformatf(" code %b done %b after %.1f us;", code, done, WAIT_LIMIT / 1.0e6)};
      result = $sformatf("no done after %.1f us, code %b", WAIT_LIMIT / 1.0e6, code);
      judge($sformatf("ref stuck %s, target %0d", level_name, PHASE_GOAL), what);
    end

    // WINDOWS OF EXACTLY TARGET - 1, TARGET AND TARGET + 1 CYCLES
    for (int goal_exact = 170; goal_exact <= 190; goal_exact += 10)
      for (int offset = -1; offset <= 1; offset++) begin
        what = "";
        count_run(goal_exact, goal_exact + offset, what);
        judge($sformatf("windows of exactly %0d cycles, target %0d", goal_exact + offset, goal_exact), what);
      end

    // EDGES AFTER DONE
    // The gate's enable is a two-cycle path, so in silicon the edge after done
    // may pass. The gate is forced open for EDGES_AFTER edges after done, and
    // code and done must not move; once released, no edge may pass.
    what = "";
    count_run(180, 181, what);
    if (count_done === 1'b1) begin
      final_code = count_code;
      mark = count_gclk_edges;
      repeat (EDGES_AFTER) @(posedge count_clk);
      if (count_gclk_edges != mark)
        what = {what, $sformatf(" %0d gated clock edges after done;", count_gclk_edges - mark)};
      @(negedge count_clk);
      force counter.gate_open = 1'b1;
      mark = count_gclk_edges;
      repeat (EDGES_AFTER) @(posedge count_clk);
      #(COUNT_HALF / 2.0);
      if (count_gclk_edges - mark != EDGES_AFTER)
        what = {what, $sformatf(" %0d of %0d forced edges passed;", count_gclk_edges - mark, EDGES_AFTER)};
      if (count_code !== final_code || count_done !== 1'b1)
        what = {what, $sformatf(" code %b done %b after forced edges, code %b before;", count_code, count_done, final_code)};
      @(negedge count_clk);
      release counter.gate_open;
      mark = count_gclk_edges;
      repeat (EDGES_AFTER) @(posedge count_clk);
      if (count_gclk_edges != mark)
        what = {what, $sformatf(" %0d clock edges after release;", count_gclk_edges - mark)};
      result = $sformatf("code %0d, done %b", count_code, count_done);
    end
    judge("edges after done passed by the gate, target 180", what);
    count_en = 1'b0;

    // CLOCK GATE AFTER DONE
    what = "";
    start_case(PHASE_GOAL);
    raise_en(EN_DELAY, run_start);
    check_run(PHASE_GOAL, run_start, -1, what);
    if (done === 1'b1) begin
      mark = gclk_edges;
      final_code = code;
      #(GATED_WAIT);
      if (code !== final_code)
        what = {what, $sformatf(" code moved from %0d to %0d after done;", final_code, code)};
      if (gclk_edges != mark)
        what = {what, $sformatf(" %0d gated clock edges in %.0f us after done;",
                                gclk_edges - mark, GATED_WAIT / 1.0e6)};
      if (done !== 1'b1)
        what = {what, " done fell;"};
    end
    judge($sformatf("clock gated after done, target %0d", PHASE_GOAL), what);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
