// Down-spread triangle on the frequency word.
`timescale 1ps/1ps

module ssc (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        clear,        // back to the top at once
  input  logic        enable,       // low finishes the period, then stops at the top
  input  logic [23:0] word,         // top of the triangle
  input  logic [21:0] depth,        // spread, LSB of the word
  input  logic [13:0] half_period,  // REF cycles from top to bottom
  output logic [23:0] frac
);

  localparam int STEP_FRACTION_BITS = 8;
  localparam int DIVIDEND_BITS      = 23 + STEP_FRACTION_BITS;

  typedef enum logic [1:0] {IDLE, DIVIDE, DOWN, UP} state_t;

  state_t                  state;
  logic [21:0]             bottom;     // depth in use, no deeper than the word
  logic [13:0]             half;       // half period in use
  logic [DIVIDEND_BITS-1:0] quotient;
  logic [14:0]             remainder;
  logic [4:0]              bit_count;
  logic [13:0]             phase;
  logic [30:0]             offset;     // below the top, 23.8
  logic [21:0]             depth_used;

  assign depth_used = ({2'b00, depth} > word) ? word[21:0] : depth;

  // STEP BY LONG DIVISION
  // step = depth x 2^8 / half_period, one quotient bit a cycle, rounded by
  // adding half the divisor to the dividend. A step rounded to 8 fraction bits
  // still misses the far end by a few LSB after 5 000 steps, so the last step
  // of each ramp loads the end point itself.
  logic [14:0] trial;

  assign trial = {remainder[13:0], quotient[DIVIDEND_BITS-1]};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      bottom    <= '0;
      half      <= 14'd1;
      quotient  <= '0;
      remainder <= '0;
      bit_count <= '0;
      phase     <= '0;
      offset    <= '0;
    end else if (clear) begin
      state  <= IDLE;
      phase  <= '0;
      offset <= '0;
    end else begin
      case (state)
        IDLE:
          if (enable && half_period != 0) begin
            state     <= DIVIDE;
            bottom    <= depth_used;
            half      <= half_period;
            quotient  <= {1'b0, depth_used, 8'd0} + DIVIDEND_BITS'(half_period >> 1);
            remainder <= '0;
            bit_count <= '0;
          end
        DIVIDE: begin
          if (trial >= {1'b0, half}) begin
            remainder <= trial - {1'b0, half};
            quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
          end else begin
            remainder <= trial;
            quotient  <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
          end
          bit_count <= bit_count + 1'b1;
          if (bit_count == DIVIDEND_BITS - 1) begin
            state <= DOWN;
            phase <= '0;
          end
        end
        DOWN:
          if (phase == half - 1) begin
            phase  <= '0;
            offset <= {bottom, 8'd0};
            state  <= UP;
          end else begin
            phase  <= phase + 1'b1;
            offset <= (offset + quotient > {bottom, 8'd0}) ? {1'b0, bottom, 8'd0} : offset + quotient;
          end
        UP:
          if (phase == half - 1) begin
            phase  <= '0;
            offset <= '0;
            if (enable)
              state <= DOWN;
            else
              state <= IDLE;
          end else begin
            phase  <= phase + 1'b1;
            offset <= (offset > quotient) ? offset - quotient : '0;
          end
        default:
          state <= IDLE;
      endcase
    end

  // OUTPUT
  // Rounded to the word's LSB and never below the bottom, which a step
  // rounded up could otherwise pass by a few LSB just before the end point.
  logic [22:0] rounded;
  logic [21:0] below;

  assign rounded = 23'((offset + 31'd128) >> 8);
  assign below   = (rounded > {1'b0, bottom}) ? bottom : rounded[21:0];
  assign frac    = word - {2'b00, below};

endmodule
