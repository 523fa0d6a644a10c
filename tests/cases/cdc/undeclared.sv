// ---------------------------------------------------------------------------
// undeclared.sv    Top input outside the domain table
// ---------------------------------------------------------------------------

module undeclared (
  input  logic hclk,
  input  logic spare,
  output logic held
);

  always_ff @(posedge hclk)
    held <= spare;

endmodule
