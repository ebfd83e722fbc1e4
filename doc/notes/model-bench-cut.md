# Model bench: run time and divd's real loads

The model bench took 19.9, 17.6 and 21.1 minutes and 22.8, 19.8 and 23.9
core-minutes at tt, ss and ff in the check run of a44209f (CI's load 13 to
14). Its `decks.log` at tt put the time in these decks (wall seconds at that
load, two runs at a time):

| decks | wall (s) | share |
|---|---|---|
| ring kicks (five runs) and the frequency sensitivity | 749 | 32 % |
| DTC, 172 codes one by one | 377 | 16 % |
| band centres, 12 points at each of three temperatures | 270 | 12 % |
| tuning curves near 7.98 GHz, 9 curves and neighbours | 270 | 12 % |
| spur seeds, 8 processes of the sampled model | 168 | 7 % |
| pump, corner and both temperature ends | 155 | 7 % |
| sampler offset, 10 bisection runs | 152 | 7 % |
| PFD, bias, cold start, trim, the rest of the noise part | 190 | 8 % |

## What changed

No row is dropped and every measure is kept: the `.noise` runs, the worst of
8 spur seeds, the worst calibration draw and the temperature ends.

- Oscillator decks. Each point's run used to be 4 ns (2 ns near 8 GHz), or
  2.5 times that when the twelfth rise had not come. The points now run
  slowest first (a higher range, a lower band and a higher vctrl run faster),
  and a run ends a tenth and 0.1 ns past the twelfth rise of a point that runs
  no faster. The measured rises are the same, so the frequencies are too: the
  12 band centres at tt agree with the check run's to all six printed digits,
  at 23.0 CPU seconds against 55.9.
- DTC. A run ends 50 ps after its code's edge instead of 0.3 ns, and a run
  that ends too soon is repeated twice as long. Codes are measured one by one
  up to four past the larger of LMS's start and the code of one VCO period,
  instead of 1.5 times the period's code. The locked loop's code is
  floor(g r + d) with r and d under 1, so it never passes the gain g, and the
  bench now fails if the spur runs read a code above those measured one by
  one. At tt they read up to code 111, with codes measured to 116.
- Sampler offset. The bisection runs over -+7.5 ps in 8 tries, which ends at
  the same 0.059 ps as -+30 ps in 10, and goes on over -+30 ps only if the
  narrow search ends at its edge. The threshold at tt is the same
  (-0.205078 ps) from 8 runs instead of 10.
- Pump. At the temperature ends only the calibrated codes are measured (5 at
  tt instead of 9); the model reads no other code there. The corner's own
  temperature keeps the neighbours and the mismatch seeds' code.
- Noise part. The DTC's transient ends at 1.6 ns instead of 3.3 ns, and the
  run with excess channel noise takes the ramp's slope and length, divd's
  slope and the trip point from the kit's run, since NTNOI moves only noise.
  The ring kicks are placed on the ring's measured period, 4.618 cycles apart
  (see the note on the ring kicks' phases).
- Sampled model. The tuning curve's segment is found without numpy's scalar
  clip and brentq's tolerance is computed once. A spur seed at tt gives the
  same figures in 10.7 CPU seconds against 17.0, both under the profiler.

Left as they were: the five ring transients at 0.625 ps and the sensitivity
run (together 31 % of the deck time at tt after the cuts), the 1 ps step
limit of the DTC runs, the 7-point tuning curves at every temperature and the
pump's 7-point sweeps. A reference-free impulse sensitivity (a line fitted to
each kicked run's own edges) was tried on the check run's tt waveforms and
differed from the reference run's by 3.8 % rms and up to 18 %, so the
reference run stays.

## divd's loads (N21)

The bench's DTC deck loaded divd with 3 fF, where `benches/dtc.sp` drives the
sampler cell and a copy of the PFD's divd inverters. The deck now drives two
copies taken from the corner's netlist by `model.measures.divd_input_copy`:
the sampler's divd delay line (`Xdivd`, held at the middle trim code as the
sampler wires it) and the PFD's divd inverters. The DTC current was already
the bias block's `ib_dtc` with `fast` low. The whole sampler cell in place of
its divd line gave the same delays to 0.02 ps over codes 0 to 4 at tt and
took twice the CPU time, as REF's delay line and the latch are evaluated at
every step.

The noise part's DTC transient, which gives the ramp's slope and length and
divd's slope, now has the same loads. Its `.noise` runs keep 3 fF on divd: with
the sampler's copy, the operating point fails under the sparse solver that
`.noise` needs (KLU breaks `.noise`), with singular internal nodes of the
copy's MOS capacitors, and under KLU only with the run latch set by `.ic`.
These runs hold the ramp or sit in reset, where divd's load does not reach the
ramp or the threshold.

The real loads are lighter than 3 fF. At tt t0 moved from 349.7 to 341.8 ps and
the LSB from 1.21336 to 1.21345 ps, and divd's slope went from about 33 to
82 mV/ps, so the sampler's jitter (its input noise over divd's slope) fell
from 0.50 to 0.20 ps. The spur seeds draw the sampler's noise and read the
DTC table, so the worst seed's spur and gain error moved (table below).

