// DTC code that delays a divider edge by its residue times the DTC gain.
`timescale 1ps/1ps

module dtc_code (
  input  logic [13:0] gain,     // codes per VCO period, unsigned 8.6
  input  logic [23:0] residue,  // 0 <= r < 1, unsigned 0.24
  output logic [7:0]  code
);

  localparam int FRACTION_BITS = 6 + 24;

  logic [37:0] product;

  // Product and floor
  // The largest product is 16383 x (2^24 - 1), just under 256 x 2^30, so the
  // floor never exceeds 255 and needs no clamp while nothing is added to it.
  assign product = gain * residue;
  assign code    = product[37:FRACTION_BITS];

endmodule
