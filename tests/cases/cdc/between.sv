// ---------------------------------------------------------------------------
// between.sv    Logic between the two stages of a synchroniser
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

module gated_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta && enable;
    end

endmodule

module between (
  input  logic hclk,
  input  logic hrst_n,
  input  logic wr,
  input  logic ref_clk,
  input  logic rst_n,
  output logic busy
);

  logic host_rst_n;
  logic ref_rst_n;
  logic request;
  logic enable;

  reset_sync u_host_reset (.clk(hclk),    .arst_n(hrst_n), .rst_n(host_rst_n));
  reset_sync u_ref_reset  (.clk(ref_clk), .arst_n(rst_n),  .rst_n(ref_rst_n));

  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n)
      request <= 1'b0;
    else
      request <= wr;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      enable <= 1'b0;
    else
      enable <= 1'b1;

  gated_sync u_request (.clk(ref_clk), .rst_n(ref_rst_n), .enable(enable), .d(request), .q(busy));

endmodule
