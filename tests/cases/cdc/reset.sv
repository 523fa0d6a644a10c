// ---------------------------------------------------------------------------
// reset.sv    Asynchronous resets that bypass their synchroniser
// ---------------------------------------------------------------------------

module reset_sync (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic meta;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end

endmodule

module reset (
  input  logic       hclk,
  input  logic       hrst_n,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [3:0] count,
  output logic [3:0] ticks
);

  logic host_rst_n;

  reset_sync u_host_reset (.clk(hclk), .arst_n(hrst_n), .rst_n(host_rst_n));

  // raw reset on a counter
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      count <= 4'd0;
    else
      count <= count + 4'd1;

  // host reset on the reference domain
  always_ff @(posedge ref_clk or negedge host_rst_n)
    if (!host_rst_n)
      ticks <= 4'd0;
    else
      ticks <= ticks + 4'd1;

endmodule
