# Model bench run time

The model bench took 21.4 minutes at tt in the last CI run and printed
nothing before its end. It now runs at most two heavy processes at once
(ngspice runs, spur seeds and the cold start share one gate of two), prints
each figure as soon as it is measured, writes each deck's wall seconds to
`decks.log` in its run folder, and prints `core_minutes` (its own and its
children's CPU time) and `wall_minutes` at the end. Neither is a row.

## Profile

A tt run of a3e5595 with two workers, at a load of about 4 on eight cores,
took 14.8 minutes and 28.6 core-minutes. Core seconds by deck:

| decks | before | after (222b76a, load 7 to 8) | what changed |
|---|---|---|---|
| tuning curves near 8 GHz | 306 | 224 | first run 2 ns long, not 4 ns, for bands near 8 GHz |
| DTC | 282 | 215 | every eighth code, then every code up to 1.5 times one VCO period |
| sampler | 220 | 114 | offset by bisection at the middle trim only; the trim step from the clock edge at trims 0 and 63 in one transient |
| pump | 149 | 122 | calibrated codes and their neighbours at all three temperatures, 7 vctrl points instead of 11 |
| ring kicks and sensitivity | 588 | 556 | none (load) |
| band centres | 91 | 142 | none (load) |
| PFD | 40 | 33 | -+2 ps only, the model reads nothing else |
| spur seeds, cold start | not counted | 100 | eight seeds in place of one |
| excess channel noise | none | 30 | new |

Checks that the cuts leave the figures alone, at tt:
- Pump on 6 vctrl points instead of 11 (the same run's data, every other
  point): bandwidth 4.09863 against 4.09874 MHz, margin unchanged.
- Trim step from the clock edges: 1.32889 ps against 1.3291 ps by bisection.
- DTC: the codes above 1.5 times one period are never asked for (LMS starts
  6.5 % from its ideal gain at tt and the dither adds one code). A 2 ps step
  limit was tried instead and left out: t0 moved 0.14 ps and the INL 0.07 ps.
- Ring transients at 0.625 ps (200 steps a cycle) instead of 0.5 ps, the noise
  bench run alone at tt's lock point: ring L(1 MHz) -94.979 against -94.973
  dBc/Hz, rj 1.0366 against 1.0368 ps, the supply's sensitivity ratio 1.0098
  against 1.0099, 17 % less CPU time. Kicks 4.6 cycles apart instead of 6.6
  were tried and failed (too few clean edges around a kick).

## Runs

One corner after the other on the shared machine, `signoff sim
signoff/dtcpll.toml model --corner CORNER`; wall and core minutes as the
bench prints them (`wall_minutes`, `core_minutes`).

| corner | commit | load (1 min, at the end) | wall (min) | core (min) | pm_deg | bw_mhz | rj_ps | rj_excess_ps | spur_dbc | dtc_gain_err_post_pct | lock_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | a74957c | 5 to 6 | 10.26 | 20.01 | 67.84 | 4.285 | 1.033 | 1.394 | -50.24 | 0.342 | 26.61 |
| ss | c152d47 | 5 to 7 | 8.22 | 16.08 | 66.43 | 3.510 | 1.038 | 1.408 | -43.47 | 0.552 | 28.25 |
| ff | c152d47 | 13 rising to 23 | 11.90 | 23.29 | 66.81 | 4.511 | 0.995 | 1.353 | -51.50 | 0.397 | 28.25 |

The tt run's bench is that of c152d47 (only the sign-off entry's minutes
changed between them). Every row the bench feeds is met at all three corners;
`loop_bandwidth` is a row at tt only (3.51 MHz at ss and 4.51 at ff are
printed, not judged there).

Against the aim of 12 minutes and 15 to 20 core-minutes a corner: the wall
time is met at every corner, the core time at tt and ss, not at ff (23.3
core-minutes, while the load rose to 23). ff measures 248 DTC codes (LMS starts
31 % below the ideal gain there, so nearly every code is read), against 172 at
tt and 144 at ss. The ring's five kicked transients and the sensitivity run
are now the largest part (about 8 core-minutes); kicks closer together failed,
and fewer kicks would coarsen the impulse sensitivity.

The bench's `minutes` is 24, about twice a corner's time at a load of 5 to 7.
At CI's load of 13 to 19, where a run goes at about half speed, a corner may
need most of that.
