`timescale 1ns/1ps

// jointbias_model with the stimulus of the transistor benches, set by plusargs
module model_tb;

  real vdd = 3.3, vdd12 = 1.2, vref = 0.5, fclk = 1.0e6, duty = 0.5;
  real ramp_us = 1.0, release_us = 4.0, stop_us = 100.0;
  real from_us = 80.0, to_us = 100.0, before_us = 60.0, trace_us = 0.0;
  string trace_file = "";

  real VDD = 0.0, VDD12 = 0.0, VREF = 0.0;
  logic CLK = 1'b0, PD = 1'b1;
  real ISRC1, ISRC2, ISNK1, ISNK2;
  logic READY;

  jointbias_model #(
`ifdef MODEL_PARAMETERS
`include "model_parameters.svh"
`endif
  ) dut (.VDD(VDD), .VDD12(VDD12), .VREF(VREF), .CLK(CLK), .PD(PD),
         .ISRC1(ISRC1), .ISRC2(ISRC2), .ISNK1(ISNK1), .ISNK2(ISNK2), .READY(READY));

  real sums[8];
  real ready_us = -1.0;
  integer samples = 0, before_samples = 0, trace, k;

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vdd12=%f", vdd12));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("fclk=%f", fclk));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("release_us=%f", release_us));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("from_us=%f", from_us));
    void'($value$plusargs("to_us=%f", to_us));
    void'($value$plusargs("before_us=%f", before_us));
    void'($value$plusargs("trace_us=%f", trace_us));
    void'($value$plusargs("trace=%s", trace_file));
    for (k = 0; k < 8; k = k + 1) sums[k] = 0.0;
  end

  // supplies ramped from zero with PD high, released at release_us
  initial begin
    #1;
    while ($realtime < ramp_us * 1e3) begin
      VDD = vdd * $realtime / (ramp_us * 1e3);
      VDD12 = vdd12 * $realtime / (ramp_us * 1e3);
      VREF = vref;
      #10;
    end
    VDD = vdd;
    VDD12 = vdd12;
    VREF = vref;
  end

  initial begin
    #(release_us * 1e3);
    PD = 1'b0;
  end

  // clock, high for duty of each period from time 0
  initial forever begin
    CLK = 1'b1;
    #(duty * 1e9 / fclk);
    CLK = 1'b0;
    #((1.0 - duty) * 1e9 / fclk);
  end

  // averages in two windows, sampled between the model's steps
  initial begin
    #5;
    forever begin
      if ($realtime > from_us * 1e3 && $realtime <= to_us * 1e3) begin
        sums[0] = sums[0] + ISRC1;
        sums[1] = sums[1] + ISRC2;
        sums[2] = sums[2] + ISNK1;
        sums[3] = sums[3] + ISNK2;
        samples = samples + 1;
      end
      if ($realtime > before_us * 1e3 && $realtime <= from_us * 1e3) begin
        sums[4] = sums[4] + ISRC1;
        sums[5] = sums[5] + ISRC2;
        sums[6] = sums[6] + ISNK1;
        sums[7] = sums[7] + ISNK2;
        before_samples = before_samples + 1;
      end
      #10;
    end
  end

  always @(posedge READY) if (ready_us < 0.0) ready_us = $realtime / 1e3;

  // optional record for plots
  initial begin
    if (trace_file != "" && trace_us > 0.0) begin
      trace = $fopen(trace_file, "w");
      $fdisplay(trace, "time_us isrc1 isrc2 isnk1 isnk2 bias_ok por_n ready");
      forever begin
        $fdisplay(trace, "%.4f %.6e %.6e %.6e %.6e %0d %0d %0d", $realtime / 1e3, ISRC1, ISRC2, ISNK1, ISNK2,
                  dut.bias_ok, dut.por_n, READY);
        #(trace_us * 1e3);
      end
    end
  end

  initial begin
    #(stop_us * 1e3);
    if (samples == 0 || before_samples == 0) $display("model_tb: an averaging window holds no sample");
    else begin
      $display("isrc1 = %.9e", sums[0] / samples);
      $display("isrc2 = %.9e", sums[1] / samples);
      $display("isnk1 = %.9e", sums[2] / samples);
      $display("isnk2 = %.9e", sums[3] / samples);
      $display("isrc1_before = %.9e", sums[4] / before_samples);
      $display("isrc2_before = %.9e", sums[5] / before_samples);
      $display("isnk1_before = %.9e", sums[6] / before_samples);
      $display("isnk2_before = %.9e", sums[7] / before_samples);
      $display("frequency = %.9e", dut.frequency);
      $display("duty = %.9e", dut.duty);
    end
    $display("ready_us = %.6f", ready_us);
    $finish;
  end

endmodule
