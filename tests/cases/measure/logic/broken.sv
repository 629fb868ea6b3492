`timescale 1ns/1ps

// Test input: a syntax error
module broken;
  initial $display("checks = 1")
endmodule
