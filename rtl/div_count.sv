// Count of divider edges over fixed REF windows, from a Gray counter clocked by div.
`timescale 1ps/1ps

module div_count
  import dtcpll_pkg::*;
#(
  parameter int WINDOW      = COUNT_WINDOW,  // REF cycles a count
  parameter int LONG_WINDOW = KVCO_WINDOW    // REF cycles a count opened with long_window
) (
  input  logic                  clock,
  input  logic                  reset_n,
  input  logic                  div,
  input  logic                  restart,      // start a window on this cycle's edge
  input  logic                  long_window,  // with restart: the window is LONG_WINDOW cycles
  output logic [COUNT_BITS-1:0] count,
  output logic                  done      // count is new
);

  // DIV DOMAIN
  // Only the Gray register crosses, and one of its bits changes an edge, so a
  // REF edge that lands on a div edge reads one of two adjacent counts.
  logic [1:0]            div_reset_chain;
  logic                  div_reset_n;
  logic [COUNT_BITS-1:0] div_binary;
  logic [COUNT_BITS-1:0] div_gray;
  logic [COUNT_BITS-1:0] div_next;

  always_ff @(posedge div or negedge reset_n)
    if (!reset_n)
      div_reset_chain <= 2'b00;
    else
      div_reset_chain <= {div_reset_chain[0], 1'b1};

  assign div_reset_n = div_reset_chain[1];
  assign div_next    = div_binary + 1'b1;

  always_ff @(posedge div or negedge div_reset_n)
    if (!div_reset_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_next;
      div_gray   <= div_next ^ (div_next >> 1);
    end

  // CROSSING INTO REF
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] edges;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end

  for (genvar i = 0; i < COUNT_BITS; i++) begin : to_binary
    assign edges[i] = ^(gray_sync >> i);
  end

  // WINDOWS
  // Windows follow one another, each closing snapshot opening the next, and
  // keep the length of the window that the last restart opened.
  localparam int PHASE_BITS = $clog2(WINDOW > LONG_WINDOW ? WINDOW : LONG_WINDOW);

  logic [PHASE_BITS-1:0] phase;
  logic [PHASE_BITS-1:0] last_phase;
  logic                  long_run;
  logic [COUNT_BITS-1:0] base;

  assign last_phase = long_run ? PHASE_BITS'(LONG_WINDOW - 1) : PHASE_BITS'(WINDOW - 1);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase    <= '0;
      long_run <= 1'b0;
      base     <= '0;
      count    <= '0;
      done     <= 1'b0;
    end else begin
      done <= 1'b0;
      if (restart) begin
        phase    <= '0;
        long_run <= long_window;
        base     <= edges;
      end else if (phase == last_phase) begin
        phase <= '0;
        base  <= edges;
        count <= edges - base;
        done  <= 1'b1;
      end else begin
        phase <= phase + 1'b1;
      end
    end

endmodule
