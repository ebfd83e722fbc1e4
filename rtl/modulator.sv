// First-order delta-sigma accumulator that picks the divider modulus each REF cycle.
`timescale 1ps/1ps

module modulator (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,   // low holds the accumulator at zero
  input  logic [23:0] frac,
  output logic        carry,    // modulus 26 for this divider cycle
  output logic [23:0] residue   // lead of the next divider edge, in VCO periods x 2^24
);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      {carry, residue} <= 25'd0;
    else if (!enable)
      {carry, residue} <= 25'd0;
    else
      {carry, residue} <= residue + frac;

endmodule
