// ---------------------------------------------------------------------------
// direct.sv    Host level read by the reference domain unsynchronised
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

module direct (
  input  logic       hclk,
  input  logic       hrst_n,
  input  logic [3:0] wdata,
  input  logic       wr,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [3:0] count
);

  logic       host_rst_n;
  logic       ref_rst_n;
  logic [3:0] level;

  reset_sync u_host_reset (.clk(hclk),    .arst_n(hrst_n), .rst_n(host_rst_n));
  reset_sync u_ref_reset  (.clk(ref_clk), .arst_n(rst_n),  .rst_n(ref_rst_n));

  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n)
      level <= 4'd0;
    else if (wr)
      level <= wdata;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      count <= 4'd0;
    else if (level[0])
      count <= count + 4'd1;

endmodule
