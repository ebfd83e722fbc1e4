// Sign-sign LMS on the DTC gain, with the flag for a DTC span too short for it.
`timescale 1ps/1ps

module lms
  import dtcpll_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        load,        // g back to its start value
  input  logic [13:0] start,       // unsigned 8.6
  input  logic [2:0]  mu_shift,    // mu = 2^-mu_shift codes
  input  logic        late,        // sign of edge k, 1 = divd late
  input  logic [23:0] residue,     // r_k of the same edge
  output logic [13:0] gain,
  output logic        range_flag   // one cycle when the leaky count reaches its limit
);

  localparam logic [13:0] GAIN_TOP     = 14'h3FFF;
  localparam logic [13:0] NEAR_TOP     = GAIN_TOP - 14'd64;  // one code below full scale
  localparam int          RANGE_CYCLES = 256;
  localparam logic [13:0] GAIN_TYPICAL = 14'd7168;                // 112 codes

  // UPDATE
  // g <- g - mu s sgn(r - 1/2): a late edge with r above one half means too
  // much gain. A residue of exactly one half carries no gradient.
  logic [13:0] mu;
  logic        high;
  logic        middle;
  logic        raise;

  assign mu     = 14'd1 << (GAIN_FRACTION_BITS - mu_shift);
  assign high   = residue[23];
  assign middle = residue == 24'h800000;
  assign raise  = late ^ high;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      gain <= GAIN_TYPICAL;
    else if (load)
      gain <= start;
    else if (enable && !middle) begin
      if (raise)
        gain <= (gain > GAIN_TOP - mu) ? GAIN_TOP : gain + mu;
      else
        gain <= (gain < mu) ? 14'd0 : gain - mu;
    end

  // RANGE FLAG
  // A leaky count rather than a run of cycles at full scale, because one sign
  // that steps g down would restart a run and hide a pinned gain.
  logic [8:0] near_count;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      near_count <= '0;
      range_flag <= 1'b0;
    end else begin
      range_flag <= 1'b0;
      if (!enable)
        near_count <= '0;
      else if (gain >= NEAR_TOP) begin
        if (near_count == RANGE_CYCLES - 1) begin
          near_count <= '0;
          range_flag <= 1'b1;
        end else
          near_count <= near_count + 1'b1;
      end else if (near_count != 0)
        near_count <= near_count - 1'b1;
    end

endmodule
