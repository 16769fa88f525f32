// =============================================================================
// sequencer_reset_tb.sv    unknown outputs of the sequencer after pd
// =============================================================================
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 200.0;

  logic clk, pd, running;
  logic bias_pd, clk_en, ready;
  int   unknown, checks;

  sequencer dut (.clk(clk), .pd(pd), .bias_pd(bias_pd), .clk_en(clk_en), .ready(ready));

  // Flops power up unknown and pd is unknown until the first drive, as at a
  // supply ramp. Only what follows the assertion of pd is judged.
  initial begin
    clk     = 1'b0;
    running = 1'b1;
    forever begin
      #(PERIOD / 2) if (running) clk = !clk;
    end
  end

  task automatic check(input string where);
    checks++;
    if ((^{bias_pd, clk_en, ready}) === 1'bx) begin
      unknown++;
      $display("unknown output %s at %0t: bias_pd %b clk_en %b ready %b", where, $time, bias_pd,
               clk_en, ready);
    end
  endtask

  initial begin
    unknown = 0;
    checks  = 0;

    // pd asserted with the clock running, from unknown flops
    #(3.3 * PERIOD) pd = 1'b1;
    #1 check("just after pd");
    repeat (4) @(clk) #1 check("pd high, clock running");

    // released, then through the settle count
    #(0.37 * PERIOD) pd = 1'b0;
    repeat (40) @(clk) #1 check("after the release");

    // asserted again with the clock stopped
    running = 1'b0;
    #(2.1 * PERIOD) pd = 1'b1;
    #1 check("pd with the clock stopped");
    #(5 * PERIOD) check("clock stopped, pd high");
    pd = 1'b0;
    #(5 * PERIOD) check("released, clock stopped");
    running = 1'b1;
    repeat (30) @(clk) #1 check("clock running again");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
