// =============================================================================
// thd_tb.sv            sampled record of the stage model
// =============================================================================
`timescale 1ns / 1ps

module thd_tb #(
    parameter string RECORD = "model.dat",
    parameter int    BINS   = 64,
    parameter int    CYCLES = 31,
    parameter int    SETTLE = 16,
    parameter real   PEAK   = 0.15,
    parameter real   VDD    = 1.2,
    parameter real   PERIOD = 200.0,
    parameter real   R1     = 21.076e3,
    parameter real   R2     = 20.879e3,
    parameter real   XREF   = 1.05,
    parameter real   RON0   = 2.0e3,
    parameter real   RON1   = 0.0,
    parameter real   RON2   = 0.0,
    parameter real   RON3   = 0.0,
    parameter real   RON4   = 0.0,
    parameter real   RON5   = 0.0,
    parameter real   C1     = 0.344e-12,
    parameter real   C2     = 0.602e-12,
    parameter real   CC     = 2.137e-12,
    parameter real   RES0   = 0.0,
    parameter real   RES1   = 0.0,
    parameter real   RES2   = 0.0,
    parameter real   RES3   = 0.0,
    parameter real   RES4   = 0.0,
    parameter real   RES5   = 0.0,
    parameter real   ERR0   = -0.0139,
    parameter real   ERR1   = -0.0194,
    parameter real   ERR2   = 0.0,
    parameter real   ERR3   = 0.0,
    parameter real   SLOPE1 = 0.0,
    parameter real   SLOPE2 = 0.0,
    parameter real   SLOPE3 = 0.0,
    parameter real   CROSS  = 0.0,
    parameter real   T_RISE = 10.8,
    parameter real   T_FALL = 102.27,
    parameter bit    CONVENTIONAL = 1'b0
);

  localparam real PI = 3.14159265358979323846;

  real  vinp, vinn, vdd, voutp, voutn;
  logic clk, clk_en, bias_pd, sample;
  int   record, taken;

  sampler_stage #(
      .R1(R1), .R2(R2), .XREF(XREF), .RON0(RON0), .RON1(RON1), .RON2(RON2), .RON3(RON3), .RON4(RON4), .RON5(RON5),
      .C1(C1), .C2(C2), .CC(CC), .RES0(RES0), .RES1(RES1), .RES2(RES2), .RES3(RES3), .RES4(RES4), .RES5(RES5),
      .ERR0(ERR0), .ERR1(ERR1), .ERR2(ERR2), .ERR3(ERR3), .SLOPE1(SLOPE1), .SLOPE2(SLOPE2),
      .SLOPE3(SLOPE3), .CROSS(CROSS),
      .T_RISE(T_RISE), .T_FALL(T_FALL), .T_BIAS(0.0), .CONVENTIONAL(CONVENTIONAL)
  ) stage (
      .vinp(vinp), .vinn(vinn), .vdd(vdd), .clk(clk), .clk_en(clk_en), .bias_pd(bias_pd),
      .voutp(voutp), .voutn(voutn), .sample(sample)
  );

  // clock as the thd bench, rising at half a period
  initial begin
    clk = 1'b0;
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // input on a 0.1 ns grid, offset from the sample edges
  // The offset keeps each update out of the time step of an edge, which would
  // otherwise make the order of the two events decide the sampled input.
  initial begin
    vdd = VDD;
    #0.05;
    forever begin
      vinp = VDD / 2 + PEAK * $sin(2 * PI * CYCLES * $realtime / (BINS * PERIOD));
      vinn = VDD - vinp;
      #0.1;
    end
  end

  // SETTLE cycles, then BINS recorded
  initial begin
    vinp    = VDD / 2;
    vinn    = VDD / 2;
    clk_en  = 1'b1;
    bias_pd = 1'b0;
    taken   = 0;
    record  = $fopen(RECORD, "w");
    if (record == 0) $fatal(1, "cannot write %s", RECORD);
    $fdisplay(record, "index output input");
  end

  always @(negedge sample) begin
    #0.01;
    if (stage.running) begin
      taken++;
      if (taken > SETTLE)
        $fdisplay(record, "%0d %.12e %.12e", taken - SETTLE - 1, voutp - voutn, vinp - vinn);
      if (taken == SETTLE + BINS) begin
        $fclose(record);
        $finish;
      end
    end
  end

endmodule
