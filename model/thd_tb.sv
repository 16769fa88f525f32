// =============================================================================
// thd_tb.sv            sampled record of the stage model
// =============================================================================
`timescale 1ns / 1ps
`include "sampler_parameters.svh"

module thd_tb #(
    parameter string RECORD = "model.dat",
    parameter int    BINS   = 64,
    parameter int    CYCLES = 31,
    parameter int    SETTLE = 16,
    parameter real   PEAK   = 0.15,
    parameter real   VDD    = 1.2,
    parameter real   PERIOD = 200.0,
    `SAMPLER_HALF_PARAMETERS,
    `SAMPLER_EDGE_PARAMETERS,
    parameter bit    CONVENTIONAL = 1'b0
);

  localparam real PI = 3.14159265358979323846;

  real  vinp, vinn, vdd, voutp, voutn;
  logic clk, clk_en, bias_pd, sample;
  int   record, taken;

  sampler_stage #(
      `SAMPLER_HALF_OVERRIDES, `SAMPLER_EDGE_OVERRIDES, .T_BIAS(0.0), .CONVENTIONAL(CONVENTIONAL)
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
