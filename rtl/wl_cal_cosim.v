// Flat-vector wrapper of wl_cal for ngspice d_cosim under Verilator.
module wl_cal_cosim (
  input  [10:0] din,   // {target[7:0], en, ref, div4}
  output [5:0]  dout   // {done, code[4:0]}
);

  wl_cal cal (
    .clk    (din[0]),
    .\ref   (din[1]),
    .en     (din[2]),
    .target (din[10:3]),
    .code   (dout[4:0]),
    .done   (dout[5])
  );

endmodule
