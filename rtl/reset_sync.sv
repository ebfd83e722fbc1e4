// Reset with asynchronous assertion and release on the clock.
`timescale 1ps/1ps

module reset_sync
  import dtcpll_pkg::*;
(
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic [RESET_STAGES-1:0] chain;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      chain <= '0;
    else
      chain <= {chain[RESET_STAGES-2:0], 1'b1};

  assign reset_n = chain[RESET_STAGES-1];

endmodule
