# The trim servo took LMS's gradient

The RTL's trim servo stepped one code at +-8 net signs. At a = 1/64 the residue
ramps over 64 cycles, so the signs near balance come in a 64-cycle pattern set
by the code's quantization and the gain error. The servo followed that pattern
within each period, which moves the sampler's threshold with the residue, as a
DTC gain error does. LMS then balanced the sum and settled off the ideal gain:
the review's cocotb run read +1.11 % with the servo running (420 trim steps in
8192 cycles) and -0.25 % with it held. The model's servo stepped at most once a
64-sign window at a threshold of 16, so the model reported a rule that the RTL
did not have.

## Fix

A DTC gain error makes the signs lean one way for residues below one half and
the other way above it. That split is exactly LMS's gradient, so the servo now
keeps one balance for each half (the same residue that LMS pairs with the sign)
and steps only when both stand at the threshold with the same sign. Each
balance saturates at +-8 and both restart after a step. The threshold is
`TRIM_THRESHOLD` in `rtl/dtcpll_pkg.sv`, and `model.modulator.TrimServo` runs
the same rule with it. A sign pinned in both halves still slews a code in 16
cycles, which keeps up with the SSC apex flip (R3).

## Runs

- Unit cases on `trim_servo` alone (`tests/test_logic_units.py`): a common
  sign slews both ways and stops at the ends; halves leaning opposite ways, in
  alternation or in blocks of 32 as at a = 1/64, move nothing.
- Logic bench at commit 65192fb (typical stand-in plant, 250 ps span, servo
  running): g at a = 1/64 settles -0.43 % from the ideal with no noise and
  -0.13 % with the plant's noise (-1.16 and -0.37 % before); a = 0.536 gives
  -0.07 and +0.03 %. The three-period SSC cases at the low-gain end with
  +-15 ps of sampler offset keep `lol` low, g within 1.47 % of the centre's
  ideal, and the trim within 9 to 58.

- The old rule put back in a scratch copy of commit 58c7c90: a = 1/64 reads
  +1.24 % with no noise (645 trim steps in 12288 cycles) and fails the case's
  0.5 %, and -0.26 % with noise.

The model's `LockedLoop` (in `model/sampled.py`) still hands the servo only the
sign, so the model's locked runs need the residue passed with it before they
run the servo again.
