// ---------------------------------------------------------------------------
// gemlin_toggle_sync.sv    Toggle to pulse across clock domains
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module gemlin_toggle_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic pulse,
  output logic ready
);

  logic       synced;
  logic       last;
  logic [1:0] age;

  gemlin_sync u_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (toggle),
    .q     (synced)
  );

  // The receiver follows the toggle for three cycles after reset before it
  // reports edges, because the two sides can leave reset at different times.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last <= 1'b0;
      age  <= 2'd0;
    end else begin
      last <= synced;
      if (!ready)
        age <= age + 2'd1;
    end

  assign ready = (age == 2'd3);
  assign pulse = ready && (synced != last);

endmodule
