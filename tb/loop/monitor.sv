// Edge log of the loop benches: reference, divider and delayed divider edges.
`timescale 1fs/1fs

module monitor (
  input logic       ref_clk,
  input logic       div,
  input logic       divd,
  input logic       clk,
  input logic [3:0] program_word,
  input logic [7:0] code
);

  integer log_file;
  integer clk_count = 0;
  realtime clk_last = 0;
  realtime clk_period = 0;

  initial log_file = $fopen("edges.txt", "w");

  // ONE LINE AN EDGE
  // Times are in femtoseconds. A divider line carries the VCO periods counted
  // since the previous divider edge and the program that set that cycle.
  always @(posedge ref_clk) $fdisplay(log_file, "R %0t", $time);
  always @(posedge divd)    $fdisplay(log_file, "D %0t", $time);

  // VCO EDGE GAPS
  // The co-simulation has been seen to drop an input edge now and then, so a
  // VCO period half again as long as the one before is logged as a gap.
  always @(posedge clk) begin
    clk_count = clk_count + 1;
    if (clk_period > 0 && $realtime - clk_last > 1.5 * clk_period)
      $fdisplay(log_file, "G %0t", $time);
    if (clk_last > 0) clk_period = $realtime - clk_last;
    clk_last = $realtime;
  end

  always @(posedge div) begin
    $fdisplay(log_file, "V %0t %0d %0d %0d", $time, clk_count, program_word, code);
    clk_count = 0;
    $fflush(log_file);
  end

endmodule
