// DTC code that delays a divider edge by its residue times the DTC gain, with a noise-shaped dither.
`timescale 1ps/1ps

module dtc_code (
  input  logic [13:0]       gain,         // codes per VCO period, unsigned 8.6
  input  logic [23:0]       residue,      // 0 <= r < 1, unsigned 0.24
  input  logic signed [9:0] carried,      // error left by the last code, signed 2.8
  input  logic [7:0]        random,       // uniform, unsigned 0.8
  output logic [7:0]        code,
  output logic signed [9:0] carried_next
);

  logic [37:0]        product;
  logic signed [18:0] sum;
  logic signed [18:0] total;
  logic signed [18:0] left;

  // Product, carried error and dithered floor
  // The error of each code is carried into the next, so the code's error is
  // the first difference of the carried error and is first-order shaped. The
  // random offset moves only where the floor falls, so the carried error
  // stays inside one code but no longer repeats with the residue's pattern.
  assign product = gain * residue;
  assign sum     = signed'({3'b000, product[37:22]}) + 19'(carried);
  assign total   = sum + signed'({11'd0, random});

  assign code         = (total < 0) ? 8'd0 : (total >= 19'sd65536) ? 8'd255 : total[15:8];
  assign left         = sum - signed'({3'b000, code, 8'd0});
  assign carried_next = (left > 19'sd511) ? 10'sd511 : (left < -19'sd512) ? -10'sd512 : left[9:0];

endmodule
