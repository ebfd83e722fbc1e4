// Behavioural DTC: delay of t0 plus code times the LSB, fitted to the DTC bench.
`timescale 1fs/1fs

module behavioural_dtc #(
  parameter real T0_FS  = 60000.0,
  parameter real LSB_FS = 1100.0
) (
  input  logic       div,
  input  logic [7:0] code,
  output logic       divd
);

  real delay_fs;

  initial divd = 1'b0;

  always @(posedge div) begin
    delay_fs = T0_FS + code * LSB_FS;
    divd <= #(delay_fs) 1'b1;
  end

  always @(negedge div) divd <= #(T0_FS) 1'b0;

endmodule
