// =============================================================================
// renewsampler.sv      real-number model of the sampling stage
// =============================================================================
// The parameters and their defaults are in sampler_parameters.svh, one set for
// the half, the stage and the bench.
`timescale 1ns / 1ps
`include "sampler_parameters.svh"

// -----------------------------------------------------------------------------
// One half
// -----------------------------------------------------------------------------
module sampler_half #(
    `SAMPLER_HALF_PARAMETERS,
    // far plates of C1 and C2 at VDD and ground in reset, MPP unbootstrapped
    parameter bit CONVENTIONAL = 1'b0
) (
    input  real  vin,
    input  real  vdd,
    input  logic reset_end,  // the Z switch opens, rising
    input  logic sample,     // output taken, falling
    input  logic reset_done, // a whole p2 since the clock generator woke
    input  logic running,    // op-amp on and biased
    input  logic powered,    // clock generator out of power-down
    output real  vout
);

  real x2;     // reset level of X
  real vboot;  // voltage on CC while it spans X and G
  real vb;     // level held on Z
  real slope;  // input slope, V/ns
  real last_vin, last_time;

  // MPP on-resistance
  function automatic real ron(input real x);
    real offset;
    offset = x - XREF;
    return RON0 + offset * (RON1 + offset * (RON2 + offset * (RON3 + offset * (RON4 + offset * RON5))));
  endfunction

  // Reset level, from (VDD - X)(1/Ron(X) + 1/R2) = (X - vin)/R1
  // R2 sees VDD because the output is pulled up in p2d.
  function automatic real reset_level(input real source, input real supply);
    real x, step, mismatch, slope;
    x = supply - 0.1;
    for (int iteration = 0; iteration < 40; iteration++) begin
      mismatch = (supply - x) * (1.0 / ron(x) + 1.0 / R2) - (x - source) / R1;
      slope = ((supply - x - 1e-6) * (1.0 / ron(x + 1e-6) + 1.0 / R2) - (x + 1e-6 - source) / R1
               - mismatch) / 1e-6;
      step = mismatch / slope;
      x = x - step;
      if (step < 1e-12 && step > -1e-12) break;
    end
    return x;
  endfunction

  // Vb left by the X-side switches
  function automatic real residue(input real x);
    real offset;
    offset = x - XREF;
    return RES0 + offset * (RES1 + offset * (RES2 + offset * (RES3 + offset * (RES4 + offset * RES5))));
  endfunction

  // op-amp error at the sample edge
  // The linear part comes from DC inputs. The rest follows the input's slope,
  // since the output's slope sets the current through Cc and so the pair's
  // tracking error, which the pair passes through its tanh.
  function automatic real error(input real source, input real rate);
    return ERR0 + source * (ERR1 + source * (ERR2 + source * ERR3))
           + rate * (SLOPE1 + rate * (SLOPE2 + rate * SLOPE3)) + CROSS * source * rate;
  endfunction

  // output swing between the rails
  function automatic real clip(input real value, input real supply);
    return value > supply ? supply : value < 0.0 ? 0.0 : value;
  endfunction

  initial begin
    vb        = 0.0;
    vout      = 0.0;
    slope     = 0.0;
    last_vin  = 0.0;
    last_time = 0.0;
  end

  // input slope
  always @(vin) begin
    if ($realtime > last_time) slope = (vin - last_vin) / ($realtime - last_time);
    last_vin  = vin;
    last_time = $realtime;
  end

  // power-down: Z grounded, CC precharged
  always @(negedge powered) vb = 0.0;

  // end of reset
  // CC (precharged to VDD) and C2 (Vb on Z, far plate at ground) share charge
  // on G, then C1 and C2 bring Z back to Vb with their far plates at ground.
  always @(posedge reset_end)
    if (powered && reset_done) begin
      x2 = reset_level(vin, vdd);
      if (CONVENTIONAL) vb = x2 - C1 * vdd / (C1 + C2) + residue(x2);
      else begin
        vboot = (CC * vdd + C2 * vb) / (CC + C2);
        vb    = C2 * vboot / (C1 + C2) + residue(x2);
      end
    end

  // output at the sample edge
  // Released in power-down, so R1 and R2 carry no current and it rests at vin.
  always @(negedge sample or negedge powered)
    if (running) vout = clip(((R1 + R2) * (vb - error(vin - vdd / 2, slope)) - R2 * vin) / R1, vdd);
    else if (!powered) vout = vin;

endmodule

// -----------------------------------------------------------------------------
// Both halves, clock generator and bias
// -----------------------------------------------------------------------------
module sampler_stage #(
    `SAMPLER_HALF_PARAMETERS,
    `SAMPLER_EDGE_PARAMETERS,
    // bias start after bias_pd falls, ns (startup bench)
    parameter real T_BIAS = 43.0,
    parameter bit  CONVENTIONAL = 1'b0
) (
    input  real  vinp,
    input  real  vinn,
    input  real  vdd,
    input  logic clk,
    input  logic clk_en,
    input  logic bias_pd,
    output real  voutp,
    output real  voutn,
    output logic sample
);

  logic powered;
  logic biased;
  logic reset_end;
  logic reset_done;
  logic running;

  // bias
  always @(bias_pd)
    if (bias_pd) biased = 1'b0;
    else biased <= #(T_BIAS) !bias_pd;

  // Wakes on the rising clock edge with a whole p1, and enters power-down as
  // soon as clk_en falls, whatever the clock does.
  always @(posedge clk or negedge clk_en)
    if (!clk_en) powered <= 1'b0;
    else powered <= 1'b1;

  assign running = powered && biased;

  // a p2 seen since waking
  always @(negedge clk or negedge powered)
    if (!powered) reset_done <= 1'b0;
    else reset_done <= 1'b1;

  // phases
  initial begin
    powered    = 1'b0;
    biased     = 1'b0;
    reset_done = 1'b0;
    reset_end  = 1'b0;
    sample     = 1'b0;
  end

  // The Z switch opens T_OPEN after the rising clock edge, and X's reset
  // level is taken there.
  always @(posedge clk) begin
    #(T_OPEN) reset_end = 1'b1;
    #1 reset_end = 1'b0;
  end

  always @(posedge clk)
    if (clk_en) begin
      #(T_RISE) sample = powered;
      #(T_FALL - T_RISE) sample = 1'b0;
    end

  always @(negedge powered) sample = 1'b0;

  // halves, P drives voutn
  sampler_half #(
      `SAMPLER_HALF_OVERRIDES, .CONVENTIONAL(CONVENTIONAL)
  ) half_p (
      .vin(vinp), .vdd(vdd), .reset_end(reset_end), .sample(sample), .reset_done(reset_done),
      .running(running), .powered(powered), .vout(voutn)
  );

  sampler_half #(
      `SAMPLER_HALF_OVERRIDES, .CONVENTIONAL(CONVENTIONAL)
  ) half_n (
      .vin(vinn), .vdd(vdd), .reset_end(reset_end), .sample(sample), .reset_done(reset_done),
      .running(running), .powered(powered), .vout(voutp)
  );

endmodule

// -----------------------------------------------------------------------------
// Top level, stage and wake-up sequencer
// -----------------------------------------------------------------------------
module renewsampler (
    input  real  vinp,
    input  real  vinn,
    input  real  vdd,
    input  logic clk,
    input  logic pd,
    output real  voutp,
    output real  voutn,
    output logic ready,
    output logic sample
);

  logic bias_pd;
  logic clk_en;

  sequencer sequencer (
      .clk(clk), .pd(pd), .bias_pd(bias_pd), .clk_en(clk_en), .ready(ready)
  );

  sampler_stage stage (
      .vinp(vinp), .vinn(vinn), .vdd(vdd), .clk(clk), .clk_en(clk_en), .bias_pd(bias_pd),
      .voutp(voutp), .voutn(voutn), .sample(sample)
  );

endmodule
