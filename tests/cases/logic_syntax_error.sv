// Testbench that does not compile: the declaration lacks its semicolon.
module tb_logic;
  int failures = 0
  initial $display("failures = %0d", failures);
endmodule
