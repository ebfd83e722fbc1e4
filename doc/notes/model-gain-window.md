# Loop gain window against the bandwidth limits

The loop gain `I_cp K_vco R1 / N` is set by calibration. The sequencer counts
the divider at both hold taps, multiplies the count difference by each entry of
the logic's I_cp table and keeps the code nearest the target product. With the
6-bit pump the steps are at most 4 % near the operating code, so calibration
lands within -+5 % of the design gain at the corner where it ran. The
temperature law left in K_vco and I_cp moves the gain further once the die
warms or cools, which the plan bounds at 0.91 to 1.25 of typical.

We ran the linear model on the filter that `model.size` sizes for the
architecture's example (K_vco 1.5 GHz/V, I_cp 80 uA, 4.00 MHz at typical),
with R1 C1 at x0.64, x1 and x1.44.

| loop gain | margin (deg) | bandwidth (MHz) | abs H(f_ref/64) |
|---|---|---|---|
| 0.91 | 65.8 to 68.1 | 3.62 to 3.70 | 0.549 to 0.552 |
| 0.95 | 66.1 to 68.1 | 3.79 to 3.86 | 0.572 to 0.574 |
| 1.05 | 66.6 to 68.0 | 4.21 to 4.31 | 0.628 to 0.634 |
| 1.25 | 64.9 to 67.3 | 5.04 to 5.22 | 0.725 to 0.748 |

The margin and the spur transfer hold across the window. Two cases miss by a
little:

- At typical R and C, -+5 % of gain gives 3.79 and 4.21 MHz, just outside the
  3.8 to 4.2 MHz that calibration aims at. Both stay inside the locked 3.6 to
  4.4 MHz. Above the zero the bandwidth follows the loop gain almost in
  proportion, so a -+5 % window can only give -+5 % of bandwidth, and 4.0 MHz
  -+5 % is 3.80 to 4.20 before any peaking. Holding the aim needs a finer pump
  step at the operating code or a count over more cycles.
- At gain 1.25 with R1 C1 x1.44 the bandwidth is 5.22 MHz against the plan's
  5.2 MHz ceiling. The slow filter adds peaking on top of the high gain.

Both stay in `tests/test_model.py` as expected failures. The first build's
case, a window of 0.9 to 1.3 with the 4-bit pump, is gone with that pump.

The corner's own figures come from the model bench, which calibrates with the
logic's table and runs the corner's own I_cp(code). Note that the measured PFD
gain near lock (about 1.3 in the first build) multiplies the loop gain seen by
small phase errors, and the bench counts it.
