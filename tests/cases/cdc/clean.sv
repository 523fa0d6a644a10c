// ---------------------------------------------------------------------------
// clean.sv    Two clock domains crossed through synchronisers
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

module level_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule

module clean (
  input  logic       hclk,
  input  logic       hrst_n,
  input  logic [3:0] wdata,
  input  logic       wr,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [1:0] s,
  output logic [3:0] rdata,
  output logic [3:0] count
);

  // -------------------------------------------------------------------------
  // Resets and divided clock
  // -------------------------------------------------------------------------

  logic host_rst_n;
  logic ref_rst_n;
  logic half;

  reset_sync u_host_reset (.clk(hclk),    .arst_n(hrst_n), .rst_n(host_rst_n));
  reset_sync u_ref_reset  (.clk(ref_clk), .arst_n(rst_n),  .rst_n(ref_rst_n));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      half <= 1'b0;
    else
      half <= !half;

  // -------------------------------------------------------------------------
  // Host registers
  // -------------------------------------------------------------------------

  logic [3:0] level;
  logic       toggle;
  logic [3:0] count_h;

  always_ff @(posedge hclk or negedge host_rst_n)
    if (!host_rst_n) begin
      level  <= 4'd0;
      toggle <= 1'b0;
    end else if (wr) begin
      level  <= wdata;
      toggle <= toggle ^ wdata[0];
    end

  level_sync #(.WIDTH(4)) u_status (.clk(hclk), .rst_n(host_rst_n), .d(count), .q(count_h));

  assign rdata = count_h;

  // -------------------------------------------------------------------------
  // Divided domain
  // -------------------------------------------------------------------------

  logic [3:0] level_q;
  logic       toggle_q;
  logic       last;
  logic [1:0] s_q;

  level_sync #(.WIDTH(4)) u_level  (.clk(half), .rst_n(ref_rst_n), .d(level),  .q(level_q));
  level_sync              u_toggle (.clk(half), .rst_n(ref_rst_n), .d(toggle), .q(toggle_q));
  level_sync #(.WIDTH(2)) u_inputs (.clk(half), .rst_n(ref_rst_n), .d(s),      .q(s_q));

  always_ff @(posedge half or negedge ref_rst_n)
    if (!ref_rst_n) begin
      last  <= 1'b0;
      count <= 4'd0;
    end else begin
      last <= toggle_q;
      if (toggle_q != last)
        count <= count + level_q + {2'd0, s_q};
    end

endmodule
