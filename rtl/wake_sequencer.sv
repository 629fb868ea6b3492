`timescale 1ns/1ps

// The wake-up sequencer raises READY once the bias has had 100 full clock
// periods to settle after the last reset cause is released, and holds the
// servo OTA in its fast gear for the first part of that time. PD high, bias_ok
// low and the VDD12 power-on reset each clear every flop asynchronously, and the
// release is brought into the clock domain by a two-flop synchroniser. A 7-bit
// counter then runs. Counted from the last release, `fast` falls on the 26th
// rising CLK edge (the one that takes the count to 24) and READY rises on the 101st.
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

  // fast is cleared by the same edge that moves the count from 23 to 24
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

  // gear flop, set in reset
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      fast_q <= 1'b1;
    else if (sync[1] && count == FAST_LAST_COUNT)
      fast_q <= 1'b0;

  assign ready = ready_q;
  assign fast  = fast_q;

endmodule
