# Logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by REF at
312.5 MHz. The top is `dtcpll_logic`. It holds the start-up sequencer, the
first-order modulator with the dithered DTC code, sign-sign LMS on the DTC
gain, the sampler's trim servo, the SSC profile and an APB register block.
Only one counter runs on another clock: a Gray-coded count of `div` edges,
read into REF through two flops. Reset is asserted asynchronously by `rst_n`
and released on REF through two flops. `rtl/sources.f` lists the files in
compile order, and `rtl/calibration.svh` is included from `rtl/` (`-I rtl`).

## Ports

| port | dir | width | use |
|---|---|---|---|
| `ref` | in | 1 | reference clock, declared as `\ref ` |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `paddr pwdata pwrite psel penable` | in | 6, 32, 1, 1, 1 | APB, no wait states |
| `prdata` | out | 32 | APB read data, zero while `psel` is low |
| `sign` | in | 1 | sampler's latched decision, 1 = divd late |
| `div` | in | 1 | MMD output, counted on its rising edges |
| `band range icp` | out | 4, 2, 6 | ring band, coarse range, pump current |
| `p code` | out | 4, 8 | MMD program (modulus 16 + p), DTC code |
| `trim` | out | 6 | sampler's REF delay trim, higher delays REF more |
| `cp_en vhold hold_hi hold_lo fast` | out | 1 each | pump enable, vctrl hold at vmid, hold at vmid + or - VDD/14, bias low-pass bypass |
| `lock lol range_err search_err` | out | 1 each | status; the last three are held until cleared |

`dtcpll_core` (`ref rst_n frac gain p code`) is the modulator and code path
alone, as the loop bench runs it. `ssc` (`clock reset_n clear enable word
depth half_period frac`) is the SSC profile alone.

## Timing to the analog blocks

`p` and `code` are launched on REF's falling edge and the sign is captured on
REF's falling edge, about 0.6 ns after the sampler's 1 ns resolve bound. The
depths below are stated once, in `rtl/dtcpll_pkg.sv`, and the model reads
them there. Step k is the accumulator update at REF rising edge k, which makes
the carry c_k and the residue r_k.

| name | value | meaning |
|---|---|---|
| `RESET_STAGES` | 2 | REF rising edges from the release of `rst_n` to the first step |
| `LAUNCH_DEPTH` | 1 | REF falling edges from step k to its `p` and `code` at the pins |
| `SIGN_DEPTH` | 2 | REF rising edges from step k to the LMS update that uses the sign of edge k |

The divider edge that ends the cycle programmed by c_k is delayed by the code
of r_k, reaches the sampler at REF rising edge k + 1, and its sign is captured
at the falling edge after it.

The package also holds the constants below, which the model and the table
generator read from it.

| name | value | meaning |
|---|---|---|
| `COUNT_WINDOW` | 512 | REF cycles of a search, frequency-lock or lock count |
| `KVCO_WINDOW` | 1792 | REF cycles of each count at a hold tap |
| `TRIM_THRESHOLD` | 8 | signs in each residue half that step the trim |

## Start-up sequence

A search or lock count is the number of `div` edges over 512 REF cycles
(1.64 us); at modulus 26 one count is 15.9 MHz. The K_vco counts run longer
(see below). The sequencer steps through:

1. Bias settle: `fast` high for 1024 cycles (3.3 us), then 32 cycles with it
   released. `vhold` is high from reset to loop close.
2. Band search at modulus 26 with vctrl held at vmid. The middle band of the
   first range is counted until two counts agree within 1 (8 windows at most).
   The middle band of each other range is counted, and the range whose middle
   band is nearest the SSC centre is kept. A binary search over the band code
   follows, and the nearer of the two bands that bracket the target is chosen.
   The target is the SSC centre, (25 + a_c) x f_ref, compared as 208 x count
   against (25 + a_c) x 2^12, so no division is needed.
3. K_vco: counts of 1792 cycles at `hold_lo` and `hold_hi`, each after 128
   cycles of settling. The difference D is taken as K_vco over VDD/7 = 0.1 V
   (45.34 MHz/V a count, so D is about 55 to 71 over the corners).
4. I_cp: the code whose table current times D is nearest the target product
   of `rtl/calibration.svh`. The calibration fails when D < 2 or the best code
   misses the target by more than 1/16.
5. Loop close: `vhold` low, `cp_en` high, the modulator on at the frequency
   word, g loaded from the GAIN register and the trim set to 32.
6. Frequency lock: a window of 512 +- 1 counts (8 windows at most).
7. Tracking: LMS and the trim servo run until a window has 512 +- 1 counts,
   the trim inside 1 to 62 and g moved by 4 codes or less (16 windows at most).
8. Lock: `lock` high and SSC on when enabled.

A count under 16 in any search window (a dead bias or ring), two counts that
never agree, a failed calibration, or a wait that runs out raises
`search_err` and restarts from bias settle. In lock, each window adds its
count less 512 to a slip total. A window outside 512 +- 1, a slip total beyond
+-2 or the trim at an end raises `lol` and restarts the search.

## Calibration resolution

