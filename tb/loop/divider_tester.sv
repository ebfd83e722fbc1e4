// Divider fit stimulus: raise asks for p = 10 instead of 9 at set clk periods before chosen cycle ends.
`timescale 1fs/1fs

module divider_tester #(
  parameter int  FIRST_CYCLE  = 3,       // counted div rises before the first tested cycle
  parameter int  TESTS        = 5,
  parameter int  FIRST_OFFSET = 1,       // whole clk periods before the cycle's last clk rise, a half added
  parameter int  MODULUS      = 25,
  parameter int  HOLD_AFTER   = 2,       // clk falls that raise outlasts the cycle's last clk rise, less a half
  parameter real START_FS     = 1.0e6    // div rises before this are not counted
) (
  input  logic       clk,
  input  logic       div,
  output logic       raise
);

  integer log_file;
  integer cycle = 0;          // counted div rises
  integer count = 0;          // clk rises since the last div rise
  integer held  = 0;
  integer test  = -1;         // test of the current cycle, -1 for a plain cycle

  initial begin
    raise = 1'b0;
    log_file = $fopen("divider.txt", "w");
  end

  // CYCLE LOG
  // A line a div rise: its time in femtoseconds, the clk rises of the cycle
  // it ends and the test that cycle carried (-1 for none). A line a change of
  // p: its time and its test.
  always @(posedge div) if ($realtime >= START_FS) begin
    $fdisplay(log_file, "C %0t %0d %0d", $time, count, test);
    $fflush(log_file);
    cycle = cycle + 1;
    count = 0;
    test = (cycle >= FIRST_CYCLE && cycle - FIRST_CYCLE < TESTS) ? cycle - FIRST_CYCLE : -1;
  end

  always @(posedge clk) count = count + 1;

  // The change falls on the clk fall that lies FIRST_OFFSET + test + 1/2
  // periods before the cycle's last clk rise, so it sits half a period from
  // both clk rises around it. It ends HOLD_AFTER - 1/2 periods after that
  // rise, early in the next cycle, which is then tested in its turn.
  always @(negedge clk) begin
    if (held > 0) begin
      held = held - 1;
      if (held == 0) raise <= 1'b0;
    end
    if (test >= 0 && count == MODULUS - 1 - FIRST_OFFSET - test) begin
      $fdisplay(log_file, "P %0t %0d", $time, test);
      raise <= 1'b1;
      held = FIRST_OFFSET + test + HOLD_AFTER;
    end
  end

endmodule
