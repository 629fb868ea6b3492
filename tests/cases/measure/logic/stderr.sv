`timescale 1ns/1ps

// Test input: a bench that writes to stderr
module stderr;
  initial begin
    $display("checks = 0");
    $fdisplay(32'h8000_0002, "warning: something the bench did not plan");
    $finish(0);
  end
endmodule
