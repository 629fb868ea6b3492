`timescale 1ns/1ps

// Self-checking testbench of the wake-up sequencer inside the real-number model of the macro
module wake_sequencer_tb;

  localparam real PERIOD = 1000.0;
  localparam int READY_EDGE = 101;
  localparam int FAST_EDGE = 26;

  localparam real VDD_NOMINAL = 3.3;
  localparam real VDD12_NOMINAL = 1.2;
  localparam real VREF_NOMINAL = 0.5;

  // outputs with READY high: a coarse window around 1 uA, not the accuracy rows
  localparam real IOUT_LOW = 0.5e-6;
  localparam real IOUT_HIGH = 2.0e-6;
  localparam real IOUT_ZERO = 1e-12;

  // time limits
  localparam real POLL = 10.0;
  localparam real RESPONSE_LIMIT = 50_000.0;
  localparam real READY_LIMIT = 200_000.0;
  localparam real WATCHDOG = 2_000_000.0;

  real vdd = 0.0;
  real vdd12 = 0.0;
  real vref = VREF_NOMINAL;
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic clock_on = 1'b0;

  real isrc1, isrc2, isnk1, isnk2;
  logic ready;

  jointbias_model dut (
      .VDD  (vdd),
      .VDD12(vdd12),
      .VREF (vref),
      .CLK  (clk),
      .PD   (pd),
      .ISRC1(isrc1),
      .ISRC2(isrc2),
      .ISNK1(isnk1),
      .ISNK2(isnk2),
      .READY(ready)
  );

  // clock, stopped low while clock_on is clear
  initial forever begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // release of the sequencer's reset, as the bench sees it
  wire released = (dut.PD === 1'b0) && (dut.bias_ok === 1'b1) && (dut.por_n === 1'b1);

  realtime release_time = -1.0;
  realtime edge_time = -1.0;
  realtime pd_fall_time = -1.0;
  realtime bias_rise_time = -1.0;
  realtime por_rise_time = -1.0;
  string release_cause = "none";
  int edges = 0;
  int all_edges = 0;
  bit edge_at_release = 1'b0;

  always @(negedge dut.PD) pd_fall_time = $realtime;
  always @(posedge dut.bias_ok) bias_rise_time = $realtime;
  always @(posedge dut.por_n) por_rise_time = $realtime;

  // An edge in the same time step as the release counts as before it, as it does for a
  // bias_ok that the model updates on the edge. Such a coincidence is noted.
  always @(posedge released) begin
    release_time = $realtime;
    edges = 0;
    edge_at_release = (edge_time == $realtime);
  end

  // The cause is named after the time step's other events, which may run after the release.
  always @(posedge released) begin
    #0;
    if (pd_fall_time == $realtime) release_cause = "PD fell";
    else if (bias_rise_time == $realtime) release_cause = "bias_ok rose";
    else release_cause = "por_n rose";
  end

  always @(posedge clk) begin
    edge_time = $realtime;
    all_edges++;
    if (released && $realtime > release_time) edges++;
    else if (released) edge_at_release = 1'b1;
  end

  function automatic bit ready_allowed();
    return released && edges >= READY_EDGE;
  endfunction

  // READY rise as it happened
  realtime rise_time = -1.0;
  realtime rise_release_time = -1.0;
  string rise_cause = "none";
  int rise_edges = 0;
  int rise_all_edges = 0;
  bit rise_at_release = 1'b0;

  realtime fall_time = -1.0;
  always @(negedge ready) fall_time = $realtime;

  // monitor: READY early, late or not held low in reset
  bit monitor_on = 1'b0;
  int early = 0;
  int late = 0;
  int held = 0;

  always @(posedge ready) begin
    rise_time = $realtime;
    rise_release_time = release_time;
    rise_cause = release_cause;
    rise_edges = edges;
    rise_all_edges = all_edges;
    rise_at_release = edge_at_release;
    if (monitor_on && !ready_allowed()) begin
      early++;
      $display("note: READY rose at %t on edge %0d after %s at %t", $realtime, edges, release_cause, release_time);
    end
  end

  always @(negedge clk)
    if (monitor_on) begin
      if (!released && ready !== 1'b0) begin
        held++;
        $display("note: READY is %b at %t with the sequencer in reset", ready, $realtime);
      end else if (released && edges >= READY_EDGE && ready !== 1'b1) begin
        late++;
        $display("note: READY is %b at %t, %0d edges after %s", ready, $realtime, edges, release_cause);
      end else if (released && !ready_allowed() && ready !== 1'b0) begin
        early++;
        $display("note: READY is %b at %t, %0d edges after %s", ready, $realtime, edges, release_cause);
      end
    end

  // reset with the clock stopped
  always @(negedge released) begin
    #1;
    if (monitor_on && !released && ready !== 1'b0) begin
      held++;
      $display("note: READY is %b 1 ns after the reset at %t", ready, $realtime - 1.0);
    end
  end

  // fast as it happened
  realtime fast_fall_time = -1.0;
  realtime fast_fall_release_time = -1.0;
  realtime fast_rise_time = -1.0;
  string fast_fall_cause = "none";
  int fast_fall_edges = 0;

  // monitor: fast falling early or late, or low in reset
  int gear_early = 0;
  int gear_late = 0;
  int gear_low = 0;

  always @(posedge dut.fast) fast_rise_time = $realtime;

  always @(negedge dut.fast) begin
    fast_fall_time = $realtime;
    fast_fall_release_time = release_time;
    fast_fall_cause = release_cause;
    fast_fall_edges = edges;
    if (monitor_on && !(released && edges >= FAST_EDGE)) begin
      gear_early++;
      $display("note: fast fell at %t on edge %0d after %s at %t", $realtime, edges, release_cause, release_time);
    end
  end

  always @(negedge clk)
    if (monitor_on) begin
      if (!released && dut.fast !== 1'b1) begin
        gear_low++;
        $display("note: fast is %b at %t with the sequencer in reset", dut.fast, $realtime);
      end else if (released && edges >= FAST_EDGE && dut.fast !== 1'b0) begin
        gear_late++;
        $display("note: fast is %b at %t, %0d edges after %s", dut.fast, $realtime, edges, release_cause);
      end else if (released && edges < FAST_EDGE && dut.fast !== 1'b1) begin
        gear_early++;
        $display("note: fast is %b at %t, %0d edges after %s", dut.fast, $realtime, edges, release_cause);
      end
    end

  always @(negedge released) begin
    #1;
    if (monitor_on && !released && dut.fast !== 1'b1) begin
      gear_low++;
      $display("note: fast is %b 1 ns after the reset at %t", dut.fast, $realtime - 1.0);
    end
  end

  // PD high time at the model's pin
  realtime pd_rise_time = -1.0;
  realtime pd_high = 0.0;
  int pd_rise_edges = 0;
  int pd_high_edges = 0;

  always @(posedge dut.PD) begin
    pd_rise_time = $realtime;
    pd_rise_edges = all_edges;
  end

  always @(negedge dut.PD) begin
    pd_high = $realtime - pd_rise_time;
    pd_high_edges = all_edges - pd_rise_edges;
  end

  // checks
  string scenario = "none";
  int checks = 0;
  int failures = 0;
  int monitor_start = 0;
  int gear_start = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) begin
      $display("pass: %s: %s", scenario, what);
    end else begin
      failures++;
      $display("fail: %s: %s", scenario, what);
    end
  endtask

  task automatic begin_scenario(input string name);
    scenario = name;
    monitor_start = early + late + held;
    gear_start = gear_early + gear_late + gear_low;
  endtask

  // the falling edge after READY's rise samples it once more
  task automatic check_monitor();
    if (clock_on) @(negedge clk) #1.0;
    check(early + late + held == monitor_start,
          $sformatf("READY never early, late or high in reset (%0d early, %0d late, %0d held samples so far)",
                    early, late, held));
    check(gear_early + gear_late + gear_low == gear_start,
          $sformatf("fast never early, late or low in reset (%0d early, %0d late, %0d low samples so far)",
                    gear_early, gear_late, gear_low));
  endtask

  // waits, polled
  task automatic wait_bias_ok(input logic level, output bit seen);
    realtime start = $realtime;
    while (dut.bias_ok !== level && $realtime - start < RESPONSE_LIMIT) #(POLL);
    seen = (dut.bias_ok === level);
  endtask

  task automatic wait_por_n(input logic level, output bit seen);
    realtime start = $realtime;
    while (dut.por_n !== level && $realtime - start < RESPONSE_LIMIT) #(POLL);
    seen = (dut.por_n === level);
  endtask

  task automatic wait_edges(input int count, output bit seen);
    realtime start = $realtime;
    while (!(released && edges >= count) && $realtime - start < READY_LIMIT) #(POLL);
    seen = released && edges >= count;
  endtask

  // READY on the 101st rising edge after the last release, for a rise after 'since'
  task automatic check_ready_edge(input realtime since);
    realtime start = $realtime;
    while (!(ready === 1'b1 && rise_time >= since) && $realtime - start < READY_LIMIT) #(POLL);
    if (!(ready === 1'b1 && rise_time >= since)) begin
      check(1'b0, $sformatf("READY rose on edge %0d after the last release (it did not rise within %0.0f us)",
                            READY_EDGE, READY_LIMIT / 1000.0));
      return;
    end
    if (rise_at_release)
      $display("note: %s: the release at %t coincided with a CLK edge", scenario, rise_release_time);
    check(rise_edges == READY_EDGE,
          $sformatf("READY rose on edge %0d after the last release (edge %0d after %s at %t, READY at %t)",
                    READY_EDGE, rise_edges, rise_cause, rise_release_time, rise_time));
  endtask

  // fast on the 26th rising edge after the last release, for a fall after 'since'
  task automatic check_fast_edge(input realtime since);
    realtime start = $realtime;
    while (!(dut.fast === 1'b0 && fast_fall_time >= since) && $realtime - start < READY_LIMIT) #(POLL);
    if (!(dut.fast === 1'b0 && fast_fall_time >= since)) begin
      check(1'b0, $sformatf("fast fell on edge %0d after the last release (it did not fall within %0.0f us)",
                            FAST_EDGE, READY_LIMIT / 1000.0));
      return;
    end
    check(fast_fall_edges == FAST_EDGE,
          $sformatf("fast fell on edge %0d after the last release (edge %0d after %s at %t, fast at %t)",
                    FAST_EDGE, fast_fall_edges, fast_fall_cause, fast_fall_release_time, fast_fall_time));
  endtask

  function automatic bit in_window(input real current);
    return current >= IOUT_LOW && current <= IOUT_HIGH;
  endfunction

  function automatic bit is_zero(input real current);
    return current <= IOUT_ZERO && current >= -IOUT_ZERO;
  endfunction

  task automatic check_outputs_on();
    bit in_range = in_window(isrc1) && in_window(isrc2) && in_window(isnk1) && in_window(isnk2);
    check(in_range, $sformatf("outputs %.3f %.3f %.3f %.3f uA with READY high, within %.1f to %.1f uA",
                              isrc1 * 1e6, isrc2 * 1e6, isnk1 * 1e6, isnk2 * 1e6, IOUT_LOW * 1e6, IOUT_HIGH * 1e6));
  endtask

  task automatic check_outputs_off();
    bit zero = is_zero(isrc1) && is_zero(isrc2) && is_zero(isnk1) && is_zero(isnk2);
    check(zero, $sformatf("outputs %g %g %g %g A in power-down, zero", isrc1, isrc2, isnk1, isnk2));
  endtask

  // supplies, in 100 steps
  task automatic ramp(input real vdd_end, input real vdd12_end, input real duration);
    real vdd_start = vdd;
    real vdd12_start = vdd12;
    for (int step = 1; step <= 100; step++) begin
      #(duration / 100);
      vdd = vdd_start + (vdd_end - vdd_start) * step / 100.0;
      vdd12 = vdd12_start + (vdd12_end - vdd12_start) * step / 100.0;
    end
  endtask

  // The clock starts 137 ps off the nanosecond grid, so a release that the model
  // times on a grid of its own does not fall on a CLK edge.
  initial #0.137 clock_on = 1'b1;

  initial begin
    bit seen;
    realtime action;
    int edges_at_start;

    $timeformat(-6, 3, " us", 0);

    begin_scenario("power-up");
    ramp(VDD_NOMINAL, VDD12_NOMINAL, 10_000.0);
    wait_por_n(1'b1, seen);
    check(seen, "por_n rose once VDD12 came up");
    #2000.0;
    check(dut.bias_ok === 1'b0, $sformatf("bias_ok low in power-down (%b)", dut.bias_ok));
    check_outputs_off();
    check(ready === 1'b0, $sformatf("READY low in power-down (%b)", ready));
    check(dut.fast === 1'b1, $sformatf("fast high in power-down (%b)", dut.fast));
    monitor_on = 1'b1;

    begin_scenario("PD release");
    @(negedge clk) #100.0;
    action = $realtime;
    pd = 1'b0;
    wait_bias_ok(1'b1, seen);
    check(seen, $sformatf("bias_ok rose %.3f us after PD fell", (bias_rise_time - action) / 1000.0));
    check_ready_edge(action);
    check_fast_edge(action);
    check_outputs_on();
    check_monitor();

    begin_scenario("VREF at 0 V");
    @(negedge clk) #100.0;
    vref = 0.0;
    wait_bias_ok(1'b0, seen);
    check(seen, "bias_ok fell with VREF at 0 V");
    #1.0;
    check(ready === 1'b0, $sformatf("READY low 1 ns after bias_ok fell (%b)", ready));
    check(dut.fast === 1'b1, $sformatf("fast high 1 ns after bias_ok fell (%b)", dut.fast));
    #20_000.0;
    @(negedge clk) #100.0;
    action = $realtime;
    vref = VREF_NOMINAL;
    wait_bias_ok(1'b1, seen);
    check(seen, $sformatf("bias_ok rose %.3f us after VREF was restored", (bias_rise_time - action) / 1000.0));
    check_ready_edge(action);
    check_fast_edge(action);
    check_monitor();

    begin_scenario("VDD12 removed");
    ramp(VDD_NOMINAL, 0.0, 1000.0);
    wait_por_n(1'b0, seen);
    check(seen, "por_n fell with VDD12 removed");
    #1.0;
    check(ready === 1'b0, $sformatf("READY low 1 ns after por_n fell (%b)", ready));
    check(dut.fast === 1'b1, $sformatf("fast high 1 ns after por_n fell (%b)", dut.fast));
    #10_000.0;
    action = $realtime;
    ramp(VDD_NOMINAL, VDD12_NOMINAL, 1000.0);
    wait_por_n(1'b1, seen);
    check(seen, $sformatf("por_n rose %.3f us after VDD12 started to rise", (por_rise_time - action) / 1000.0));
    check_ready_edge(action);
    check_fast_edge(action);
    check_outputs_on();
    check_monitor();

    // 300 ns inside the low half of CLK, so no edge falls within it
    begin_scenario("PD glitch with READY high");
    @(negedge clk) #100.0;
    action = $realtime;
    pd = 1'b1;
    #300.0 pd = 1'b0;
    #1.0;
    check(pd_high > 0.0 && pd_high < PERIOD && pd_high_edges == 0,
          $sformatf("PD high for %0.0f ns at the model, with %0d CLK edges inside", pd_high, pd_high_edges));
    check(fall_time >= action && fall_time <= action + pd_high,
          $sformatf("READY fell during the glitch (at %t)", fall_time));
    check(fast_rise_time >= action && fast_rise_time <= action + pd_high,
          $sformatf("fast rose during the glitch (at %t)", fast_rise_time));
    check_ready_edge(action);
    check_fast_edge(action);
    check_monitor();

    // 700 ns across a rising edge, 60 edges into a count
    begin_scenario("PD glitch during the count");
    @(negedge clk) #100.0;
    pd = 1'b1;
    #5000.0;
    @(negedge clk) #100.0;
    pd = 1'b0;
    wait_edges(60, seen);
    check(seen, $sformatf("count reached edge 60 before the glitch (%0d)", edges));
    @(negedge clk) #150.0;
    action = $realtime;
    pd = 1'b1;
    #700.0 pd = 1'b0;
    #1.0;
    edges_at_start = all_edges;
    check(pd_high > 0.0 && pd_high < PERIOD && pd_high_edges == 1,
          $sformatf("PD high for %0.0f ns at the model, with %0d CLK edge inside", pd_high, pd_high_edges));
    check(fast_rise_time >= action && fast_rise_time <= action + pd_high,
          $sformatf("fast rose during the glitch (at %t)", fast_rise_time));
    check_ready_edge(action);
    check_fast_edge(action);
    check(rise_time > action && rise_all_edges - edges_at_start >= READY_EDGE,
          $sformatf("READY came %0d edges after the end of the glitch, at least %0d",
                    rise_all_edges - edges_at_start, READY_EDGE));
    check_monitor();

    // PD falls while CLK is held low for 50 us
    begin_scenario("late clock");
    @(negedge clk) #100.0;
    pd = 1'b1;
    clock_on = 1'b0;
    #(2 * PERIOD);
    edges_at_start = all_edges;
    pd = 1'b0;
    #50_000.0;
    check(all_edges == edges_at_start, $sformatf("no CLK edge while the clock was held (%0d)",
                                                 all_edges - edges_at_start));
    check(ready === 1'b0, $sformatf("READY low when the clock starts (%b)", ready));
    check(dut.fast === 1'b1, $sformatf("fast high when the clock starts (%b)", dut.fast));
    action = $realtime;
    clock_on = 1'b1;
    check_ready_edge(action);
    check_fast_edge(action);
    check(rise_time > action && rise_all_edges - edges_at_start >= READY_EDGE,
          $sformatf("READY came %0d edges after the clock started, at least %0d",
                    rise_all_edges - edges_at_start, READY_EDGE));
    check_monitor();

    begin_scenario("power-down");
    @(negedge clk) #100.0;
    pd = 1'b1;
    #1.0;
    check(ready === 1'b0, $sformatf("READY low 1 ns after PD rose (%b)", ready));
    check(dut.fast === 1'b1, $sformatf("fast high 1 ns after PD rose (%b)", dut.fast));
    #1000.0;
    check_outputs_off();
    check_monitor();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #(WATCHDOG);
    $fatal(1, "the testbench ran past %0.0f us", WATCHDOG / 1000.0);
  end

endmodule
