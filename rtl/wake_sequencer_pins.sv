`timescale 1ns/1ps

// Pin bundle for ngspice's d_cosim with Verilator, which takes one input and one output vector
module wake_sequencer_pins (
    input  [3:0] in_bits,
    output [1:0] out_bits
);

  wake_sequencer sequencer (
      .clk    (in_bits[3]),
      .pd     (in_bits[2]),
      .bias_ok(in_bits[1]),
      .por_n  (in_bits[0]),
      .ready  (out_bits[1]),
      .fast   (out_bits[0])
  );

endmodule
