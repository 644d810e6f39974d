// =============================================================================
// reset_synchroniser.sv    asynchronous assert, synchronous release
// =============================================================================
`timescale 1ps/1ps
module reset_synchroniser (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic [1:0] stages;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else        stages <= {stages[0], 1'b1};
  end

  assign reset_n = stages[1];

endmodule
