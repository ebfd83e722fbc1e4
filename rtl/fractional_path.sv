// Modulator, DTC code and their launch to the divider and DTC on REF's falling edge.
`timescale 1ps/1ps

module fractional_path
  import dtcpll_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,    // low holds accumulator and dither at zero
  input  logic        search,    // modulus 26 and code 0 while the bands are counted
  input  logic [23:0] frac,
  input  logic [13:0] gain,
  output logic [3:0]  p,
  output logic [7:0]  code,
  output logic [23:0] residue
);

  // MODULATOR
  logic carry;

  modulator modulator (
    .clock   (clock),
    .reset_n (reset_n),
    .enable  (enable),
    .frac    (frac),
    .carry   (carry),
    .residue (residue)
  );

  // DTC CODE AND DITHER
  logic [7:0]        code_next;
  logic signed [9:0] carried;
  logic signed [9:0] carried_next;
  logic [15:0]       noise;

  dtc_code dtc_code (
    .gain         (gain),
    .residue      (residue),
    .carried      (carried),
    .random       (noise[7:0]),
    .code         (code_next),
    .carried_next (carried_next)
  );

  // x^16 + x^14 + x^13 + x^11 + 1, stepped with the accumulator
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      carried <= '0;
      noise   <= NOISE_SEED;
    end else if (!enable) begin
      carried <= '0;
      noise   <= NOISE_SEED;
    end else begin
      carried <= carried_next;
      noise   <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    end

  // LAUNCH ON THE FALLING EDGE
  // The MMD reads p late in the cycle that began near the rising edge, and the
  // code must settle in the DTC before the next divider edge, so both leave
  // half a REF period after the step that made them.
  logic [3:0] program_stage [LAUNCH_DEPTH];
  logic [7:0] code_stage    [LAUNCH_DEPTH];

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < LAUNCH_DEPTH; i++)
        program_stage[i] <= PROGRAM_BASE;
    end else begin
      program_stage[0] <= search ? PROGRAM_SEARCH : PROGRAM_BASE + 4'(carry);
      for (int i = 1; i < LAUNCH_DEPTH; i++)
        program_stage[i] <= program_stage[i-1];
    end

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < LAUNCH_DEPTH; i++)
        code_stage[i] <= 8'd0;
    end else begin
      code_stage[0] <= search ? 8'd0 : code_next;
      for (int i = 1; i < LAUNCH_DEPTH; i++)
        code_stage[i] <= code_stage[i-1];
    end

  assign p    = program_stage[LAUNCH_DEPTH-1];
  assign code = code_stage[LAUNCH_DEPTH-1];

endmodule
