// Start-up sequencer: bias settle, band search, K_vco calibration, loop close and lock.
`timescale 1ps/1ps

module sequencer
  import dtcpll_pkg::*;
(
  input  logic                  clock,
  input  logic                  reset_n,
  input  logic                  bypass,          // skip search and calibration
  input  logic                  restart,
  input  logic [23:0]           centre,          // frequency word at the SSC centre
  input  logic [COUNT_BITS-1:0] count,
  input  logic                  count_done,
  input  logic [13:0]           gain,            // g in use
  input  logic                  trim_ok,
  output logic                  window_restart,
  output logic                  window_long,     // the window opened is a hold-tap count
  output logic [3:0]            band,
  output logic [1:0]            range,
  output logic [5:0]            icp,
  output logic                  fast,
  output logic                  vhold,
  output logic                  hold_lo,
  output logic                  hold_hi,
  output logic                  run,             // loop closed, modulator on
  output logic                  track,           // LMS and trim servo on
  output logic                  load,            // LMS and trim back to their start values
  output logic                  lock,
  output logic                  lol_event,
  output logic                  search_event,
  output logic [3:0]            state_code,
  output logic [3:0]            retries,
  output logic [COUNT_BITS-1:0] kvco_count
);

  `include "calibration.svh"

  // TIMING
  localparam int BIAS_CYCLES       = 1024;  // 3.3 us with fast high, eight of its time constants
  localparam int RELEASE_CYCLES    = 32;
  localparam int BAND_SETTLE       = 32;
  localparam int HOLD_SETTLE       = 128;  // hold buffer moves vctrl by VDD/14
  localparam int CLOSE_CYCLES      = 32;
  localparam int AGREE_TRIES       = 8;    // windows for two counts of one band to agree
  localparam int FREQUENCY_WINDOWS = 8;
  localparam int TRACK_WINDOWS     = 16;

  // LIMITS
  localparam int          MIN_COUNT      = 16;       // fewer means a dead bias or ring
  localparam int          LOCK_COUNT     = 512;      // div edges a window in lock
  localparam int          SLIP_LIMIT     = 2;        // edges gained or lost since lock
  localparam int          KVCO_COUNT_MIN = 2;
  localparam logic [13:0] GAIN_SETTLED   = 14'd256;  // 4 codes of g a window
  localparam logic [1:0]  START_RANGE    = 2'd1;

  typedef enum logic [3:0] {
    BIAS, RELEASE, SETTLE, COUNT, CALIBRATE, CLOSE, FREQUENCY, TRACK, LOCKED, FAIL
  } state_t;

  typedef enum logic [2:0] {AGREE, RANGES, SAR, LOWEST, HOLD_LO, HOLD_HI} measure_t;

  state_t   state;
  measure_t measure;

  logic [11:0]           timer;           // BIAS_CYCLES at most
  logic [3:0]            tries;
  logic [3:0]            windows;
  logic [1:0]            ranges_done;
  logic [3:0]            band_index;      // search order, frequency rising
  logic [3:0]            accepted_index;  // highest index at or below the target so far
  logic [3:0]            bit_mask;
  logic [COUNT_BITS-1:0] previous_count;
  logic [1:0]            best_range;
  logic [COUNT_BITS-1:0] best_count;
  logic [COUNT_BITS-1:0] low_count;
  logic                  low_valid;
  logic [COUNT_BITS-1:0] high_count;
  logic                  high_valid;
  logic [COUNT_BITS-1:0] count_lo;
  logic [6:0]            code_index;
  logic [5:0]            best_code;
  logic [27:0]           best_error;
  logic [13:0]           gain_mark;
  logic signed [7:0]     slip;

  // DISTANCE TO THE TARGET
  // At modulus 26 a window counts f x 512 / (26 f_ref), so 208 x count is the
  // frequency in f_ref / 2^12 and needs no division. The target is the SSC
  // centre, (25 + centre / 2^24) x 2^12.
  logic [20:0] target;

  assign target = 21'd102400 + 21'(centre[23:12]);

  function automatic logic [20:0] scaled(input logic [COUNT_BITS-1:0] edges);
    return 21'(edges) * 21'd208;
  endfunction

  function automatic logic [20:0] distance(input logic [COUNT_BITS-1:0] edges);
    return (scaled(edges) > target) ? scaled(edges) - target : target - scaled(edges);
  endfunction

  // WINDOW VERDICTS
  logic        zero;
  logic        agree;
  logic        at_or_below;
  logic        count_ok;
  logic [13:0] gain_moved;
  logic signed [1:0] slip_step;
  logic signed [7:0] slip_next;

  assign zero        = count < MIN_COUNT;
  assign agree       = (count >= previous_count ? count - previous_count : previous_count - count) <= 1;
  assign at_or_below = scaled(count) <= target;
  assign count_ok    = count >= LOCK_COUNT - 1 && count <= LOCK_COUNT + 1;
  assign gain_moved  = gain >= gain_mark ? gain - gain_mark : gain_mark - gain;
  assign slip_step   = (count == LOCK_COUNT + 1) ? 2'sd1 : (count == LOCK_COUNT - 1) ? -2'sd1 : 2'sd0;
  assign slip_next   = slip + {{6{slip_step[1]}}, slip_step};

  // SEARCH STEPS
  logic                  nearer;
  logic [COUNT_BITS-1:0] middle_count;
  logic [3:0]            sar_index;

  assign nearer       = distance(count) < distance(best_count);
  assign middle_count = nearer ? count : best_count;
  assign sar_index    = at_or_below ? band_index : accepted_index;

  // CALIBRATION PRODUCT
  logic [27:0] product;
  logic [27:0] error;

  assign product         = 28'(icp_table(code_index[5:0])) * 28'(kvco_count);
  assign error           = (product > CALIBRATION_TARGET) ? product - 28'(CALIBRATION_TARGET)
                                                          : 28'(CALIBRATION_TARGET) - product;

  // STATE MACHINE
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state          <= BIAS;
      measure        <= AGREE;
      timer          <= 12'(BIAS_CYCLES);
      tries          <= '0;
      windows        <= '0;
      ranges_done    <= '0;
      range          <= START_RANGE;
      band_index     <= 4'd8;
      accepted_index <= '0;
      bit_mask       <= 4'd8;
      previous_count <= '0;
      best_range     <= START_RANGE;
      best_count     <= '0;
      low_count      <= '0;
      low_valid      <= 1'b0;
      high_count     <= '0;
      high_valid     <= 1'b0;
      count_lo       <= '0;
      kvco_count     <= '0;
      code_index     <= '0;
      best_code      <= 6'd32;
      best_error     <= '1;
      icp            <= 6'd32;
      gain_mark      <= '0;
      slip           <= '0;
      retries        <= '0;
      lol_event      <= 1'b0;
      search_event   <= 1'b0;
    end else begin
      lol_event    <= 1'b0;
      search_event <= 1'b0;

      if (restart) begin
        state <= BIAS;
        timer <= 12'(BIAS_CYCLES);
      end else if (bypass && (state == SETTLE || state == COUNT || state == CALIBRATE)) begin
        state <= CLOSE;
        timer <= 12'(CLOSE_CYCLES);
      end else begin
        case (state)

          // BIAS SETTLE
          BIAS:
            if (timer == 0) begin
              state <= RELEASE;
              timer <= 12'(RELEASE_CYCLES);
            end else
              timer <= timer - 1'b1;

          RELEASE:
            if (timer != 0)
              timer <= timer - 1'b1;
            else if (bypass) begin
              state <= CLOSE;
              timer <= 12'(CLOSE_CYCLES);
            end else begin
              state      <= SETTLE;
              timer      <= 12'(BAND_SETTLE);
              measure    <= AGREE;
              tries      <= '0;
              range      <= START_RANGE;
              band_index <= 4'd8;
            end

          // COUNT WINDOWS
          SETTLE:
            if (timer == 0)
              state <= COUNT;
            else
              timer <= timer - 1'b1;

          COUNT:
            if (count_done) begin
              state <= SETTLE;
              timer <= 12'(BAND_SETTLE);
              if (zero)
                state <= FAIL;
              else
                case (measure)
                  AGREE:
                    if (tries != 0 && agree) begin
                      measure     <= RANGES;
                      best_range  <= range;
                      best_count  <= count;
                      ranges_done <= 2'd1;
                      range       <= range + 1'b1;
                    end else begin
                      previous_count <= count;
                      tries          <= tries + 1'b1;
                      timer          <= '0;
                      if (tries == AGREE_TRIES - 1)
                        state <= FAIL;
                    end

                  RANGES: begin
                    if (nearer) begin
                      best_range <= range;
                      best_count <= count;
                    end
                    if (ranges_done == 2'd3) begin
                      // The nearest range's middle band is bit 3 of the band search
                      range   <= nearer ? range : best_range;
                      measure <= SAR;
                      if (scaled(middle_count) <= target) begin
                        accepted_index <= 4'd8;
                        low_count      <= middle_count;
                        low_valid      <= 1'b1;
                        high_valid     <= 1'b0;
                        band_index     <= 4'd12;
                      end else begin
                        accepted_index <= 4'd0;
                        high_count     <= middle_count;
                        high_valid     <= 1'b1;
                        low_valid      <= 1'b0;
                        band_index     <= 4'd4;
                      end
                      bit_mask <= 4'd4;
                    end else begin
                      ranges_done <= ranges_done + 1'b1;
                      range       <= range + 1'b1;
                    end
                  end

                  SAR: begin
                    if (at_or_below) begin
                      accepted_index <= band_index;
                      low_count      <= count;
                      low_valid      <= 1'b1;
                    end else begin
                      high_count <= count;
                      high_valid <= 1'b1;
                    end
                    if (bit_mask != 4'd1) begin
                      bit_mask   <= bit_mask >> 1;
                      band_index <= sar_index | (bit_mask >> 1);
                    end else if (!at_or_below && !low_valid) begin
                      // Every band tried was fast: the slowest is still unmeasured
                      measure    <= LOWEST;
                      band_index <= 4'd0;
                    end else begin
                      measure <= HOLD_LO;
                      timer   <= 12'(HOLD_SETTLE);
                      if (at_or_below)
                        band_index <= (high_valid && distance(high_count) < distance(count)) ? band_index + 1'b1 : band_index;
                      else
                        band_index <= (distance(count) < distance(low_count)) ? band_index : accepted_index;
                    end
                  end

                  LOWEST: begin
                    measure    <= HOLD_LO;
                    timer      <= 12'(HOLD_SETTLE);
                    band_index <= (distance(high_count) < distance(count)) ? 4'd1 : 4'd0;
                  end

                  HOLD_LO: begin
                    count_lo <= count;
                    measure  <= HOLD_HI;
                    timer    <= 12'(HOLD_SETTLE);
                  end

                  default: begin
                    kvco_count <= (count > count_lo) ? count - count_lo : '0;
                    state      <= CALIBRATE;
                    code_index <= '0;
                    best_error <= '1;
                  end
                endcase
            end

          // I_CP FROM THE TABLE
          CALIBRATE:
            if (code_index == 7'd64) begin
              if (kvco_count < KVCO_COUNT_MIN || (best_error << 4) > 28'(CALIBRATION_TARGET))
                state <= FAIL;
              else begin
                icp   <= best_code;
                state <= CLOSE;
                timer <= 12'(CLOSE_CYCLES);
              end
            end else begin
              if (error < best_error) begin
                best_error <= error;
                best_code  <= code_index[5:0];
              end
              code_index <= code_index + 1'b1;
            end

          // CLOSED LOOP
          CLOSE:
            if (timer == 0) begin
              state   <= FREQUENCY;
              windows <= '0;
            end else
              timer <= timer - 1'b1;

          FREQUENCY:
            if (count_done) begin
              if (count_ok) begin
                state     <= TRACK;
                windows   <= '0;
                gain_mark <= gain;
              end else if (windows == FREQUENCY_WINDOWS - 1)
                state <= FAIL;
              else
                windows <= windows + 1'b1;
            end

          TRACK:
            if (count_done) begin
              gain_mark <= gain;
              if (count_ok && trim_ok && gain_moved <= GAIN_SETTLED) begin
                state <= LOCKED;
                slip  <= '0;
              end else if (windows == TRACK_WINDOWS - 1)
                state <= FAIL;
              else
                windows <= windows + 1'b1;
            end

          LOCKED:
            if (count_done) begin
              slip <= slip_next;
              if (!count_ok || !trim_ok || slip_next > SLIP_LIMIT || slip_next < -SLIP_LIMIT) begin
                lol_event  <= 1'b1;
                state      <= SETTLE;
                timer      <= 12'(BAND_SETTLE);
                measure    <= AGREE;
                tries      <= '0;
                range      <= START_RANGE;
                band_index <= 4'd8;
              end
            end

          FAIL: begin
            search_event <= 1'b1;
            if (retries != 4'hF)
              retries <= retries + 1'b1;
            state <= BIAS;
            timer <= 12'(BIAS_CYCLES);
          end

          default: begin
            state <= BIAS;
            timer <= 12'(BIAS_CYCLES);
          end
        endcase
      end
    end

  // OUTPUTS
  // The band code runs against the search order, because each band
  // capacitor slows the ring.
  assign band           = ~band_index;
  assign fast           = state == BIAS;
  assign run            = state == CLOSE || state == FREQUENCY || state == TRACK || state == LOCKED;
  assign vhold          = !run;
  assign hold_lo        = (state == SETTLE || state == COUNT) && measure == HOLD_LO;
  assign hold_hi        = (state == SETTLE || state == COUNT) && measure == HOLD_HI;
  assign track          = state == TRACK || state == LOCKED;
  assign load           = state == CLOSE;
  assign lock           = state == LOCKED;
  assign window_restart = (state == SETTLE && timer == 0) || (state == CLOSE && timer == 0);
  assign window_long    = hold_lo || hold_hi;
  assign state_code     = state;

endmodule
