`timescale 1ns/1ps

// Test input: the sequencer with its READY flop left out of the reset, which the reset test
// must report from an unknown start
module wake_sequencer (
    input  clk,
    input  pd,
    input  bias_ok,
    input  por_n,
    output ready,
    output fast
);

  // The two synchroniser edges count towards the 101, so the counter only
  // has to reach 98 before the edge that sets READY.
  localparam logic [6:0] LAST_COUNT = 7'd98;
  localparam logic [6:0] FAST_LAST_COUNT = 7'd23;

  logic       reset_n;
  logic [1:0] sync;
  logic [6:0] count;
  logic       ready_q;
  logic       fast_q;

  assign reset_n = por_n & bias_ok & ~pd;

  // reset release synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // cycle counter
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      count <= '0;
    else if (sync[1] && !ready_q && count != LAST_COUNT)
      count <= count + 7'd1;

  // READY flop, left out of the reset
  always_ff @(posedge clk)
    if (sync[1] && count == LAST_COUNT)
      ready_q <= 1'b1;

  // gear flop
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      fast_q <= 1'b1;
    else if (sync[1] && count == FAST_LAST_COUNT)
      fast_q <= 1'b0;

  assign ready = ready_q;
  assign fast  = fast_q;

endmodule
