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
