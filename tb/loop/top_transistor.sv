// Loop bench top for the all-transistor run: the RTL core with SSC, and the edge log.
`timescale 1fs/1fs

module top_transistor #(
  parameter int FRAC = 10066329,
  parameter int GAIN = 7168,
  parameter int SSC_DEPTH = 2147484,  // 0.5 % of N = 25.6, LSB of the word
  parameter int SSC_HALF = 5000       // REF cycles from top to bottom
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       divd,
  output logic [3:0] program_word,
  output logic [7:0] code
);

  logic [23:0] frac;

  ssc ssc (
    .clock       (ref_clk),
    .reset_n     (rst_n),
    .clear       (1'b0),
    .enable      (1'b1),
    .word        (24'(FRAC)),
    .depth       (22'(SSC_DEPTH)),
    .half_period (14'(SSC_HALF)),
    .frac        (frac)
  );

  dtcpll_core core (ref_clk, rst_n, frac, 14'(GAIN), program_word, code);

  // The VCO edges are not brought in: an 8 GHz input stopped the
  // co-simulation on time steps too small, so the bench counts VCO periods
  // from the divider edge times instead.
  monitor monitor (ref_clk, div, divd, 1'b0, program_word, code);

endmodule
