// Loop bench top with every block behavioural but the RTL core.
`timescale 1fs/1fs

module top_behavioural #(
  parameter int  FRAC     = 10066329,  // a = 0.6
  parameter int  GAIN     = 7168,      // g = 112.0
  parameter real T0_FS    = 60000.0,
  parameter real LSB_FS   = 1100.0,
  parameter real RESET_FS = 18000.0,
  parameter real PERIOD_FS = 3200000.0
) (
  input  logic rst_n,
  input  logic clk,
  input  logic enable,
  output logic up,
  output logic dn
);

  logic [3:0] program_word;
  logic [7:0] code;
  logic       div, divd;
  logic       ref_clk = 1'b0;

  // REFERENCE
  // The reference is made here, not bridged in from an analog source, because
  // an analog event landing within a femtosecond of an internal one was lost
  // by the co-simulation in this deck.
  initial #(PERIOD_FS / 2.0) forever #(PERIOD_FS / 2.0) ref_clk = ~ref_clk;

  dtcpll_core core (ref_clk, rst_n, 24'(FRAC), 14'(GAIN), program_word, code);

  behavioural_divider divider (.clk(clk), .enable(enable), .program_word(program_word), .div(div));

  behavioural_dtc #(.T0_FS(T0_FS), .LSB_FS(LSB_FS)) dtc (.div(div), .code(code), .divd(divd));

  behavioural_pfd #(.RESET_FS(RESET_FS)) pfd (.ref_clk(ref_clk), .divd(divd), .up(up), .dn(dn));

  monitor monitor (ref_clk, div, divd, clk, program_word, code);

endmodule
