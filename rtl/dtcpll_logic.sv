// Logic of the spread-spectrum clock: sequencer, modulator, DTC gain, trim, SSC and registers.
`timescale 1ps/1ps

module dtcpll_logic
  import dtcpll_pkg::*;
(
  input  logic        \ref ,
  input  logic        rst_n,

  // APB
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  input  logic        pwrite,
  input  logic        psel,
  input  logic        penable,
  output logic [31:0] prdata,

  // Analog blocks
  input  logic        sign,       // sampler, 1 = divd late
  input  logic        div,
  output logic [3:0]  band,
  output logic [1:0]  range,
  output logic [5:0]  icp,
  output logic [3:0]  p,
  output logic [7:0]  code,
  output logic [5:0]  trim,
  output logic        cp_en,
  output logic        vhold,
  output logic        hold_hi,
  output logic        hold_lo,
  output logic        fast,

  // Status
  output logic        lock,
  output logic        lol,
  output logic        range_err,
  output logic        search_err
);

  // RESET
  logic reset_n;

  reset_sync reset_sync (
    .clock   (\ref ),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  // REGISTERS
  logic        ssc_enable;
  logic        bypass;
  logic        band_override;
  logic        icp_override;
  logic        gain_override;
  logic        trim_override;
  logic        restart;
  logic [23:0] frequency;
  logic [21:0] ssc_depth;
  logic [21:0] ssc_spread;
  logic [13:0] ssc_half_period;
  logic [2:0]  mu_shift;
  logic [3:0]  band_value;
  logic [1:0]  range_value;
  logic [5:0]  icp_value;
  logic [13:0] gain_value;
  logic [5:0]  trim_value;

  logic        lol_event;
  logic        range_event;
  logic        search_event;
  logic [3:0]  state_code;
  logic [3:0]  retries;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] kvco_count;
  logic [13:0] gain;
  logic [3:0]  search_band;
  logic [1:0]  search_range;
  logic [5:0]  search_icp;

  registers registers (
    .clock           (\ref ),
    .reset_n         (reset_n),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .pwrite          (pwrite),
    .psel            (psel),
    .penable         (penable),
    .prdata          (prdata),
    .ssc_enable      (ssc_enable),
    .bypass          (bypass),
    .band_override   (band_override),
    .icp_override    (icp_override),
    .gain_override   (gain_override),
    .trim_override   (trim_override),
    .restart         (restart),
    .frequency       (frequency),
    .ssc_depth       (ssc_depth),
    .ssc_spread      (ssc_spread),
    .ssc_half_period (ssc_half_period),
    .mu_shift        (mu_shift),
    .band_value      (band_value),
    .range_value     (range_value),
    .icp_value       (icp_value),
    .gain_value      (gain_value),
    .trim_value      (trim_value),
    .lock            (lock),
    .lol_event       (lol_event),
    .range_event     (range_event),
    .search_event    (search_event),
    .state_code      (state_code),
    .retries         (retries),
    .gain_now        (gain),
    .trim_now        (trim),
    .count_now       (count),
    .kvco_count      (kvco_count),
    .band_now        (band),
    .range_now       (range),
    .icp_now         (icp),
    .lol             (lol),
    .range_err       (range_err),
    .search_err      (search_err)
  );

  // DIVIDER COUNT
  logic window_restart;
  logic window_long;
  logic count_done;

  div_count div_count (
    .clock       (\ref ),
    .reset_n     (reset_n),
    .div         (div),
    .restart     (window_restart),
    .long_window (window_long),
    .count       (count),
    .done        (count_done)
  );

  // SEQUENCER
  logic trim_ok;
  logic run;
  logic track;
  logic load;
  logic [23:0] centre;

  assign centre = frequency - (ssc_enable ? 24'(ssc_spread >> 1) : 24'd0);

  sequencer sequencer (
    .clock          (\ref ),
    .reset_n        (reset_n),
    .bypass         (bypass),
    .restart        (restart),
    .centre         (centre),
    .count          (count),
    .count_done     (count_done),
    .gain           (gain),
    .trim_ok        (trim_ok),
    .window_restart (window_restart),
    .window_long    (window_long),
    .band           (search_band),
    .range          (search_range),
    .icp            (search_icp),
    .fast           (fast),
    .vhold          (vhold),
    .hold_lo        (hold_lo),
    .hold_hi        (hold_hi),
    .run            (run),
    .track          (track),
    .load           (load),
    .lock           (lock),
    .lol_event      (lol_event),
    .search_event   (search_event),
    .state_code     (state_code),
    .retries        (retries),
    .kvco_count     (kvco_count)
  );

  assign band  = band_override ? band_value  : search_band;
  assign range = band_override ? range_value : search_range;
  assign icp   = icp_override  ? icp_value   : search_icp;
  assign cp_en = run;

  // SSC
  logic [23:0] frac;

  ssc ssc (
    .clock       (\ref ),
    .reset_n     (reset_n),
    .clear       (!lock),
    .enable      (ssc_enable && lock),
    .word        (frequency),
    .depth       (ssc_spread),
    .half_period (ssc_half_period),
    .frac        (frac)
  );

  // MODULATOR AND DTC CODE
  logic [23:0] residue;
  logic [13:0] lms_gain;

  assign gain = gain_override ? gain_value : lms_gain;

  fractional_path path (
    .clock   (\ref ),
    .reset_n (reset_n),
    .enable  (run),
    .search  (!run),
    .frac    (frac),
    .gain    (gain),
    .p       (p),
    .code    (code),
    .residue (residue)
  );

  // SIGN CAPTURE
  // The sampler holds its decision from about 1 ns after REF rises until the
  // next rising edge, so the falling edge takes it in the middle of that time.
  logic late;

  always_ff @(negedge \ref or negedge reset_n)
    if (!reset_n)
      late <= 1'b0;
    else
      late <= sign;

  // RESIDUE OF THE EDGE WHOSE SIGN IS IN
  // The accumulator register holds r_k for one cycle, so the line is one
  // stage shorter than the sign's depth.
  logic [23:0] residue_line [SIGN_DEPTH-1];

  always_ff @(posedge \ref or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < SIGN_DEPTH - 1; i++)
        residue_line[i] <= '0;
    end else begin
      residue_line[0] <= residue;
      for (int i = 1; i < SIGN_DEPTH - 1; i++)
        residue_line[i] <= residue_line[i-1];
    end

  // LMS AND TRIM SERVO
  // Both wait until the modulator has filled the sign pipeline.
  logic [SIGN_DEPTH-1:0] warm;

  always_ff @(posedge \ref or negedge reset_n)
    if (!reset_n)
      warm <= '0;
    else
      warm <= track ? {warm[SIGN_DEPTH-2:0], 1'b1} : '0;

  lms lms (
    .clock      (\ref ),
    .reset_n    (reset_n),
    .enable     (warm[SIGN_DEPTH-1] && !gain_override),
    .load       (load),
    .start      (gain_value),
    .mu_shift   (mu_shift),
    .late       (late),
    .residue    (residue_line[SIGN_DEPTH-2]),
    .gain       (lms_gain),
    .range_flag (range_event)
  );

  logic [5:0] servo_trim;

  trim_servo trim_servo (
    .clock   (\ref ),
    .reset_n (reset_n),
    .enable  (warm[SIGN_DEPTH-1] && !trim_override),
    .load    (load),
    .late    (late),
    .upper   (residue_line[SIGN_DEPTH-2][FRAC_BITS-1]),
    .trim    (servo_trim)
  );

  assign trim    = trim_override ? trim_value : servo_trim;
  assign trim_ok = trim_override || (trim != 6'd0 && trim != 6'd63);

endmodule