A window of W REF cycles holds x = W f_div / f_ref divider edges, and it reads
either the integer below x or the one above, as the divider's phase at the
window's opening falls. Each tap's count is therefore within one count of its
ideal, and D within two, whatever the fractional parts of the two counts. A
counter zeroed on a divider edge does not remove this. The window it feeds
still opens and closes on REF edges, and the first divider edge after the
opening can fall anywhere in a divider period, so the reading keeps both
roundings.

The calibration error against the design product is the count error, up to
2/D, plus up to half a step of the I_cp table (1.5 to 1.7 % at codes 29 to 36).
Over 512 cycles D is 16 to 20 counts and the error reaches 11 to 15 %. We set
W = 1792, which gives:

| K_vco (GHz/V) | D | worst against the design product | worst against the ideal count's code |
|---|---|---|---|
| 2.51 (ss, 125 C) | 55.4 | 3.50 % | 2.71 % |
| 2.96 (ff) | 65.3 | 4.43 % | 3.38 % |
| 2.99 (tt) | 66.0 | 3.60 % | 3.26 % |
| 3.20 (ss, -40 C) | 70.6 | 3.32 % | 3.50 % |
| 2.3 to 3.4, every 0.01 | 51 to 75 | 4.65 % (at 2.52) | 5.88 % (at 2.52) |

Each figure is the worst over 25 x 25 (the corner rows 50 x 50) fractional
parts of the two ideal counts, with each pair read at both extreme roundings,
from `model.calibration.worst_error` on the committed table. Against the code
that the exact count difference would choose, the error can add a whole
table step to the count's, so it is reported and not judged. The bandwidth
row sees the error against the design product. A shorter window fails. At
1120 cycles, D is 34.6 at ss and two counts alone are 5.8 %. A window of
1792 cycles adds 2 x 1280 cycles (8.2 us) to the cold start.

## Loops in the background

- **Code**: `code = floor(g r + e + u)`, g unsigned 8.6, with e the error of
  the last code (signed, 8 fraction bits) and u a uniform offset from a 16-bit
  LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1, 8 bits). The carried error
  is `g r + e - code`, without u, so the code's error is its first difference
  and first-order shaped, while u keeps it from repeating with the residue.
  A code is clamped to 0 to 255 and the carried error to -2 to +2 codes.
- **LMS**: `g <- g - mu s sgn(r - 1/2)` every cycle once tracking starts,
  mu = 2^-4 code by default, g clamped to 0 to 255.98. A residue of exactly
  one half makes no update.
- **range_err**: a leaky count, up by one each cycle with g within one code of
  full scale and down by one otherwise, raises the flag at 256.
- **Trim servo**: the sign of each edge is added to one of two balances, by
  whether its residue is below one half or not, the residue that LMS pairs
  with the same sign. Each balance saturates at +-8. When both stand at +8 the
  trim steps up one code, at -8 down, and both restart. A DTC gain error leans
  the two halves opposite ways, which is exactly LMS's gradient, so it moves
  no trim. A sign pinned in both halves slews 1 code in 16 cycles (about 1 ps
  in 51 ns) at the SSC's fractions, and at most 2 codes in 64 cycles at
  a = 1/64, where the halves come in blocks of 32. The model's servo
  (`model.modulator.TrimServo`) runs the same rule with the threshold read
  from the package.
- **SSC**: a triangle below the frequency word, 2 x half-period cycles a
  period. The step is depth x 2^8 / half-period, found by long division when
  SSC starts, and the last step of each ramp loads the end point, so both ends
  are exact. With SSC's enable low the profile finishes its period and stops
  at the top. Loss of lock returns it to the top at once.

## Registers

Byte addresses. Writes out of a register's legal range are clamped to the
nearest legal value and set the `clamped` status bit.

| address | name | bits | reset | legal range |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 ssc_enable, 1 bypass, 2 band and range override, 3 icp override, 4 gain override, 5 trim override, 8 restart (reads 0) | 0x001 | bits 0 to 8 |
| 0x04 | FREQUENCY | 23:0 a x 2^24 | 0x99999A (a = 0.6) | 0 to 0xFFFFFF |
| 0x08 | DEPTH | 21:0 spread in LSB of the word | 2147484 (0.5 %) | 0 to 2147484, and with SSC on no more than FREQUENCY |
| 0x0C | RATE | 13:0 REF cycles a half period | 5000 (31.25 kHz) | 2500 to 8192 |
| 0x10 | MU | 2:0 n, mu = 2^-n code | 4 | 2 to 6 |
| 0x14 | BAND | 3:0 band, 5:4 range (override value) | 0x18 | 6 bits |
| 0x18 | ICP | 5:0 (override value) | 32 | 6 bits |
| 0x1C | GAIN | 13:0 g, 8.6: the LMS start value and the override value | 7168 (112 codes) | 14 bits |
| 0x20 | TRIM | 5:0 (override value) | 32 | 6 bits |
| 0x24 | STATUS | 0 lock, 1 lol, 2 range_err, 3 search_err, 4 clamped (bits 1 to 4 cleared by writing 1), 11:8 state, 15:12 retries | 0 | |
| 0x28 | LOOP | 13:0 g in use, 21:16 trim in use | | read only |
| 0x2C | COUNTS | 11:0 last count, 23:12 K_vco count difference | | read only |
| 0x30 | CHOSEN | 3:0 band, 5:4 range, 13:8 icp in use | | read only |

