// Loop bench top for the all-transistor run: the RTL core and the edge log.
`timescale 1fs/1fs

module top_transistor #(
  parameter int FRAC = 10066329,
  parameter int GAIN = 7168
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       divd,
  output logic [3:0] program_word,
  output logic [7:0] code
);

  dtcpll_core core (ref_clk, rst_n, 24'(FRAC), 14'(GAIN), program_word, code);

  // The VCO edges are not brought in: an 8 GHz input stopped the
  // co-simulation on time steps too small, so the bench counts VCO periods
  // from the divider edge times instead.
  monitor monitor (ref_clk, div, divd, 1'b0, program_word, code);

endmodule
