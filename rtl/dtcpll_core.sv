// Modulator and DTC code of the fractional-N loop, clocked by REF.
`timescale 1ps/1ps

module dtcpll_core (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic [23:0] frac,   // fractional word a x 2^24
  input  logic [13:0] gain,   // DTC gain g, codes per VCO period, unsigned 8.6
  output logic [3:0]  p,      // divider program, modulus 16 + p
  output logic [7:0]  code    // DTC code for the next divider edge
);

  localparam int RESET_STAGES = 2;  // REF rising edges from rst_n release to the first step
  localparam int LAUNCH_DEPTH = 1;  // REF falling edges from an accumulator step to its p and code

  localparam logic [3:0] PROGRAM_BASE = 4'd9;  // modulus 25

  // RESET SYNCHRONISER
  logic [RESET_STAGES-1:0] reset_chain;
  logic                    reset_n;

  always_ff @(posedge \ref or negedge rst_n)
    if (!rst_n)
      reset_chain <= '0;
    else
      reset_chain <= {reset_chain[RESET_STAGES-2:0], 1'b1};

  assign reset_n = reset_chain[RESET_STAGES-1];

  // MODULATOR
  logic        carry;
  logic [23:0] residue;

  modulator modulator (
    .clock   (\ref ),
    .reset_n (reset_n),
    .frac    (frac),
    .carry   (carry),
    .residue (residue)
  );

  // DTC CODE
  logic [7:0] code_next;

  dtc_code dtc_code (
    .gain    (gain),
    .residue (residue),
    .code    (code_next)
  );

  // LAUNCH ON THE FALLING EDGE
  // The MMD reads p late in the cycle that began near the rising edge, and the
  // code must settle in the DTC before the next divider edge, so both leave
  // half a REF period after the step that made them.
  logic [3:0] program_stage [LAUNCH_DEPTH];
  logic [7:0] code_stage    [LAUNCH_DEPTH];

  always_ff @(negedge \ref or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < LAUNCH_DEPTH; i++) begin
        program_stage[i] <= PROGRAM_BASE;
        code_stage[i]    <= 8'd0;
      end
    end else begin
      program_stage[0] <= PROGRAM_BASE + 4'(carry);
      code_stage[0]    <= code_next;
      for (int i = 1; i < LAUNCH_DEPTH; i++) begin
        program_stage[i] <= program_stage[i-1];
        code_stage[i]    <= code_stage[i-1];
      end
    end

  assign p    = program_stage[LAUNCH_DEPTH-1];
  assign code = code_stage[LAUNCH_DEPTH-1];

endmodule
