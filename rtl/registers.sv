// APB register block: settings with their legal ranges, overrides and status.
`timescale 1ps/1ps

module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  input  logic        pwrite,
  input  logic        psel,
  input  logic        penable,
  output logic [31:0] prdata,

  // Settings
  output logic        ssc_enable,
  output logic        bypass,
  output logic        band_override,
  output logic        icp_override,
  output logic        gain_override,
  output logic        trim_override,
  output logic        restart,
  output logic [23:0] frequency,
  output logic [21:0] ssc_depth,
  output logic [21:0] ssc_spread,       // depth in use, no deeper than the frequency word
  output logic [13:0] ssc_half_period,
  output logic [2:0]  mu_shift,
  output logic [3:0]  band_value,
  output logic [1:0]  range_value,
  output logic [5:0]  icp_value,
  output logic [13:0] gain_value,
  output logic [5:0]  trim_value,

  // Status
  input  logic        lock,
  input  logic        lol_event,
  input  logic        range_event,
  input  logic        search_event,
  input  logic [3:0]  state_code,
  input  logic [3:0]  retries,
  input  logic [13:0] gain_now,
  input  logic [5:0]  trim_now,
  input  logic [11:0] count_now,
  input  logic [11:0] kvco_count,
  input  logic [3:0]  band_now,
  input  logic [1:0]  range_now,
  input  logic [5:0]  icp_now,
  output logic        lol,
  output logic        range_err,
  output logic        search_err
);

  // ADDRESSES (byte offsets)
  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] FREQUENCY = 4'h1;
  localparam logic [3:0] DEPTH     = 4'h2;
  localparam logic [3:0] RATE      = 4'h3;
  localparam logic [3:0] MU        = 4'h4;
  localparam logic [3:0] BAND      = 4'h5;
  localparam logic [3:0] ICP       = 4'h6;
  localparam logic [3:0] GAIN      = 4'h7;
  localparam logic [3:0] TRIM      = 4'h8;
  localparam logic [3:0] STATUS    = 4'h9;
  localparam logic [3:0] LOOP      = 4'hA;
  localparam logic [3:0] COUNTS    = 4'hB;
  localparam logic [3:0] CHOSEN    = 4'hC;

  // LEGAL RANGES
  localparam logic [23:0] FREQUENCY_RESET = 24'h99999A;  // a = 0.6, 8.000 GHz
  localparam logic [21:0] DEPTH_MAX       = 22'd2147484; // 0.5 % of 8.000 GHz
  localparam logic [13:0] RATE_MIN        = 14'd2500;    // half periods, 62.5 kHz
  localparam logic [13:0] RATE_MAX        = 14'd8192;    // 19.1 kHz
  localparam logic [13:0] RATE_RESET      = 14'd5000;    // 31.25 kHz
  localparam logic [2:0]  MU_MIN          = 3'd2;
  localparam logic [2:0]  MU_MAX          = 3'd6;
  localparam logic [2:0]  MU_RESET        = 3'd4;

  logic       write;
  logic [3:0] word;

  assign write = psel && penable && pwrite;
  assign word  = paddr[5:2];

  // CLAMPED WRITE DATA
  logic [31:0] written;
  logic        clamped;

  always_comb begin
    written = pwdata;
    clamped = 1'b0;
    case (word)
      CONTROL:   if (pwdata > 32'h1FF) begin written = pwdata & 32'h1FF; clamped = 1'b1; end
      FREQUENCY: if (pwdata > 32'hFFFFFF) begin written = 32'hFFFFFF; clamped = 1'b1; end
      DEPTH:     if (pwdata > 32'(DEPTH_MAX)) begin written = 32'(DEPTH_MAX); clamped = 1'b1; end
      RATE:
        if (pwdata < 32'(RATE_MIN)) begin written = 32'(RATE_MIN); clamped = 1'b1; end
        else if (pwdata > 32'(RATE_MAX)) begin written = 32'(RATE_MAX); clamped = 1'b1; end
      MU:
        if (pwdata < 32'(MU_MIN)) begin written = 32'(MU_MIN); clamped = 1'b1; end
        else if (pwdata > 32'(MU_MAX)) begin written = 32'(MU_MAX); clamped = 1'b1; end
      BAND:      if (pwdata > 32'h3F) begin written = 32'h3F; clamped = 1'b1; end
      ICP:       if (pwdata > 32'h3F) begin written = 32'h3F; clamped = 1'b1; end
      GAIN:      if (pwdata > 32'h3FFF) begin written = 32'h3FFF; clamped = 1'b1; end
      TRIM:      if (pwdata > 32'h3F) begin written = 32'h3F; clamped = 1'b1; end
      default: ;
    endcase
  end

  // SPREAD IN USE
  // A down-spread deeper than the frequency word would wrap below modulus 25,
  // and so would the SSC centre that the search aims at. The spread is cut to
  // the word, and the clamped bit is set when SSC on meets such a pair.
  logic spread_short;
  logic spread_clamped;
  logic spread_clamped_before;
  logic spread_event;

  assign spread_short   = {2'b00, ssc_depth} > frequency;
  assign ssc_spread     = spread_short ? frequency[21:0] : ssc_depth;
  assign spread_clamped = ssc_enable && spread_short;
  assign spread_event   = spread_clamped && !spread_clamped_before;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      spread_clamped_before <= 1'b0;
    else
      spread_clamped_before <= spread_clamped;

  // SETTINGS
  logic clamp_flag;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      ssc_enable      <= 1'b1;
      bypass          <= 1'b0;
      band_override   <= 1'b0;
      icp_override    <= 1'b0;
      gain_override   <= 1'b0;
      trim_override   <= 1'b0;
      restart         <= 1'b0;
      frequency       <= FREQUENCY_RESET;
      ssc_depth       <= DEPTH_MAX;
      ssc_half_period <= RATE_RESET;
      mu_shift        <= MU_RESET;
      band_value      <= 4'd8;
      range_value     <= 2'd1;
      icp_value       <= 6'd32;
      gain_value      <= 14'd7168;
      trim_value      <= 6'd32;
      clamp_flag      <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (spread_event)
        clamp_flag <= 1'b1;
      if (write) begin
        clamp_flag <= clamp_flag | clamped | spread_event;
        case (word)
          CONTROL: begin
            ssc_enable    <= written[0];
            bypass        <= written[1];
            band_override <= written[2];
            icp_override  <= written[3];
            gain_override <= written[4];
            trim_override <= written[5];
            restart       <= written[8];
          end
          FREQUENCY: frequency       <= written[23:0];
          DEPTH:     ssc_depth       <= written[21:0];
          RATE:      ssc_half_period <= written[13:0];
          MU:        mu_shift        <= written[2:0];
          BAND:      {range_value, band_value} <= written[5:0];
          ICP:       icp_value       <= written[5:0];
          GAIN:      gain_value      <= written[13:0];
          TRIM:      trim_value      <= written[5:0];
          STATUS:    if (pwdata[4]) clamp_flag <= spread_event;
          default: ;
        endcase
      end
    end

  // FLAGS
  // Each is held until a 1 is written to its bit; an event in the same cycle wins.
  logic clear_lol;
  logic clear_range;
  logic clear_search;

  assign clear_lol    = write && word == STATUS && pwdata[1];
  assign clear_range  = write && word == STATUS && pwdata[2];
  assign clear_search = write && word == STATUS && pwdata[3];

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      lol        <= 1'b0;
      range_err  <= 1'b0;
      search_err <= 1'b0;
    end else begin
      lol        <= lol_event    | (lol        & !clear_lol);
      range_err  <= range_event  | (range_err  & !clear_range);
      search_err <= search_event | (search_err & !clear_search);
    end

  // READ DATA
  always_comb begin
    prdata = '0;
    if (psel)
      case (word)
        CONTROL:   prdata = {26'd0, trim_override, gain_override, icp_override, band_override, bypass, ssc_enable};
        FREQUENCY: prdata = {8'd0, frequency};
        DEPTH:     prdata = {10'd0, ssc_depth};
        RATE:      prdata = {18'd0, ssc_half_period};
        MU:        prdata = {29'd0, mu_shift};
        BAND:      prdata = {26'd0, range_value, band_value};
        ICP:       prdata = {26'd0, icp_value};
        GAIN:      prdata = {18'd0, gain_value};
        TRIM:      prdata = {26'd0, trim_value};
        STATUS:    prdata = {16'd0, retries, state_code, 3'd0, clamp_flag, search_err, range_err, lol, lock};
        LOOP:      prdata = {10'd0, trim_now, 2'd0, gain_now};
        COUNTS:    prdata = {8'd0, kvco_count, count_now};
        CHOSEN:    prdata = {18'd0, icp_now, 2'd0, range_now, band_now};
        default:   prdata = '0;
      endcase
  end

endmodule
