// Constants shared by the logic and read by the model, the pipeline depths among them.
`timescale 1ps/1ps

package dtcpll_pkg;

  // PIPELINE DEPTHS
  // The model parses these lines, so each depth is stated here and nowhere else.
  // Step k is the accumulator update at REF rising edge k, which makes r_k.
  localparam int RESET_STAGES  = 2;  // REF rising edges from the release of rst_n to the first step
  localparam int LAUNCH_DEPTH  = 1;  // REF falling edges from step k to its p and code at the pins
  localparam int SIGN_DEPTH    = 2;  // REF rising edges from step k to the LMS update with the sign of edge k

  // WORDS
  localparam int FRAC_BITS          = 24;
  localparam int GAIN_BITS          = 14;
  localparam int GAIN_FRACTION_BITS = 6;
  localparam int DITHER_BITS        = 8;
  localparam logic [15:0] NOISE_SEED = 16'hACE1;  // dither LFSR after reset
  localparam int COUNT_BITS         = 12;

  // COUNT WINDOWS
  // Each count of div reads one either side of its ideal from the window's
  // phase, so the K_vco difference of two counts can be two off. The hold-tap
  // windows are long enough for that to stay within the calibration's budget.
  localparam int COUNT_WINDOW = 512;   // REF cycles a search or lock count
  localparam int KVCO_WINDOW  = 1792;  // REF cycles a count at each hold tap

  // TRIM SERVO
  localparam int TRIM_THRESHOLD = 8;   // net signs in each half of the residue before a step

  localparam logic [3:0] PROGRAM_BASE   = 4'd9;   // modulus 25
  localparam logic [3:0] PROGRAM_SEARCH = 4'd10;  // modulus 26

endpackage
