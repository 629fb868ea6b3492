`timescale 1ns/1ps

// Real-number model of jointbias. The switched capacitor takes C*V from the hold node each
// clock period, the servo OTA integrates VREF less the hold voltage on Cc through its Rz-Cc zero,
// and the mirrors copy the reference current to the outputs, each with its own ratio. Power-down,
// the supply detectors and the clocked preset are modelled, READY comes from the sequencer RTL,
// and the clock's frequency and duty are measured from CLK itself.
module jointbias_model #(
    // Defaults: the model bench at tt on the extracted core (signoff sim signoff/jointbias.toml
    // model --corner tt), as written to its model_parameters.svh.

    // capacitors
    parameter real C_ARRAY = 1.982664e-12,          // the eight units of C, F
    parameter real C_PARASITIC = 13.9247e-15,       // wiring of the switched node, F
    parameter real C_HOLD = 40.03198e-12,           // Ch with its wiring to ground, F
    parameter real C_COMP = 14.86998e-12,           // Cc, F
    parameter real C_ZERO = 0.743499e-12,           // Cz of the switched-capacitor Rz, F

    // servo OTA and loop
    parameter real OTA_GM = 0.89242195e-6,          // output transconductance, S
    parameter real OTA_GAIN = 12538.0992,           // DC gain from vsc to vota
    parameter real OTA_OFFSET = 42.22674e-6,        // vsc less VREF at the operating point, V
    parameter real CROSSOVER = 21618.5589,          // loop crossover with R = LOOP_RESISTANCE, Hz
    parameter real LOOP_RESISTANCE = 504371.896,    // 1/(f*C_ARRAY) at 1 MHz, ohm
    parameter real REFERENCE_OPERATING = 0.991499306e-6, // reference current at that operating point, A

    // output copies of the reference current
    parameter real RATIO_SRC1 = 0.999979079,
    parameter real RATIO_SRC2 = 0.999979079,
    parameter real RATIO_SNK1 = 0.999999771,
    parameter real RATIO_SNK2 = 0.999999771,

    // preset, detectors and bias_ok
    parameter real PRESET_CURRENT = 0.972808916e-6, // reference current while the replica holds vota, A
    parameter real VDD_RISE = 2.437801,             // VDD detector, V
    parameter real VDD_FALL = 2.346898,
    parameter real VDD12_RISE = 0.9065991,          // VDD12 power-on detector, V
    parameter real VDD12_FALL = 0.6103686,
    parameter real BIAS_OK_CURRENT = 0.49918933e-6, // half the final reference current at 1 MHz and 0.5 V, A

    // design values, not simulated
    parameter real PRESET_TIME = 1.0e-6,            // time constant of the replica pulling vota, s
    parameter real PRESET_EDGES = 5.0,              // falling CLK edges from release to the preset's end
    parameter real DETECTOR_DELAY = 1.0e-9,         // bias_ok and por_n after their comparators, s
    parameter real TIME_STEP = 20.0e-9              // s
) (
    input  var real  VDD,
    input  var real  VDD12,
    input  var real  VREF,
    input  logic     CLK,
    input  logic     PD,
    output var real  ISRC1,
    output var real  ISRC2,
    output var real  ISNK1,
    output var real  ISNK2,
    output logic     READY
);

  localparam real PI = 3.14159265358979;
  localparam real C_SWITCHED = C_ARRAY + C_PARASITIC;

  // gain of the gate buffer and mirror, from vota to the reference current, set so that the
  // loop crosses over at CROSSOVER with R = LOOP_RESISTANCE: fc = G*Gm*R/(2*pi*Cc)
  localparam real LOOP_GM = 2.0 * PI * CROSSOVER * C_COMP / (OTA_GM * LOOP_RESISTANCE);

  logic por_n;
  logic bias_ok;
  logic vdd12_ok;
  logic vdd_ok;
  logic running;
  logic preset;
  logic tick;
  logic clock_before;

  // The model's OTA has no slew limit, so it has no use for the gear. The sequencer
  // testbench reads it here.
  /* verilator lint_off UNUSEDSIGNAL */
  logic fast;
  /* verilator lint_on UNUSEDSIGNAL */

  real now, last_time;
  real last_rise, last_fall, period, duty, frequency;
  real falling_edges;
  real vsc;          // hold node, mean over a period, V
  real vcc;          // Cc, relative to its voltage at the operating point, V
  real iref;         // reference current, A
  real error, vota, sampled;

  wake_sequencer sequencer (.clk(CLK), .pd(PD), .bias_ok(bias_ok), .por_n(por_n), .ready(READY),
                            .fast(fast));

  initial begin
    por_n = 1'b0;
    bias_ok = 1'b0;
    vdd12_ok = 1'b0;
    vdd_ok = 1'b0;
    running = 1'b0;
    preset = 1'b0;
    tick = 1'b0;
    clock_before = 1'b0;
    last_time = 0.0;
    last_rise = -1.0;
    last_fall = -1.0;
    period = 0.0;
    duty = 0.5;
    frequency = 0.0;
    falling_edges = 0.0;
    vsc = 0.0;
    vcc = 0.0;
    iref = 0.0;
    ISRC1 = 0.0;
    ISRC2 = 0.0;
    ISNK1 = 0.0;
    ISNK2 = 0.0;
  end

  // time base
  initial forever #(TIME_STEP * 1.0e9) tick = ~tick;

  always @(tick or CLK or PD) begin
    now = $realtime * 1.0e-9;

    // loop over the time since the last event, with the state it had
    if (running && !preset && frequency > 0.0)
      advance_loop(now - last_time);
    else if (running && preset)
      iref = iref + (PRESET_CURRENT - iref) * (1.0 - $exp(-(now - last_time) / PRESET_TIME));
    last_time = now;

    // supplies, each detector with its hysteresis
    if (VDD12 > VDD12_RISE) vdd12_ok = 1'b1;
    else if (VDD12 < VDD12_FALL) vdd12_ok = 1'b0;
    if (VDD > VDD_RISE) vdd_ok = 1'b1;
    else if (VDD < VDD_FALL) vdd_ok = 1'b0;

    // clock edges
    if (CLK === 1'b1 && clock_before !== 1'b1) begin
      if (last_rise >= 0.0) begin
        period = now - last_rise;
        frequency = 1.0 / period;
        if (last_fall > last_rise) duty = (last_fall - last_rise) / period;
      end
      last_rise = now;
    end
    if (CLK === 1'b0 && clock_before === 1'b1) begin
      last_fall = now;
      if (running && preset) begin
        falling_edges = falling_edges + 1.0;
        if (falling_edges >= PRESET_EDGES) end_preset();
      end
    end
    clock_before = CLK;

    // A clock that has missed two periods counts as stopped. The switched capacitors then
    // move no charge, and the loop is held as it is.
    if (last_rise < 0.0 || now - last_rise > 2.0 * period) frequency = 0.0;

    // power-down, and the preset from each release
    if (PD === 1'b0 && vdd_ok && vdd12_ok) begin
      if (!running) begin
        running = 1'b1;
        preset = 1'b1;
        falling_edges = 0.0;
      end
    end else begin
      running = 1'b0;
      preset = 1'b0;
      iref = 0.0;
      vsc = VREF;
      vcc = 0.0;
    end

    // The state is also evaluated at CLK edges. bias_ok and por_n change a little later, so
    // that the sequencer never sees them move at the very edge that its flops sample.
    bias_ok <= #(DETECTOR_DELAY * 1.0e9) running && iref > BIAS_OK_CURRENT;
    por_n <= #(DETECTOR_DELAY * 1.0e9) vdd12_ok;
    ISRC1 = running ? RATIO_SRC1 * iref : 0.0;
    ISRC2 = running ? RATIO_SRC2 * iref : 0.0;
    ISNK1 = running ? RATIO_SNK1 * iref : 0.0;
    ISNK2 = running ? RATIO_SNK2 * iref : 0.0;
  end

  // The preset leaves vsc at VREF (held by sc_hold) and the current where the replica put it,
  // so Cc starts from the voltage that gives that current.
  task automatic end_preset;
    preset = 1'b0;
    vsc = VREF;
    vcc = iref / LOOP_GM - REFERENCE_OPERATING / LOOP_GM;
  endtask

  // One step of the loop equations:
  //   Cc dvcc/dt = Gm*e - (Gm/A0)*vcc                 OTA integrating on Cc, with its finite gain
  //   vota = vcc + Gm*e/(f*Cz)                         Rz = 1/(f*Cz) in series with Cc
  //   iref = LOOP_GM*vota + REFERENCE_OPERATING         gate buffer and reference device
  //   Ch dvsc/dt = iref - f*C*V_sampled                C takes C*V each period
  // with e = VREF + offset - vsc. C is sampled at the end of phi1, a duty D into the period,
  // where the sawtooth on vsc (C*V/Ch high) stands (1/2 - D)*C/Ch below its mean.
  task automatic advance_loop(input real span);
    real step, remaining;
    remaining = span;
    while (remaining > 0.0) begin
      step = remaining < TIME_STEP ? remaining : TIME_STEP;
      error = VREF + OTA_OFFSET - vsc;
      vota = vcc + OTA_GM * error / (frequency * C_ZERO);
      iref = LOOP_GM * vota + REFERENCE_OPERATING;
      if (iref < 0.0) iref = 0.0;
      sampled = vsc * (1.0 - (0.5 - duty) * C_SWITCHED / C_HOLD);
      vcc = vcc + step * (OTA_GM * error - OTA_GM / OTA_GAIN * vcc) / C_COMP;
      vsc = vsc + step * (iref - frequency * C_SWITCHED * sampled) / C_HOLD;
      remaining = remaining - step;
    end
  endtask

endmodule
