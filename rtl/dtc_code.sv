// DTC code that delays a divider edge by its residue times the DTC gain, with a noise-shaped dither.
`timescale 1ps/1ps

module dtc_code (
  input  logic [13:0] gain,        // codes per VCO period, unsigned 8.6
  input  logic [23:0] residue,     // 0 <= r < 1, unsigned 0.24
  input  logic [7:0]  dither,      // fraction carried from the last code, unsigned 0.8
  output logic [7:0]  code,
  output logic [7:0]  dither_next
);

  logic [37:0] product;
  logic [16:0] total;

  // Product, dither and floor
  // The fraction that the floor drops is carried into the next code, so the
  // quantization error is first-order shaped and leaves the low-frequency
  // spur alone. Only a product near full scale with a carried fraction can
  // pass 255, and that code is clamped.
  assign product     = gain * residue;
  assign total       = {1'b0, product[37:22]} + {9'd0, dither};
  assign code        = total[16] ? 8'd255 : total[15:8];
  assign dither_next = total[7:0];

endmodule
