// Modulator and DTC code of the fractional-N loop, clocked by REF.
`timescale 1ps/1ps

module dtcpll_core
  import dtcpll_pkg::*;
(
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic [23:0] frac,   // fractional word a x 2^24
  input  logic [13:0] gain,   // DTC gain g, codes per VCO period, unsigned 8.6
  output logic [3:0]  p,      // divider program, modulus 16 + p
  output logic [7:0]  code    // DTC code for the next divider edge
);

  // RESET SYNCHRONISER
  logic reset_n;

  reset_sync reset_sync (
    .clock   (\ref ),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  // MODULATOR AND DTC CODE
  logic [23:0] residue;

  fractional_path path (
    .clock   (\ref ),
    .reset_n (reset_n),
    .enable  (1'b1),
    .search  (1'b0),
    .frac    (frac),
    .gain    (gain),
    .p       (p),
    .code    (code),
    .residue (residue)
  );

endmodule
