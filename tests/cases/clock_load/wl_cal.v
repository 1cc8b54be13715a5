// Test input of scripts/clock_load.py: a routed-netlist fragment written for the test.
module wl_cal (clk, en, done);
  input clk;
  input en;
  output done;
  wire gclk;
  wire clknet_0_gclk;
  wire _031_;
  sky130_fd_sc_hd__dlclkp_1 \gclk\sky130_fd_sc_hd__dlclkp_1  (.CLK(clk),
    .GATE(_031_),
    .GCLK(gclk));
  sky130_fd_sc_hd__clkbuf_16 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
  sky130_fd_sc_hd__inv_2 _500_ (.A(done),
    .Y(_031_));
  sky130_fd_sc_hd__dfrtp_1 \done$_DFF_PN0_  (.CLK(clknet_0_gclk),
    .D(en),
    .RESET_B(en),
    .Q(done));
endmodule
