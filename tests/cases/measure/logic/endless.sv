`timescale 1ns/1ps

// Test input: a bench that never finishes
module endless;
  logic clk = 1'b0;
  always #1 clk = ~clk;
endmodule
