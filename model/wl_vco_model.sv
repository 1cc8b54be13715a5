// Real-number model of the wrasse-lock macro with wl_cal in the loop.
module wl_vco_model #(
  // The tt defaults are derived from the extracted core's transistor-level
  // figures at 0.9 V fine voltage. c_fixed + c_fine and the binary bank put
  // code 0 at 1.9686 GHz and code 31 at 1.6029 GHz, and the two slopes give
  // 5.0 MHz/V (modulation) and 40 MHz/V (fine) at 1.81 GHz. Binary weights
  // make the largest step 15.9 MHz (code 0 to 1), where the core has 16.0 MHz
  // at tt and 18.1 MHz at ss_cold. The figures set only the sum
  // c_fixed + c_fine, and 110 fF keeps the fine pair positive from 0 to 1.8 V.
  parameter real L_TANK     = 3.0e-9,       // H, differential
  parameter real C_FIXED    = 2.06873e-12,  // F, differential, with the modulation pair at vmod = 0
  parameter real C_BIT0     = 35.7277e-15,
  parameter real C_BIT1     = 71.4554e-15,
  parameter real C_BIT2     = 142.911e-15,
  parameter real C_BIT3     = 285.822e-15,
  parameter real C_BIT4     = 571.643e-15,
  parameter real C_FINE     = 110.0e-15,    // F at vfine = 0.9 V
  parameter real FINE_SLOPE = -113.913e-15, // F/V
  parameter real MOD_SLOPE  = -14.2391e-15, // F/V, against vmodp - vmodn
  parameter real EN_HOLD    = 25.0e-9       // s, wl_endelay's hold at tt (startup bench, reset_hold_ns)
) (
  input  logic       en,
  input  logic       \ref ,
  input  logic [7:0] target,   // carrier in units of 10 MHz
  input  real        vfine,
  input  real        vmod,     // vmodp - vmodn
  output logic [4:0] code,
  output logic       done,
  output logic       div4,
  output real        carrier   // Hz
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979;
  localparam real FINE_CENTRE = 0.9;  // V

  real l_tank     = L_TANK;
  real c_fixed    = C_FIXED;
  real c_bit [0:4];
  real c_fine     = C_FINE;
  real fine_slope = FINE_SLOPE;
  real mod_slope  = MOD_SLOPE;
  real en_hold    = EN_HOLD;
  bit  loaded     = 1'b0;
  logic en_logic;

  // TANK
  function automatic real tank_frequency(input logic [4:0] bank);
    real capacitance;
    capacitance = c_fixed + c_fine + fine_slope * (vfine - FINE_CENTRE) + mod_slope * vmod;
    for (int k = 0; k < 5; k++)
      if (bank[k] === 1'b1)
        capacitance += c_bit[k];
    return 1.0 / (2.0 * PI * $sqrt(l_tank * capacitance));
  endfunction

  always @(code, vfine, vmod, loaded)
    carrier = tank_frequency(code);

  // PARAMETER FILE
  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    int    count;
    string line;
    string name;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "wl_vco_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0)
        continue;
      if (count != 2)
        $fatal(1, "wl_vco_model: %s:%0d: expected \"name value\", got %s", path, line_number, line);

      if      (name == "l_tank")     l_tank = value;
      else if (name == "c_fixed")    c_fixed = value;
      else if (name == "c_bit0")     c_bit[0] = value;
      else if (name == "c_bit1")     c_bit[1] = value;
      else if (name == "c_bit2")     c_bit[2] = value;
      else if (name == "c_bit3")     c_bit[3] = value;
      else if (name == "c_bit4")     c_bit[4] = value;
      else if (name == "c_fine")     c_fine = value;
      else if (name == "fine_slope") fine_slope = value;
      else if (name == "mod_slope")  mod_slope = value;
      else if (name == "en_hold")    en_hold = value;
      else
        $fatal(1, "wl_vco_model: %s:%0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(file);

    if (!(l_tank > 0.0) || !(c_fixed > 0.0) || en_hold < 0.0)
      $fatal(1, "wl_vco_model: %s: l_tank and c_fixed must be positive, en_hold not negative", path);
  endtask

  initial begin
    string path;
    c_bit[0] = C_BIT0;
    c_bit[1] = C_BIT1;
    c_bit[2] = C_BIT2;
    c_bit[3] = C_BIT3;
    c_bit[4] = C_BIT4;
    if ($value$plusargs("model_params=%s", path))
      read_parameters(path);
    loaded = 1'b1;
  end

  // DIVIDER
  // div4 toggles every two carrier periods at the present code, so a new code
  // takes effect at the next half cycle of div4.
  always begin : divider
    div4 = 1'b0;
    wait (loaded && en === 1'b1);
    while (en === 1'b1) begin
      #(2.0e12 / carrier);
      div4 = !div4;
    end
  end

  // The divider is cut short when en falls, so div4 is low for all of en low.
  always @(negedge en)
    disable divider;

  // RESET HOLD
  // As wl_endelay does, the logic's en rises en_hold after en, while div4
  // already runs, and falls with en at once.
  always @(posedge en) begin : hold
    #(en_hold * 1.0e12) en_logic = 1'b1;
  end

  always @(en)
    if (en !== 1'b1) begin
      disable hold;
      en_logic = en;
    end

  // CALIBRATION LOGIC
  wl_cal cal (
    .clk    (div4),
    .en     (en_logic),
    .\ref   (\ref ),
    .target (target),
    .code   (code),
    .done   (done)
  );

endmodule
