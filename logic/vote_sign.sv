// =============================================================================
// vote_sign.sv    sign of a word's late less early votes
// =============================================================================
`timescale 1ps/1ps
// Sums of votes are thermometer codes: bit j of a sum over -n to n is set
// when the sum is at least j - n + 1, and two sums combine by AND-OR terms.
// Kept whole through synthesis, so that the sums map alone and no later
// logic is merged into them.
(* keep_hierarchy *)
module vote_sign (
  input  logic [15:0] late_bits,
  input  logic [15:0] early_bits,
  output logic        positive,
  output logic        negative
);

  // a + b at least k, each over -n to n
  function automatic logic sum_at_least(input logic [31:0] a, input logic [31:0] b,
                                        input int n, input int k);
    logic at;
    logic a_at, b_at;
    at = 1'b0;
    for (int i = -n; i <= n; i++) begin
      a_at = (i <= -n)     ? 1'b1 : (i > n)     ? 1'b0 : a[i + n - 1];
      b_at = (k - i <= -n) ? 1'b1 : (k - i > n) ? 1'b0 : b[k - i + n - 1];
      at   = at | (a_at & b_at);
    end
    return at;
  endfunction

  // a + b over -2n to 2n
  function automatic logic [31:0] at_least_sum(input logic [31:0] a, input logic [31:0] b,
                                               input int n);
    logic [31:0] sum;
    sum = '0;
    for (int k = 1 - 2*n; k <= 2*n; k++) sum[k + 2*n - 1] = sum_at_least(a, b, n, k);
    return sum;
  endfunction

  logic [15:0][31:0] single_at;
  logic [7:0][31:0]  pair_at;
  logic [3:0][31:0]  quad_at;
  logic [1:0][31:0]  octet_at;

  always_comb begin
    for (int i = 0; i < 16; i++) single_at[i] = {30'd0, late_bits[i], !early_bits[i]};
    for (int i = 0; i < 8; i++)  pair_at[i]  = at_least_sum(single_at[2*i], single_at[2*i + 1], 1);
    for (int i = 0; i < 4; i++)  quad_at[i]  = at_least_sum(pair_at[2*i],   pair_at[2*i + 1],   2);
    for (int i = 0; i < 2; i++)  octet_at[i] = at_least_sum(quad_at[2*i],   quad_at[2*i + 1],   4);
  end

  assign positive =  sum_at_least(octet_at[0], octet_at[1], 8, 1);
  assign negative = !sum_at_least(octet_at[0], octet_at[1], 8, 0);

endmodule
