// =============================================================================
// sign_choice.sv    phase loop's next state by the word's sign
// =============================================================================
`timescale 1ps/1ps
// Kept whole through synthesis, so that the sign, which arrives last, passes
// two multiplexers and no logic that the optimiser would merge into them.
(* keep_hierarchy *)
module sign_choice #(
  parameter int WIDTH = 42
) (
  input  logic             positive,
  input  logic             negative,
  input  logic [WIDTH-1:0] when_positive,
  input  logic [WIDTH-1:0] when_negative,
  input  logic [WIDTH-1:0] when_level,
  output logic [WIDTH-1:0] chosen
);

  assign chosen = positive ? when_positive : negative ? when_negative : when_level;

endmodule
