# Loop gain window too wide for the bandwidth ceiling

The architecture holds the loop gain `I_cp K_vco R1 / N` within 0.9 to 1.3 of
typical by calibration and expects a phase margin of at least 63 deg, a
closed-loop bandwidth of 3.5 to 5.3 MHz and |H(f_ref/64)| of at most 0.75 at
every corner. We ran the linear model (`python3 -m model.size
--kvco-ghz-per-v 1.5`, filter sized for 4.00 MHz at I_cp 80 uA) over that
window with R1 C1 at x0.64, x1 and x1.44.

The margin holds everywhere, with 64.5 deg at worst. The bandwidth and the
spur transfer do not. At 1.3 times the typical gain the bandwidth is 5.25,
5.33 and 5.45 MHz and |H(f_ref/64)| is 0.747, 0.754 and 0.774 for the three
R1 C1 scales. The cause is plain. Above the zero the bandwidth grows almost in
proportion to the loop gain, so 4.0 MHz at typical reaches 5.3 MHz at about
1.3, and a slow R1 C1 adds a little peaking on top.

At the bottom of the window, gain 0.9 at typical gives 3.58 MHz, just under
the specification's 3.6 MHz at the typical corner. The calibration's
quantization at code 7 is about 6 % each way, so the typical corner itself
lands at 0.94 to 1.06 and 3.75 to 4.24 MHz.

A second hazard sits in the calibration. It measures K_vco by counting and
sets I_cp from that alone, so the 20 % spread of R1 stays in the loop gain. At
ff (R1 x0.8) the gain comes out at 0.75 to 0.85 and the bandwidth at 3.1 to
3.5 MHz, below the 3.5 MHz floor. This holds only if I_cp does not track 1/R1.
A pump current set by a voltage across a resistor of the filter's kind would
cancel it, while a beta multiplier's 1/R^2 current would not.

## Fix

- Hold the calibrated gain within 0.91 to 1.25 of typical. The model gives at
  most 5.22 MHz and |H(f_ref/64)| 0.748 at 1.25, and 3.62 MHz at 0.91.
- Make I_cp R1 independent of the resistor corner in the bias, or let the
  calibration correct for R1.

Until either is in place the test suite keeps the 1.3 case as an expected
failure (`test_bandwidth_ceiling_over_gain_window`).
