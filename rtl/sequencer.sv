// =============================================================================
// sequencer.sv         wake-up sequencer of the sampling stage
// =============================================================================
module sequencer #(
    parameter int BIAS_CYCLES   = 2,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic clk,
    input  logic pd,
    output logic bias_pd,
    output logic clk_en,
    output logic ready
);

  localparam int LAST  = BIAS_CYCLES + SETTLE_CYCLES;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             release_meta;
  logic             release_held;
  logic [WIDTH-1:0] count;

  // Every flop changes on the falling edge of clk, so clk_en is half a
  // period old when the clock generator samples it on the rising edge.

  // release synchroniser
  // pd sets both stages at once; only its fall waits for two clock edges.
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      release_meta <= 1'b1;
      release_held <= 1'b1;
    end else begin
      release_meta <= 1'b0;
      release_held <= release_meta;
    end

  assign bias_pd = release_held;

  // bias and settle counts
  // The count holds at zero until the release has passed the synchroniser,
  // so these flops never leave reset with a new value on their inputs.
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      count  <= '0;
      clk_en <= 1'b0;
      ready  <= 1'b0;
    end else if (!release_held) begin
      if (count != WIDTH'(LAST)) count <= count + 1'b1;
      clk_en <= count >= WIDTH'(BIAS_CYCLES - 1);
      ready  <= count >= WIDTH'(LAST - 1);
    end

endmodule
