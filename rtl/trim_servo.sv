// Servo of the sampler's REF delay trim to a balanced sign.
`timescale 1ps/1ps

module trim_servo (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       load,    // back to the middle code
  input  logic       late,    // 1 = divd late
  output logic [5:0] trim     // higher code delays REF to the sampler more
);

  localparam logic [5:0] TRIM_START = 6'd32;
  localparam int         THRESHOLD  = 8;  // net signs a step, so a pinned sign slews 1 code in 8 cycles

  logic signed [4:0] balance;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      balance <= '0;
      trim    <= TRIM_START;
    end else if (load) begin
      balance <= '0;
      trim    <= TRIM_START;
    end else if (!enable) begin
      balance <= '0;
    end else if (late && balance == THRESHOLD - 1) begin
      balance <= '0;
      if (trim != 6'd63)
        trim <= trim + 1'b1;
    end else if (!late && balance == -(THRESHOLD - 1)) begin
      balance <= '0;
      if (trim != 6'd0)
        trim <= trim - 1'b1;
    end else
      balance <= late ? balance + 5'sd1 : balance - 5'sd1;

endmodule
