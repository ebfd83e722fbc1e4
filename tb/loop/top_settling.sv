// Loop bench top for the settling run: behavioural divider, RTL core.
`timescale 1fs/1fs

module top_settling #(
  parameter int FRAC = 10066329,
  parameter int GAIN = 7168,
  parameter int SAMPLE_COUNT = 20,
  parameter int HIGH_COUNT = 12,
  parameter real DELAY_FS = 0.0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clk,
  input  logic       enable,
  input  logic       divd,
  output logic       div,
  output logic [7:0] code
);

  logic [3:0] program_word;

  dtcpll_core core (ref_clk, rst_n, 24'(FRAC), 14'(GAIN), program_word, code);

  behavioural_divider #(
    .SAMPLE_COUNT(SAMPLE_COUNT), .HIGH_COUNT(HIGH_COUNT), .DELAY_FS(DELAY_FS)
  ) divider (.clk(clk), .enable(enable), .program_word(program_word), .div(div));

  monitor monitor (ref_clk, div, divd, clk, program_word, code);

endmodule
