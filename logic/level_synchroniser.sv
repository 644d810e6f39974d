// =============================================================================
// level_synchroniser.sv    two-flop synchroniser for a level
// =============================================================================
`timescale 1ps/1ps
module level_synchroniser #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clock,
  input  logic reset_n,
  input  logic level_in,
  output logic level_out
);

  logic [1:0] stages;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) stages <= {2{RESET_VALUE}};
    else          stages <= {stages[0], level_in};
  end

  assign level_out = stages[1];

endmodule