With SSC on, a spread deeper than the frequency word would run the triangle
below modulus 25, and the SSC centre that the search aims at would wrap (a
word below 0x10624E with the default depth aimed at 8.12 GHz). The spread in
use is cut to the word instead, the centre is the word less half of that
spread, and `clamped` is set when SSC on first meets such a pair.

The bypass bit skips search and calibration, closing the loop with the band,
range and pump code of the override registers when their override bits are
set.

## Verification

`tests/test_rtl.py` runs the core against its Python reference and
synthesises the core, the top and `ssc` in Yosys with no latch.
`tests/test_logic_units.py` runs the div count, SSC, LMS and trim servo alone
in cocotb, and `tests/test_logic_measures.py` gives the bench's measures and
the table generator known answers. The `logic` bench (`benches/logic.py`)
closes the loops around the model's sampled plant (`model/plant.py`); its cases
are listed in its module `tb/test_logic.py`, and `python3 benches/logic.py
--cold-start PARAMS.json --out DIR` runs one cold start and prints `lock_us`.
The bench runs its cases in two worker processes and prints its wall time
(`bench_minutes`) and the CPU time of both (`core_minutes`).

The LMS, DTC range and jittered SSC cases skip search and calibration with the
bypass bit, the band nearest their frequency and the pump code that the
model's copy of the calibration rule gives. The cold start itself is covered
by the loop-close, band-search, calibration and quiet SSC cases. The
calibration-resolution case drives `div` from an ideal source instead of the
plant and enters the sequencer at the `hold_lo` tap, so that each window's
phase can be placed to read its ideal count rounded down or up.

## Results

From `signoff sim signoff/dtcpll.toml logic` at commit 1a5668c (2026-12-21),
31 cases, all passed, 4.08 minutes on two workers and 8.0 core-minutes, with
the machine shared with other runs (load about 6 on 8 cores). The figures are
those of the run at 65192fb, which had the same RTL and cases. The plant is the model's
typical stand-in (`PlantParams.typical()`), changed as each case says, with its
noise off unless jitter is on.

| case | plant | figure | limit |
|---|---|---|---|
| reset | typical | no unknown output from reset on, reset values right after an asynchronous assertion | 0 unknown |
| registers | typical | every out-of-range write clamped and flagged, legal writes read back | all |
| SSC centre | typical | word 0x10614E with the default depth: spread cut to the word, `clamped` set, target 7.8225 GHz | no wrap |
| band search at 0.97, 0.985, 1.015 x f_ref | bands scaled | first counts 496, 504, 520 against 496.6, 504.3, 519.7; every count within 1 of the edges driven; chosen band nearest in its range and reaching 7.96 and 8.00 GHz | 1 count |
| dead bias | bias never starts | zero count, `search_err`, retry from bias settle | raised |
| calibration | K_vco 0 and 0.25 x typical | `search_err` before the loop closes | raised |
| calibration resolution | ideal divider at K_vco 2.99, 2.51, 2.96 GHz/V (tt, ss, ff) | worst -3.48, -3.36, +4.30 % against the design product; 3.26, 2.71, 3.38 % against the ideal count's code (reported) | 5 % |
| loop close | typical, vctrl from 0 | lock at 33.16 us, locked counts 512 | 40 us, 512 +- 1 |
| LMS a = 0.536 | 250 ps span | g -0.07 % (jitter off), +0.03 % (on), sign at 0.02 and 0.95 ns alike | 2 % |
| LMS a = 1/64 | 250 ps span, trim servo running | g -0.43 % (off), -0.13 % (on) | 0.5 % |
| SSC, three periods | low gain, sampler offset +-15 ps | `lol` low; g within 1.30 % of the centre ideal, jitter on or off; trim 8 to 58 | 2 % |
| SSC on the ss plant, three periods | the ss corner's own plant (check run of 13ec6b4), sampler offset +-15 ps | `lol` low, trim 13 to 56; jitter off: g within 1.96 %, lock at 39.72 and 36.44 us; jitter on: g within 3.35 %, a listed miss (`doc/notes/review-r3-ss-plant.md`) | 2 % |
| slow slip | typical, one div edge dropped in 1 000 cycles | `lol` raised | raised |
| DTC span 120 ps, seeds 6 to 8 | typical, noise on | `range_err` within 20 us of LMS start at every seed | 20 us |
| DTC span 130 ps (seeds 6 to 8), 165 ps (seed 6) | typical, noise on | no `range_err` in 100 us | none |

The low-gain plant is built from the typical one (K_vco and pump 20 % low,
R and C 20 % high, 5 % pump mismatch). The four cases on the ss plant, the
corner with the lowest loop gain after calibration, came later: the logic
bench at 78861e4 ran 35 cases with no failure, the two jittered ss cases
judging `lol` only and recording g, since the ss corner's 5.7 ps of DTC
jitter an edge walks g by about 1 % rms.
