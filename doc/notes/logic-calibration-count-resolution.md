# Calibration error from the hold-tap counts

The sequencer counted the divider for 512 REF cycles at each hold tap and took
the difference D as K_vco. Each window reads the integer below or above its
ideal count, as the divider's phase at the opening falls, so D can be up to two
counts off. With D of 16 to 20 counts the calibrated loop gain could land 11 to
15 % from the design product, and on the landed filter a gain of 0.90 or 1.10
gives 3.60 or 4.45 MHz at tt against the locked 3.6 to 4.4 MHz. The model
floored every count and printed one outcome, which hid it.

## What we tried

- Zeroing the div-domain counter on a divider edge at each tap, which the plan
  proposed to leave one count of error in D. It does not. The REF-timed window
  still opens at an arbitrary divider phase, so each reading keeps both
  roundings and D keeps its two counts. We worked this through on paper and
  did not build it.
- A longer window. The error against the design product is up to 2/D plus half
  a table step, so D must be about 55 or more at ss (2.51 GHz/V).

## Fix

Each hold-tap count now runs over `KVCO_WINDOW` = 1792 cycles, a constant of
`rtl/dtcpll_pkg.sv` that the model and `rtl/gen_calibration.py` read. The table
target was regenerated for it (57937). From `model.calibration.worst_error` on
the committed table, the worst error against the design product is 3.3 to
4.4 % at the corners' K_vco and 4.65 % over 2.3 to 3.4 GHz/V. Against the code
that the exact difference would choose it reaches 5.88 % at 2.52 GHz/V, because
a whole table step adds to the count error there. That comparison is reported
and not judged. The bandwidth row sees the error against the design product.

The cold start grows by 2 x 1280 cycles (8.2 us). In the logic bench at commit
65192fb the typical stand-in plant locked in 33.16 us (24.97 us before).

## Runs

- Logic bench case `calibration_resolution` (commit 65192fb): both
  taps' ideal counts at fractional parts 0.05, 0.5 and 0.95, each read at both
  extreme roundings by placing the first divider edge 0.02 or 0.98 periods after
  the window's opening snapshot. Worst against the design product -3.48 % (tt),
  -3.36 % (ss), +4.30 % (ff); against the ideal code 3.26, 2.71 and 3.38 %.
- The same case with `KVCO_WINDOW` at 512 and the table regenerated, in a
  scratch copy of commit 58c7c90, fails at every corner: +10.24 % (tt, ff) and
  +11.59 % (ss).
- `tests/test_model_logic.py` checks 5 % over 2.3 to 3.4 GHz/V and that 512
  cycles miss it.
