// Behavioural tri-state PFD with a reset delay.
`timescale 1fs/1fs

module behavioural_pfd #(
  parameter real RESET_FS = 18000.0
) (
  input  logic ref_clk,
  input  logic divd,
  output logic up,
  output logic dn
);

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk) up <= 1'b1;
  always @(posedge divd)    dn <= 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(RESET_FS) 1'b0;
      dn <= #(RESET_FS) 1'b0;
    end

endmodule
