# Duty bench started from the nominal's settled state

The duty bench spent most of its time letting restore and obuf's corrector
settle from 0 V, once for every seed and window end, and searching band and
vctrl from scratch for every seed. It now settles them once a corner on the
nominal ring and starts every seed from there. The seeds, both window ends,
the band rule, the 10 MHz tuning tolerance, the 2 ps step (1 ps at ff), the
bias block with `fast` low and the nine cycles read are the same as before.

## How a corner runs

- The nominal ring is tuned as before, with cold tuning runs, and a cold
  4.4 ns duty run is made at each window end. Its duty is printed
  (`nominal_low_duty_p_pct` and so on) and its node voltages at 4.4 ns are kept
  with ngspice's `wrnodev`.
- A seed's tuning runs start from that state, with obuf's nodes left out and
  the off band plates at vdd, and read the ring from 0.15 ns of a 0.7 ns run.
  A band too slow for four edges goes on to the cold 1.1 ns and 1.6 ns runs.
- The band follows the same rule as before: at the window's bottom the
  fastest band at or below 7.96 GHz, at the top the slowest at or above it.
  The search starts from the nominal's band. A band's frequency is predicted
  from a band the seed has read and the nominal's readings at the same end,
  and the band is simulated only where the prediction lies within 1 % of
  7.96 GHz.
- vctrl comes from a secant that starts on a parabola through the nominal's
  own readings of the band, scaled to the seed's reading at the end.
- The duty run starts from the same state with the seed's own bias operating
  point, and reads the same nine cycles from 1.6 ns of a 2.8 ns run. A seed
  whose reading moves by more than 0.03 point against the reading from 1.2 ns,
  and a seed moved to another coarse range, is run cold for 4.4 ns as before.
  At ss every seed's duty run is cold (see below).
- One worker by default (`DUTY_WORKERS` overrides it), and the worst duty so
  far is printed after every seed.

Note that the state is node voltages only. Devices' internal nodes and the
integration history start afresh, which the 1.6 ns before the reading covers.

## Where the time went

Runs at tt through `signoff sim`, seconds of wall time summed over the runs of
each kind. f06a9c6 is the bench before (two workers, load 6 to 11 on 8 cores,
22.2 core-minutes), c458acd the warm start with the duty read from 1.6 ns (one
worker, load 10 to 11, 16.8 core-minutes).

| runs | f06a9c6 count | f06a9c6 seconds | c458acd count | c458acd seconds |
|---|---|---|---|---|
| duty, 4.4 ns cold | 64 | 976 | 6 | 83 |
| duty, 2.8 ns warm | | | 60 | 561 |
| tuning, cold | 309 | 585 | 48 | 85 |
| tuning, 0.7 ns warm | | | 210 | 272 |
| operating point | 33 | 9 | 33 | 9 |

Before, a seed took 4 to 20 tuning runs (9.2 on average) and the nominal 15.
The counts include the nominal's runs.

## Checks against the bench before

A nominal duty run at tt read 50.936 and 50.160 % at vctrl 0.270309 V, and
50.973 and 50.140 % at 0.270300 V, so the cold reading itself moves by about
0.04 point with the time steps.

We tried starting the duty run from other states on seeds 1 and 3 at tt:
- from the seed's own settled low-end state for its high end, the change of
  band and vctrl moved restore's bias and left 0.07 to 0.17 point after
  0.8 ns;
- from the nominal's state with the corrector's nodes taken from the seed's
  low end, 0.05 to 0.08 point after 0.8 ns;
- from the nominal's state alone, within 0.03 point after 1.2 ns.

`benches/duty_compare.py` compares every seed's figures with the log of
f06a9c6 at tt, kept in `tests/cases/duty-tt-f06a9c6.log`.

