// Behavioural 2/3-chain divider, fitted to the divider bench.
`timescale 1fs/1fs

module behavioural_divider #(
  parameter int SAMPLE_COUNT = 20,  // VCO periods after the output edge at which p is read
  parameter int HIGH_COUNT   = 12,  // VCO periods that div stays high
  parameter real DELAY_FS    = 0.0  // from the clk edge that ends a cycle to div
) (
  input  logic       clk,
  input  logic       enable,
  input  logic [3:0] program_word,
  output logic       div
);

  integer count   = 0;
  integer modulus = 32;

  initial div = 1'b0;

  always @(posedge clk) if (enable) begin
    count = count + 1;
    if (count == SAMPLE_COUNT) modulus = 16 + program_word;
    if (count == HIGH_COUNT) div <= #(DELAY_FS) 1'b0;
    if (count >= modulus) begin
      count   = 0;
      modulus = 32;
      div <= #(DELAY_FS) 1'b1;
    end
  end

endmodule
