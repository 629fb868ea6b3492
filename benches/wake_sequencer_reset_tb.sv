`timescale 1ns/1ps

// Reset test of the wake-up sequencer's READY and fast from unknown, all-ones and random flop states
module wake_sequencer_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam int SEEDS = 6;
  localparam int STARTS = SEEDS + 2;
  localparam int CAUSES = 3;
  localparam int CASES = STARTS * CAUSES;

  // timeline, ns
  localparam real CAUSE_ON = 100.0;
  localparam real CLOCK_ON = 500.0;
  localparam real CAUSE_OFF = 3300.0;
  localparam real END = 115_000.0;
  localparam real PROBE_X = 50_000.0;

  logic clk = 1'b0;
  bit armed = 1'b0;
  int checks = 0;
  int unknown_outputs = 0;
  int probe_ready_unknowns = 0;
  int probe_fast_unknowns = 0;
  int start_misses = 0;

  // Flop states come from murmur3's 32-bit finaliser of the seed, because the first draws
  // of $random follow a small seed almost linearly.
  function automatic logic [31:0] scramble(input logic [31:0] seed);
    logic [31:0] value = seed * 32'h9e3779b9;
    value = (value ^ (value >> 16)) * 32'h85ebca6b;
    value = (value ^ (value >> 13)) * 32'hc2b2ae35;
    return value ^ (value >> 16);
  endfunction

  initial begin
    #(CLOCK_ON);
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial #(CAUSE_ON + 1.0) armed = 1'b1;

  // Start 0 leaves the flops unknown, start 1 sets them all, and the others draw them from
  // seeds 1 to SEEDS. Case STARTS * CAUSES is the probe: its READY and fast flops are made
  // unknown after the reset, and their unknown samples are counted apart to show that the
  // check sees them.
  for (genvar index = 0; index <= CASES; index++) begin : cases
    localparam bit PROBE = (index == CASES);
    localparam int START = PROBE ? 1 : index / CAUSES;
    localparam int CAUSE = PROBE ? 0 : index % CAUSES;

    logic pd = 1'b0;
    logic bias_ok = 1'b1;
    logic por_n = 1'b1;
    wire ready;
    wire fast;
    bit ready_unknown = 1'b0;
    bit fast_unknown = 1'b0;
    logic start_ready;
    logic start_fast;
    string name;

    wake_sequencer dut (.clk(clk), .pd(pd), .bias_ok(bias_ok), .por_n(por_n), .ready(ready), .fast(fast));

    // flop states at time 0
    initial begin
      logic [31:0] state;
      string cause;

      if (START == 0) begin
        name = "unknown";
      end else if (START == 1) begin
        name = "all ones";
        dut.sync = '1;
        dut.count = '1;
        dut.ready_q = 1'b1;
        dut.fast_q = 1'b1;
      end else begin
        state = scramble(START - 1);
        dut.sync = state[1:0];
        dut.count = state[8:2];
        dut.ready_q = state[9];
        dut.fast_q = state[10];
        name = $sformatf("seed %0d, sync %b count %0d ready %b fast %b", START - 1, state[1:0], state[8:2],
                         state[9], state[10]);
      end
      start_ready = dut.ready_q;
      start_fast = dut.fast_q;

      if (CAUSE == 0) cause = "PD high";
      else if (CAUSE == 1) cause = "bias_ok low";
      else cause = "por_n low";
      name = $sformatf("%s, %s", name, cause);
      if (PROBE) name = {name, ", READY and fast made unknown"};
    end

    // the start state must reach the outputs before the reset
    initial begin
      #(CAUSE_ON - 1.0);
      if (ready !== start_ready || fast !== start_fast) begin
        start_misses++;
        $display("fail: case %0d (%s): READY and fast are %b%b before the reset, not %b%b", index, name, ready,
                 fast, start_ready, start_fast);
      end
    end

    // reset cause, held across two rising edges
    initial begin
      #(CAUSE_ON);
      case (CAUSE)
        0: pd = 1'b1;
        1: bias_ok = 1'b0;
        default: por_n = 1'b0;
      endcase
      #(CAUSE_OFF - CAUSE_ON);
      pd = 1'b0;
      bias_ok = 1'b1;
      por_n = 1'b1;
    end

    if (PROBE) begin : probe
      initial begin
        #(PROBE_X);
        dut.ready_q = 1'bx;
        dut.fast_q = 1'bx;
      end
    end

    // both outputs sampled at every falling edge and on every change of either
    task automatic sample(input bit scheduled);
      if (PROBE) begin
        if (ready !== 1'b0 && ready !== 1'b1) probe_ready_unknowns++;
        if (fast !== 1'b0 && fast !== 1'b1) probe_fast_unknowns++;
      end else begin
        if (scheduled) checks += 2;
        if (ready !== 1'b0 && ready !== 1'b1 && !ready_unknown) begin
          ready_unknown = 1'b1;
          unknown_outputs++;
          $display("fail: case %0d (%s): READY is %b at %t", index, name, ready, $realtime);
        end
        if (fast !== 1'b0 && fast !== 1'b1 && !fast_unknown) begin
          fast_unknown = 1'b1;
          unknown_outputs++;
          $display("fail: case %0d (%s): fast is %b at %t", index, name, fast, $realtime);
        end
      end
    endtask

    initial begin
      #(CAUSE_ON + 1.0);
      sample(1'b1);
    end

    always @(negedge clk) if (armed) sample(1'b1);
    always @(ready or fast) if (armed) sample(1'b0);

    initial begin
      #(END - 1.0);
      if (!PROBE && !ready_unknown) $display("pass: case %0d (%s): READY known after the reset", index, name);
      if (!PROBE && !fast_unknown) $display("pass: case %0d (%s): fast known after the reset", index, name);
    end
  end

  initial begin
    $timeformat(-6, 3, " us", 0);
    #(END);
    $display("cases = %0d", CASES);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("probe_ready_unknowns = %0d", probe_ready_unknowns);
    $display("probe_fast_unknowns = %0d", probe_fast_unknowns);
    $display("start_misses = %0d", start_misses);
    $finish(0);
  end

endmodule
