`timescale 1ns/1ps

// Test input: a bench that stops on $fatal
module fatal;
  initial begin
    $display("pass: first: a check");
    $fatal(1, "stopped");
  end
endmodule
