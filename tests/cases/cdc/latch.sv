// ---------------------------------------------------------------------------
// latch.sv    Level-sensitive latch on the host side
// ---------------------------------------------------------------------------

module latch (
  input  logic       hclk,
  input  logic       wr,
  input  logic [3:0] wdata,
  output logic [3:0] level
);

  always_latch
    if (wr)
      level <= wdata;

endmodule
