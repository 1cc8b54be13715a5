// Latch open while the clock is low, ANDed with the clock, as wl_cal writes its clock gates.
module sky130_fd_sc_hd__dlclkp_1 (
  input  CLK,
  input  GATE,
  output GCLK
);

  reg open;

  always @*
    if (!CLK) open = GATE;

  assign GCLK = CLK & open;

endmodule
