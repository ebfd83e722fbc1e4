// Servo of the sampler's REF delay trim to a balanced sign in both halves of the residue.
`timescale 1ps/1ps

module trim_servo
  import dtcpll_pkg::*;
(
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       load,    // back to the middle code
  input  logic       late,    // 1 = divd late
  input  logic       upper,   // the edge's residue is one half or more
  output logic [5:0] trim     // higher code delays REF to the sampler more
);

  localparam logic [5:0] TRIM_START = 6'd32;
  localparam int         BITS       = $clog2(TRIM_THRESHOLD + 1) + 1;

  typedef logic signed [BITS-1:0] balance_t;

  localparam balance_t FULL = balance_t'(TRIM_THRESHOLD);

  // BALANCE IN EACH HALF
  // A DTC gain error makes the two halves lean opposite ways, which is LMS's
  // gradient, so the trim steps only when both halves lean the same way. Each
  // balance saturates at the threshold and both restart after a step.
  balance_t lower_balance;
  balance_t upper_balance;
  balance_t lower_next;
  balance_t upper_next;

  function automatic balance_t moved(input balance_t balance, input logic sign_late);
    if (sign_late)
      return (balance == FULL) ? balance : balance + balance_t'(1);
    else
      return (balance == -FULL) ? balance : balance - balance_t'(1);
  endfunction

  assign lower_next = upper ? lower_balance : moved(lower_balance, late);
  assign upper_next = upper ? moved(upper_balance, late) : upper_balance;

  // STEP
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lower_balance <= '0;
      upper_balance <= '0;
      trim          <= TRIM_START;
    end else if (load) begin
      lower_balance <= '0;
      upper_balance <= '0;
      trim          <= TRIM_START;
    end else if (!enable) begin
      lower_balance <= '0;
      upper_balance <= '0;
    end else if (lower_next == FULL && upper_next == FULL) begin
      lower_balance <= '0;
      upper_balance <= '0;
      if (trim != 6'd63)
        trim <= trim + 1'b1;
    end else if (lower_next == -FULL && upper_next == -FULL) begin
      lower_balance <= '0;
      upper_balance <= '0;
      if (trim != 6'd0)
        trim <= trim - 1'b1;
    end else begin
      lower_balance <= lower_next;
      upper_balance <= upper_next;
    end

endmodule