| commit | duty run read from | largest difference (points) | cases over 0.05 | core-minutes |
|---|---|---|---|---|
| 105953f | 1.2 ns of 2.4 ns | -0.049 (seed 13, high end, clkp) | 0 of 128 | 14.6 |
| c458acd | 1.6 ns of 2.8 ns | +0.024 (seed 15, low end, clkn) | 0 of 128 | 16.8 |
| 8d2708c | 1.6 ns of 2.8 ns, kept within 0.03 point | +0.024 (seed 15, low end, clkn) | 0 of 128 | 17.2 |

At 1.2 ns the differences followed the seed's distance from the nominal, at
2.6 % of it, so the settle time was raised to 1.6 ns. 105953f also started the
secant on the nominal's chord, which overshot in every seed, and walked the
bands one run at a time.

## Warm duty runs at ss

At ss (c458acd) 34 of the 64 warm runs moved by more than 0.1 point between
the readings from 1.2 and 1.6 ns and were run again cold. Where both ran, the
warm reading sat up to 1.3 times that movement from the cold one (0.35 point
at most, seed 16), so the bound for a warm run was cut to 0.03 point (8d2708c).
In that run 50 seeds and ends went on to the cold run, and the ones that had
moved by only 0.036 to 0.05 point sat 0.08 to 0.12 point from their cold
reading, two to three times their movement. The warm run at ss does not settle
towards the cold reading within its 2.8 ns, and the cause is not traced. Every
duty run at ss is now cold (e9f74b4), and its tuning runs stay warm.

At tt no kept reading moved by more than 0.028 point (8d2708c), and every
seed sits within 0.024 point of the bench before. At ff the bench of e9f74b4
was run once more with ff added to the cold corners in a scratch copy (not
committed): every seed's cold reading sat within 0.016 point of its warm one
in the run of c458acd (48.938 to 52.281 %, 29.8 core-minutes and 29.9 minutes
at a load of about 8).

## Runs

`signoff sim signoff/dtcpll.toml duty --corner C`, one worker, with other
runs beside it at a load of 7 to 11 on 8 cores (10 to 11 for c458acd, 7 to 8
for 8d2708c and e9f74b4). The figures before are those the project last
recorded for the bench. Tuning runs are the seeds' own, without the nominal's.

| corner | commit | duty (%) | before (%) | skew (ps) | cold duty runs | tuning runs | wall (min) | core-minutes |
|---|---|---|---|---|---|---|---|---|
| tt | f06a9c6 (bench before, two workers) | 48.837 to 52.037 | 48.89 to 51.99 | 1.77 | 64 | 294 | 13.3 | 22.2 |
| tt | 8d2708c | 48.834 to 52.045 | 48.89 to 51.99 | 1.76 | 7 | 243 | 17.3 | 17.2 |
| ss | 8d2708c | 48.395 to 51.315 | 48.51 to 51.22 | 1.96 | 50 | 191 | 20.4 | 20.3 |
| ss | e9f74b4 | 48.395 to 51.315 | 48.51 to 51.22 | 1.96 | 64 | 191 | 14.7 | 14.7 |
| ff | c458acd | 48.944 to 52.279 | 48.94 to 52.28 | 1.57 | 0 | 282 | 24.2 | 24.0 |

The rows of the bench as it stands are tt at 8d2708c, ss at e9f74b4 and ff at
c458acd. The later commits change nothing at tt and ff: no warm run kept at
ff moved by more than 0.017 point, and only ss runs cold.

The aim of about 6 core-minutes a corner is not reached. The nine cycles read
with obuf at a 2 ps step cost about 4 s a seed and end at tt, 4.3 core-minutes
a corner by themselves, and the settling before them and the tuning runs cost
as much again. ff runs at a 1 ps step and costs about half as much again as
tt, and ss runs every duty run cold.

## Later

The ss duty runs are warm again since 0535dcc: each run lasts 4.0 ns and is
read from 2.8 ns, and the old cold reading turned out to be the one still
moving (see the note on the duty bench's cost).
