`timescale 1ns/1ps

// Test input: a force of a part-select, which Icarus evaluates only once and reports as sorry
module sorry;
  logic [3:0] value = 4'd5;
  logic [1:0] target;
  initial begin
    force target = value[1:0];
    $display("checks = 0");
    $finish(0);
  end
endmodule
