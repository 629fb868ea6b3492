`timescale 1ns/1ps

// A long wake-up sequence of jointbias_model at its default (tt) parameters, recorded for a plot:
// release, a power-down pulse, VREF taken to 0 V and back, and a VDD12 dip
module sequence_tb;

  real VDD = 0.0, VDD12 = 0.0, VREF = 0.0;
  logic CLK = 1'b0, PD = 1'b1;
  real ISRC1, ISRC2, ISNK1, ISNK2;
  logic READY;
  string trace_file = "sequence.txt";
  integer trace;

  jointbias_model dut (.VDD(VDD), .VDD12(VDD12), .VREF(VREF), .CLK(CLK), .PD(PD),
                       .ISRC1(ISRC1), .ISRC2(ISRC2), .ISNK1(ISNK1), .ISNK2(ISNK2), .READY(READY));

  // 1 MHz, 50% duty
  initial forever begin
    CLK = 1'b1;
    #500;
    CLK = 1'b0;
    #500;
  end

  // supplies up in 1 us, then the events
  initial begin
    repeat (100) begin
      #10;
      VDD = VDD + 0.033;
      VDD12 = VDD12 + 0.012;
    end
    VREF = 0.5;
    #3000 PD = 1'b0;
    #196000 PD = 1'b1;
    #20000 PD = 1'b0;
    #180000 VREF = 0.0;
    #80000 VREF = 0.5;
    #220000 VDD12 = 0.5;
    #20000 VDD12 = 1.2;
  end

  initial begin
    void'($value$plusargs("trace=%s", trace_file));
    trace = $fopen(trace_file, "w");
    $fdisplay(trace, "time_us isrc1 isrc2 isnk1 isnk2 vref pd bias_ok por_n ready");
    repeat (2000) begin
      $fdisplay(trace, "%.3f %.6e %.6e %.6e %.6e %.3f %0d %0d %0d %0d", $realtime / 1e3, ISRC1, ISRC2, ISNK1, ISNK2,
                VREF, PD, dut.bias_ok, dut.por_n, READY);
      #500;
    end
    $fclose(trace);
    $finish;
  end

endmodule
