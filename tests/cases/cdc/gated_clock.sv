// ---------------------------------------------------------------------------
// gated_clock.sv    Flop on a clock gated by logic
// ---------------------------------------------------------------------------

module gated_clock (
  input  logic       hclk,
  input  logic       hrst_n,
  input  logic       wr,
  input  logic [3:0] wdata,
  output logic [3:0] level
);

  always_ff @(posedge (hclk & wr))
    level <= wdata;

endmodule