## Operating point of the DTC runs at ff

The first ff run with divd's loads (9575c1f) stopped in its coarse DTC deck:
code 136's transient operating point failed ("timestep too small", trouble
at `xbias.nbias`) after gmin and source stepping, while the codes around it
went through. The old deck with 3 fF had gone through at every code. With
10 GOhm of shunt on every node in place of 1 TOhm the point went through, but
at 319.5 ps against 340.2 ps between its neighbours, a bias state with the
DTC's current about 6 % high, so the shunt was left as it was. Two other
starts each let code 136 through and failed another code instead: a
`.nodeset` of the bias block's nodes (e2af0e7, code 32) and the same nodes
held by `.ic` (5db5eed, codes 200 and 248), each value read at the start of a
2 ps transient of the same deck at code 0 (a plain `op` leaves out the run
latch's `.ic` and fails there too). The failing code moves from run to run
and from start to start, so the cause looks numerical rather than a second
state of the circuit.

The bench now runs every code from the solver's own start, as before, and
runs a code whose operating point failed once more with the bias block's
nodes held by `.ic`, and then with them as a `.nodeset`. A code that fails
every start, or any other failure, fails the bench, and each rerun is
printed. Codes that went through from two starts agree within 0.02 ps (ff:
251.794 against 251.812 ps at code 24, 333.991 against 333.988 ps at code
128). `tests/test_model_bench.py` checks that only the failed codes run again
and that another error, or a code that fails every start, fails.

## Runs

`signoff sim signoff/dtcpll.toml model --corner C` on the shared machine, one
corner at a time; load is the 1-minute average during the run. The check run's
figures are in parentheses.

| corner | commit | load | wall (min) | core-minutes | pm_deg | bw_mhz | rj_ps | rj_excess_ps | ring FoM (dB) | sampler jitter (ps) | spur_dbc | gain error after LMS (%) | lock_us | DTC codes run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9575c1f | 5.5 to 7 | 8.6 (19.9) | 16.9 (22.8) | 67.61 (67.61) | 4.180 (4.180) | 1.080 (1.068) | 1.474 (1.456) | 166.76 (167.51) | 0.20 (0.50) | -51.04 (-51.26) | 0.50 (0.32) | 34.80 (34.80) | 135 (172) |
| tt | 16a0130 | 4.8 to 5.4 | 5.6 (19.9) | 11.0 (22.8) | 67.61 (67.61) | 4.180 (4.180) | 1.080 (1.068) | 1.474 (1.456) | 166.76 (167.51) | 0.20 (0.50) | -51.04 (-51.26) | 0.50 (0.32) | 34.80 (34.80) | 135 (172) |
| ss | 16a0130 | 4 to 7 | 5.0 (17.6) | 9.7 (19.8) | 66.30 (66.30) | 4.449 (4.449) | 1.325 (1.326) | 1.827 (1.828) | 165.73 (165.72) | 0.40 (1.00) | -48.21 (-48.40) | 0.40 (0.28) | 36.44 (38.08) | 135 (144) |
| ff | 16a0130 | 3.6 to 5.4 | 5.3 (21.1) | 10.1 (23.9) | 64.62 (64.62) | 4.426 (4.426) | 0.858 (0.858) | 1.166 (1.166) | 167.82 (167.83) | 0.11 (0.26) | -51.69 (-52.04) | 0.25 (0.22) | 36.44 (36.44) | 180 (247) |

The check run's wall and core figures are at CI's load of 13 to 14 and these
at 4 to 7, so only the core-minutes compare, and those only roughly: the two
tt runs, which printed the same figures, took 16.9 and 11.0 core-minutes at a
load of 5.5 to 7 and of about 5. Every row the bench
feeds is met at every corner. `loop_bandwidth` is judged at tt only, and
`signoff sim` prints it as missed at ss and ff (4.449 and 4.426 MHz), the
same figures as in the check run. The loop's figures (margin, bandwidth,
codes, K_vco) are unchanged at every corner. `rj_ps` moved at tt through the
ring kicks' phases, and elsewhere by under 0.1 %. At ff codes 136 and 146
were run again from the bias block's start; at tt and ss
no code was. The lock time at ss moved from 38.08 to 36.44 us, as the cold
start runs on the plant with the new DTC table and sampler noise.

At 11 to 17 core-minutes at tt and about 10 at ss and ff the bench is over
the aim of 8 to 10 a corner at tt, and the ring transients and the sensitivity run
(31 % at tt) are the next item. Fewer kicks, fewer settling cycles or a
longer step would coarsen the ring's noise, and none was made.

The bench's `minutes` is 32 (it was 60): tt's 16.9 core-minutes on two
runs at a time, at the 0.6 of a core that each gets at CI's load of 13 to 14,
come to about 14 minutes, and 32 is over twice that.
