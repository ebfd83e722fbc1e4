# Duty bench's cost

The duty bench keeps its 32 seeds, both window ends, the band rule, the
10 MHz tuning tolerance, the nine cycles read and its drift bounds. Its
tuning now takes fewer runs, ff runs at a 1.5 ps step, and ss reads its seeds
from the nominal's state as tt and ff do, later in a longer run. It costs
14.5, 12.9 and 16.4 core-minutes at tt, ss and ff at a load of 7 to 9 on 8
cores (15.6 at tt in a second run), against 17.4, 15.2 and 28.4 in the check
run of a44209f at a load of 13 to 14. The aim of about 6 a corner is not reached.

## Where the time went

Wall time of the runs of each kind summed over a corner, from the run folders
(the time from a run's first file to its last). The check run of a44209f ran
at a load of 13 to 14, the run of 0ee5a1b at about 8.

| runs | tt a44209f count | tt a44209f (min) | tt 0ee5a1b count | tt 0ee5a1b (min) | ff a44209f count | ff a44209f (min) |
|---|---|---|---|---|---|---|
| seed duty, warm 2.8 ns | 60 | 15.5 | 60 | 7.8 | 64 | 23.1 |
| seed duty, cold 4.4 ns | 8 | 3.2 | 8 | 1.6 | 0 | |
| seed tuning, warm 0.7 ns | 210 | 7.5 | 210 | 3.8 | 282 | 14.9 |
| seed tuning, cold | 33 | 1.6 | 21 | 0.5 | 0 | |
| nominal tuning and duty | 17 | 1.8 | 17 | 0.8 | 19 | 2.8 |
| operating points | 33 | 0.3 | 33 | 0.1 | 33 | 0.3 |

The 64 warm duty runs are about half of every corner, and the tuning runs
about a third. A warm tuning run costs about 1 s of CPU at tt, a warm duty
run about 6 s, and ff costs about twice as much per nanosecond as tt at its
old 1 ps step.

## Tuning

`tune_end` and `secant` were a second band walk and vctrl search beside
`Ring.band_for` and `Ring.vctrl_for`. Both now live in `Ring`: `band_for`
bisects without a start band and walks from one with it, and with a guide it
passes over the bands that the nominal's band table places more than 1 % from
7.96 GHz. Before, only the outward direction jumped, so a seed too fast at the
low end or too slow at the high end read one band a run. `vctrl_for` is one
secant on the band's readings, from both window ends or from the guide's first
guess, and stops after 12 runs. The nominal's search is unchanged.

- The guide's band table takes the bands outside the span read at its own
  window end from the other end's readings. At ff the nominal read bands 7 to
  15 at 0.2 V, and seeds down to band 4 walked there a band a run. The ratio
  of bands 8 and 9 differs by 0.06 % between 0.2 and 0.535 V at ff.
- A seed moved out of the nominal range walks from the nominal's band with the
  guide's first guess, where it bisected from band 15 and read both window
  ends. Seed 6 at tt took 5 and 8 tuning runs at its ends, against 11 and 9.
- At ff the seeds took 241 tuning runs against 282, at tt 231 against 243.
  The secant takes one to two runs after the band's reading, as before.

## Step limit

At ff a 2 ps step stops every run tried, warm tuning runs of seeds 5 and 12
and a warm duty run of seed 5, on a time step too small at `xbias.nbias`
about 0.45 ns in. 1.5 ps runs through them. Against 1 ps, on runs of the check
run's decks:

| run | 1 ps | 1.5 ps | CPU time 1 ps | CPU time 1.5 ps |
|---|---|---|---|---|
| ff nominal tuning, band 0 at 0.535 V | 12.6166 GHz | 12.6152 GHz | 2.9 s | 2.4 s |
| ff seed 5, low end, warm duty from 1.6 ns | 51.701 / 51.178 % | 51.708 / 51.171 % | 14.7 s | 12.1 s |

At tt the 2 ps step does not bind. Seed 5's warm duty run read 50.866 /
50.643 % at 1 ps and 50.861 / 50.642 % at 2 ps, and a 4 ps limit took more CPU
time than 2 ps (13.9 s against 12.2 s for 4.4 ns), so tt and ss keep 2 ps.

## Warm duty runs at ss

Every duty run at ss was cold, read from 3.2 ns of 4.4 ns, because a warm
reading from 1.6 ns sat 0.08 to 0.18 point from it (duty-bench-warm-start).
Long runs show that the cold reading is the one still moving. From the
nominal's state a seed's reading at ss is still 0.13 to 0.23 point off at
1.6 ns, overshoots a little at 2.4 ns and has settled by 2.8 ns, where a cold
run is still 0.04 to 0.05 point away at 3.2 ns. Runs on the check run's decks
and settings, clkn (clkp for seed 26, whose warm reading is the bench run's of
d22726a) in %:

| seed and end | cold, from 3.2 ns of 4.4 ns (a44209f) | warm, from 2.8 ns | long run, 9 cycles from 4.8 ns or later |
|---|---|---|---|
| 16 low | 48.399 | 48.365 | 48.352 (warm and cold, 8 ns) |
| 20 low | 48.708 | 48.661 | 48.662 (warm, 6 ns), 48.678 (cold, 6 ns, still moving) |
| 23 low | 48.815 | 48.778 | 48.771 (warm, 6 ns) |
| 26 high | 50.154 | 50.222 | 50.205 (cold, 8 ns) |

The warm run at ss is now 4.0 ns, read from 2.8 ns and checked against the
reading from 2.4 ns within 0.03 point, with the cold run behind it as at tt
and ff. In the run of d22726a all 64 warm runs were kept, the largest drift
was 0.014 point, and the figures moved by up to 0.068 point (40 of 128 by
more than 0.05) towards the long runs: `duty_min_pct` from 48.399 to 48.356 %
and `duty_max_pct` from 51.311 to 51.357 %. The old ss figures were read too
early by about 0.05 point.

## Tried and not taken

- Fewer cycles. On the check run's waves cut at 2.5 ns, the six or seven
  cycles from 1.6 ns sit within 0.010 point of nine at tt and 0.006 at ff,
  but their drift against the reading from 1.2 ns grows: 8 of the 60 warm
  runs at tt, against 4, would
  fail the 0.03 point check and go on to a cold run worth about 1.5 warm ones,
  which takes back the 11 % saved.
- Warm tuning runs of 0.55 ns instead of 0.7 ns read within 1.7 MHz of the
  longer runs, but bands below about 6.7 GHz would give too few edges and go
  on to the cold runs.
- The duty deck's `chgtol=1e-17` was left as it is. The default took 14 %
  less CPU time on one warm run at tt and moved its duty by 0.008 point. The
  loop's charge tolerance note shows how that floor guards nodes of small
  charge, and it was not studied further for this deck.

## Runs

`signoff sim signoff/dtcpll.toml duty --corner C`, one worker, with the other
helpers' runs beside it at a load of 7 to 9 on 8 cores. The check run of
a44209f (`.ci/run`, load 13 to 14) is beside each.

| corner | commit | duty (%) | check run (%) | skew (ps) | cold duty runs | tuning runs | wall (min) | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | a44209f, check run | 48.834 to 52.042 | | 1.758 | 8 | 243 | 29.8 | 17.4 |
| tt | 0ee5a1b | 48.834 to 52.042 | 48.834 to 52.042 | 1.758 | 8 | 231 | 14.6 | 14.5 |
| tt | 9a0195c | 48.834 to 52.042 | 48.834 to 52.042 | 1.758 | 8 | 231 | 15.7 | 15.6 |
| ss | a44209f, check run | 48.399 to 51.311 | | 1.964 | 64 | 191 | 26.0 | 15.2 |
| ss | d22726a | 48.356 to 51.357 | 48.399 to 51.311 | 1.965 | 0 | 191 | 13.0 | 12.9 |
| ff | a44209f, check run | 48.942 to 52.278 | | 1.564 | 0 | 282 | 41.2 | 28.4 |
| ff | 3bdbc09 | 48.935 to 52.282 | 48.942 to 52.278 | 1.564 | 0 | 241 | 16.5 | 16.4 |

At tt every seed's figure sits within 0.020 point of the check run (seed 21,
moved to range 1, tuned to a slightly different vctrl), at ff within 0.013.
The two tt runs give the same figures seed for seed, and their CPU times
differ by 8 % with the shared machine's load.
The bench has run about 1.7 times as long at CI's load as at a load of 7 to 8
(29.8 against 17.3 minutes at tt, 26.0 against 14.7 at ss), so ff is
estimated at about 28 minutes in CI, and the bench's `minutes` is 60.

The aim of about 6 core-minutes a corner needs the warm duty runs cut, which
are 7.8 to 8.9 minutes of every corner by themselves: nine cycles through
obuf at a 2 ps step after 1.6 ns of settling (2.8 ns at ss). A start closer to
each seed's own settled state is the next lever, since reading fewer cycles
sends more seeds to the cold run.
