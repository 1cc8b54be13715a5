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
  localparam logic [7:0] END_STATE = 8'h87;
  localparam logic [7:0] END_MASK  = 8'hef;
  localparam logic [7:0] LFSR_RESET = 8'h10;  // keeps the slow set flop out of the compare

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
  // The LFSR reaches END_STATE after target-2 steps, and the registered
  // detector adds one more cycle, so reached is high at the closing rise
  // exactly when the window held target or more cycles. Targets 0 and 1 share the
  // start of target 2, which every window meets because rises are at least
  // two cycles apart.
  always_comb
    case (target)
        0: start = 8'h87;    1: start = 8'h87;    2: start = 8'h87;    3: start = 8'ha7;
        4: start = 8'he7;    5: start = 8'h67;    6: start = 8'hce;    7: start = 8'h35;
        8: start = 8'h6a;    9: start = 8'hd4;   10: start = 8'h01;   11: start = 8'h02;
       12: start = 8'h04;   13: start = 8'h08;   14: start = 8'h10;   15: start = 8'h20;
       16: start = 8'h40;   17: start = 8'h80;   18: start = 8'ha9;   19: start = 8'hfb;
       20: start = 8'h5f;   21: start = 8'hbe;   22: start = 8'hd5;   23: start = 8'h03;
       24: start = 8'h06;   25: start = 8'h0c;   26: start = 8'h18;   27: start = 8'h30;
       28: start = 8'h60;   29: start = 8'hc0;   30: start = 8'h29;   31: start = 8'h52;
       32: start = 8'ha4;   33: start = 8'he1;   34: start = 8'h6b;   35: start = 8'hd6;
       36: start = 8'h05;   37: start = 8'h0a;   38: start = 8'h14;   39: start = 8'h28;
       40: start = 8'h50;   41: start = 8'ha0;   42: start = 8'he9;   43: start = 8'h7b;
       44: start = 8'hf6;   45: start = 8'h45;   46: start = 8'h8a;   47: start = 8'hbd;
       48: start = 8'hd3;   49: start = 8'h0f;   50: start = 8'h1e;   51: start = 8'h3c;
       52: start = 8'h78;   53: start = 8'hf0;   54: start = 8'h49;   55: start = 8'h92;
       56: start = 8'h8d;   57: start = 8'hb3;   58: start = 8'hcf;   59: start = 8'h37;
       60: start = 8'h6e;   61: start = 8'hdc;   62: start = 8'h11;   63: start = 8'h22;
       64: start = 8'h44;   65: start = 8'h88;   66: start = 8'hb9;   67: start = 8'hdb;
       68: start = 8'h1f;   69: start = 8'h3e;   70: start = 8'h7c;   71: start = 8'hf8;
       72: start = 8'h59;   73: start = 8'hb2;   74: start = 8'hcd;   75: start = 8'h33;
       76: start = 8'h66;   77: start = 8'hcc;   78: start = 8'h31;   79: start = 8'h62;
       80: start = 8'hc4;   81: start = 8'h21;   82: start = 8'h42;   83: start = 8'h84;
       84: start = 8'ha1;   85: start = 8'heb;   86: start = 8'h7f;   87: start = 8'hfe;
       88: start = 8'h55;   89: start = 8'haa;   90: start = 8'hfd;   91: start = 8'h53;
       92: start = 8'ha6;   93: start = 8'he5;   94: start = 8'h63;   95: start = 8'hc6;
       96: start = 8'h25;   97: start = 8'h4a;   98: start = 8'h94;   99: start = 8'h81;
      100: start = 8'hab;  101: start = 8'hff;  102: start = 8'h57;  103: start = 8'hae;
      104: start = 8'hf5;  105: start = 8'h43;  106: start = 8'h86;  107: start = 8'ha5;
      108: start = 8'he3;  109: start = 8'h6f;  110: start = 8'hde;  111: start = 8'h15;
      112: start = 8'h2a;  113: start = 8'h54;  114: start = 8'ha8;  115: start = 8'hf9;
      116: start = 8'h5b;  117: start = 8'hb6;  118: start = 8'hc5;  119: start = 8'h23;
      120: start = 8'h46;  121: start = 8'h8c;  122: start = 8'hb1;  123: start = 8'hcb;
      124: start = 8'h3f;  125: start = 8'h7e;  126: start = 8'hfc;  127: start = 8'h51;
      128: start = 8'ha2;  129: start = 8'hed;  130: start = 8'h73;  131: start = 8'he6;
      132: start = 8'h65;  133: start = 8'hca;  134: start = 8'h3d;  135: start = 8'h7a;
      136: start = 8'hf4;  137: start = 8'h41;  138: start = 8'h82;  139: start = 8'had;
      140: start = 8'hf3;  141: start = 8'h4f;  142: start = 8'h9e;  143: start = 8'h95;
      144: start = 8'h83;  145: start = 8'haf;  146: start = 8'hf7;  147: start = 8'h47;
      148: start = 8'h8e;  149: start = 8'hb5;  150: start = 8'hc3;  151: start = 8'h2f;
      152: start = 8'h5e;  153: start = 8'hbc;  154: start = 8'hd1;  155: start = 8'h0b;
      156: start = 8'h16;  157: start = 8'h2c;  158: start = 8'h58;  159: start = 8'hb0;
      160: start = 8'hc9;  161: start = 8'h3b;  162: start = 8'h76;  163: start = 8'hec;
      164: start = 8'h71;  165: start = 8'he2;  166: start = 8'h6d;  167: start = 8'hda;
      168: start = 8'h1d;  169: start = 8'h3a;  170: start = 8'h74;  171: start = 8'he8;
      172: start = 8'h79;  173: start = 8'hf2;  174: start = 8'h4d;  175: start = 8'h9a;
      176: start = 8'h9d;  177: start = 8'h93;  178: start = 8'h8f;  179: start = 8'hb7;
      180: start = 8'hc7;  181: start = 8'h27;  182: start = 8'h4e;  183: start = 8'h9c;
      184: start = 8'h91;  185: start = 8'h8b;  186: start = 8'hbf;  187: start = 8'hd7;
      188: start = 8'h07;  189: start = 8'h0e;  190: start = 8'h1c;  191: start = 8'h38;
      192: start = 8'h70;  193: start = 8'he0;  194: start = 8'h69;  195: start = 8'hd2;
      196: start = 8'h0d;  197: start = 8'h1a;  198: start = 8'h34;  199: start = 8'h68;
      200: start = 8'hd0;  201: start = 8'h09;  202: start = 8'h12;  203: start = 8'h24;
      204: start = 8'h48;  205: start = 8'h90;  206: start = 8'h89;  207: start = 8'hbb;
      208: start = 8'hdf;  209: start = 8'h17;  210: start = 8'h2e;  211: start = 8'h5c;
      212: start = 8'hb8;  213: start = 8'hd9;  214: start = 8'h1b;  215: start = 8'h36;
      216: start = 8'h6c;  217: start = 8'hd8;  218: start = 8'h19;  219: start = 8'h32;
      220: start = 8'h64;  221: start = 8'hc8;  222: start = 8'h39;  223: start = 8'h72;
      224: start = 8'he4;  225: start = 8'h61;  226: start = 8'hc2;  227: start = 8'h2d;
      228: start = 8'h5a;  229: start = 8'hb4;  230: start = 8'hc1;  231: start = 8'h2b;
      232: start = 8'h56;  233: start = 8'hac;  234: start = 8'hf1;  235: start = 8'h4b;
      236: start = 8'h96;  237: start = 8'h85;  238: start = 8'ha3;  239: start = 8'hef;
      240: start = 8'h77;  241: start = 8'hee;  242: start = 8'h75;  243: start = 8'hea;
      244: start = 8'h7d;  245: start = 8'hfa;  246: start = 8'h5d;  247: start = 8'hba;
      248: start = 8'hdd;  249: start = 8'h13;  250: start = 8'h26;  251: start = 8'h4c;
      252: start = 8'h98;  253: start = 8'h99;  254: start = 8'h9b;  255: start = 8'h9f;
    endcase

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
  // Galois LFSR shifting right with toggle mask 8'hd4, 255 states.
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
