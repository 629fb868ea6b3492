`timescale 1ns/1ps

// Test input: the sequencer with its gear flop left out of the reset, which the reset test
// must report from an unknown start
module wake_sequencer (
    input  clk,
    input  pd,
    input  bias_ok,
    input  por_n,
    output ready,
    output fast
);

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

  // cycle counter and READY flop
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count   <= '0;
      ready_q <= 1'b0;
    end else if (sync[1] && !ready_q) begin
      if (count == LAST_COUNT)
        ready_q <= 1'b1;
      else
        count <= count + 7'd1;
    end

  // gear flop, left out of the reset
  always_ff @(posedge clk)
    if (sync[1] && count == FAST_LAST_COUNT)
      fast_q <= 1'b0;

  assign ready = ready_q;
  assign fast  = fast_q;

endmodule
