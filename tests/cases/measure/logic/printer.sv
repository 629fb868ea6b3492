`timescale 1ns/1ps

// Test input: a bench that prints two results and its counts
module printer;
  initial begin
    $display("pass: first: a check");
    $display("fail: second: another check (x)");
    $display("checks = 2");
    $display("failures = 1");
    $finish(0);
  end
endmodule
