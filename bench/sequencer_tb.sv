// =============================================================================
// sequencer_tb.sv      self-checking bench of the sequencer around the model
// =============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD  = 200.0;
  localparam real VDD     = 1.2;
  localparam real DIFF    = 0.25;  // DC input, differential
  localparam real BAND    = 1e-3;  // settled within 1 mV
  localparam int  LATEST  = 20;    // ready within 20 cycles of the release

  real  vinp, vinn, vdd, voutp, voutn;
  logic clk, pd, ready, sample;
  logic running;       // clock allowed to run
  real  settled;       // output after a long wake, the reference
  bit   reference;     // settled has been taken
  int   failures;
  int   edges;         // falling clock edges since the last release
  bit   released;
  int   due;        // edges from the release to ready

  renewsampler dut (
      .vinp(vinp), .vinn(vinn), .vdd(vdd), .clk(clk), .pd(pd), .voutp(voutp), .voutn(voutn),
      .ready(ready), .sample(sample)
  );

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  initial begin
    clk     = 1'b0;
    running = 1'b1;
    forever begin
      #(PERIOD / 2);
      if (running) clk = !clk;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $time, what);
  endtask

  // pd acts at once, with or without a clock
  task automatic assert_pd;
    pd = 1'b1;
    #0.5;
    if (dut.bias_pd !== 1'b1) fail("bias_pd not set at once by pd");
    if (dut.clk_en !== 1'b0) fail("clk_en not cleared at once by pd");
    if (ready !== 1'b0) fail("ready not cleared at once by pd");
  endtask

  task automatic release_pd;
    pd       = 1'b0;
    edges    = 0;
    released = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  always @(negedge clk) if (released) edges++;

  always @(posedge pd) released = 1'b0;

  // ready rises exactly at the end of the count, within 20 cycles
  always @(posedge ready) begin
    if (!released) fail("ready rose while pd was high");
    else begin
      if (edges != due) fail($sformatf("ready rose %0d clock edges after the release, %0d expected",
                                          edges, due));
      if (edges > LATEST) fail("ready later than 20 cycles after the release");
    end
  end

  // every sample flagged ready is settled
  always @(negedge sample) begin
    #1;
    if (ready && reference && (voutp - voutn - settled > BAND || settled - (voutp - voutn) > BAND))
      fail($sformatf("output %.6f V with ready high, settled %.6f V", voutp - voutn, settled));
  end

  // ready stays low while pd is high
  always @(clk) #0.1 if (pd && ready !== 1'b0) fail("ready high while pd is high");

  task automatic wait_ready(input int cycles);
    fork
      begin
        @(posedge ready);
      end
      begin
        #(cycles * PERIOD);
        fail($sformatf("ready not high %0d cycles after the release", cycles));
      end
    join_any
    disable fork;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    due    = 2 + dut.sequencer.BIAS_CYCLES + dut.sequencer.SETTLE_CYCLES;
    failures  = 0;
    reference = 1'b0;
    released  = 1'b0;
    edges     = 0;
    vdd       = VDD;
    vinp      = VDD / 2 + DIFF / 2;
    vinn      = VDD / 2 - DIFF / 2;

    // long wake for the reference
    #(1.3 * PERIOD) assert_pd;
    #(3.4 * PERIOD) release_pd;
    wait_ready(LATEST + 1);
    #(30 * PERIOD);
    settled   = voutp - voutn;
    reference = 1'b1;
    if (settled < DIFF * 10 ** (-0.5 / 20) || settled > DIFF * 10 ** (0.5 / 20))
      fail($sformatf("settled output %.6f V, input %.3f V, outside 0.5 dB", settled, DIFF));

    // long pd pulse, then short pulses
    assert_pd;
    #(10 * PERIOD) release_pd;
    wait_ready(LATEST + 1);
    #(3 * PERIOD) assert_pd;
    #2 release_pd;
    wait_ready(LATEST + 1);
    #(3 * PERIOD) assert_pd;
    #0.5 release_pd;
    wait_ready(LATEST + 1);

    // pd asserted and released at eight points of the clock period
    for (int point = 0; point < 8; point++) begin
      #(3 * PERIOD + point * PERIOD / 8 + 3.1) assert_pd;
      #(2 * PERIOD + point * PERIOD / 8) release_pd;
      wait_ready(LATEST + 1);
    end

    // release during the settle count
    #(2 * PERIOD) assert_pd;
    #(PERIOD) release_pd;
    #(6.3 * PERIOD) assert_pd;
    if (ready !== 1'b0) fail("ready high during the settle count");
    #(1.1 * PERIOD) release_pd;
    wait_ready(LATEST + 1);

    // clock stopped: pd still acts, and the release waits for the clock
    #(2.4 * PERIOD) running = 1'b0;
    #(3 * PERIOD) assert_pd;
    #(4 * PERIOD) release_pd;
    #(30 * PERIOD);
    if (dut.bias_pd !== 1'b1 || dut.clk_en !== 1'b0 || ready !== 1'b0)
      fail("sequencer moved with the clock stopped");
    running = 1'b1;
    edges = 0;
    wait_ready(LATEST + 1);

    // clock stopped while ready, then running again without pd
    #(1.7 * PERIOD) running = 1'b0;
    #(10 * PERIOD) running = 1'b1;
    #(5 * PERIOD);
    if (ready !== 1'b1) fail("ready lost when the clock stopped without pd");

    #(5 * PERIOD);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
