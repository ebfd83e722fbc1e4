# Charge tolerance of the loop decks

The settling decks stopped on a time step too small where the sampler's
sense amplifier switches: at ff in the settling pre-run (3.687 ns), and at tt
in the settling run (221 ns) in the check run of 3c50931. The cause is the
charge tolerance (see the note on the sampler's stops in the closed-loop
decks). In ngspice the truncation-error test allows each charge an error of
reltol x max(|q|, chgtol), so the floor that protects a node of small charge
is the product reltol x chgtol, not chgtol alone. The sense amplifier's
internal nodes hold about 0.1 fC, and at the default chgtol of 10 fC the test
never limits a step on them.

The settling decks now run at `chgtol=1e-17` at every corner, with the
default reltol of 1e-3, which gives a floor of 1e-20. This is the setting
with which the sampler deck ran through at every divd offset. The
all-transistor decks run at reltol 1e-4. At tt and ss they ran through
without a tolerance of their own and keep the default. At ff they take
`chgtol=1e-15`, a floor of 1e-19, for the reasons given below.

## Cost of the settling decks at tt

The settling deck of the check run of 3c50931 at tt was cut to its first
45 ns (the pre-part and about 12 compared cycles with the pump on) and run
three times side by side, one thread each, at a machine load of about 7.
CPU time is from `/usr/bin/time`.

| chgtol | step limit | result | CPU time |
|---|---|---|---|
| default (1e-14) | 3 ps | ran through 45 ns | 185.8 s |
| 1e-17 | 3 ps | ran through 45 ns | 216.7 s |
| 1e-17 | 4 ps | ran through 45 ns | 194.9 s |

The tolerance costs the settling deck 17 % at tt. With it, the 4 ps limit
ran through the pump's first compared cycles, where a 4 ps run without it had
stopped (see the note on the settling run's step limit), and it won back
10 %. The divided edges of the 4 ps run stay within 2.1 ps of the 3 ps run
with the same tolerance, and those of the run without the tolerance within
2.6 ps, so the step limit moves them no more than the tolerance does. A 4 ps
limit was not run over a whole settling run, so the bench keeps 3 ps.

## The bench at ff

`signoff sim signoff/dtcpll.toml loop --corner ff` on commit 0fd8c9f, with
the all-transistor decks at `chgtol=1e-16` (the settling decks' floor), at a
machine load of 8 to 10 on eight cores. Every loop row printed at ff for the
first time.

| figure | ff, 0fd8c9f |
|---|---|
| `locked` | 1 (final mean -8.25 ps after an 87.42 ps step, spread 2.04 ps, drift 0.150 ps a cycle) |
| `step_err_pct` | 7.05 |
| `count_ok` | 1 |
| `sign_ok` | 1 (the pair's difference from 39.98 to 22.07 ps, vctrl 1.594 mV apart) |
| `start_error_pct` | +0.0143 (one transistor pre-run) |
| paired runs' own period before their steps | -0.0152 % (late), -0.0150 % (early) |
| `power_mw` | 5.113 |

The fits took 6.5 minutes and chose the lock point of the check run of
3c50931 (range 0, band 10, I_cp code 33, vctrl 0.3495 V). The settling
pre-run, which had stopped at 3.687 ns, ran through, and so did the settling
run, at 23.5 s a cycle, which ended 47 minutes into the bench. The +20 ps
run went past 21.637 ns, where it had stopped in the check run, and ran
through.

The bench took 78.0 minutes and 135.6 core-minutes. The paired runs took
250 s a cycle and 42.7 CPU-minutes each, and were the bench's longest path.

## The bench at tt

`signoff sim signoff/dtcpll.toml loop --corner tt` on commit 0fd8c9f, at a
machine load of 5 to 8. At tt the all-transistor decks keep the default
tolerance, so the change from 1e-16 to 1e-15 at ff does not touch this run.

| figure | tt, 0fd8c9f | tt, check run of 3c50931 |
|---|---|---|
| `locked` | 1 (final mean -5.59 ps after 87.49, spread 1.44, drift 0.066) | none, stopped at 221 ns |
| `step_err_pct` | 7.13 | none |
| `count_ok`, `sign_ok` | 1, 1 (40.00 to 23.64 ps, vctrl 1.692 mV apart) | the same |
| `start_error_pct` | -0.0132 | -0.0132 |
| `power_mw` | 3.307 | 3.307 |
| settling run, a cycle | 15.79 s | |
| paired runs, a cycle | 51.4 and 51.6 s | 114.6 and 115.8 s |
| fits | 5.2 min | 10.9 min |
| bench | 32.3 min, 61.0 core-minutes | 49.4 min, 61.0 core-minutes |

The settling run went past 221 ns and ran through. The fit and the paired
runs gave the check run's figures exactly. The bench is within half of its
100 minutes at this load, and it still misses the aim of 40 core-minutes a
corner by 21. Most of it is the settling run (26 minutes of wall time on one
thread) and the two paired runs (12 minutes each).

## The settling run at ss

The bench was not run at ss. The settling deck of the check run of 3c50931
at ss, which that run had left at 281 ns when it was stopped, was run alone
with `chgtol=1e-17` added and ran through all 317.7 ns in 23 CPU-minutes.
Its edges were not judged, so ss has no new loop figure.

## The paired runs at 1e-15

The +20 ps deck of the check run of 3c50931 at ff (the same blocks and lock
point, with a transistor pre-run at the default tolerance) was run alone with
`chgtol=1e-15` added, beside the bench's paired runs. It ran through all
44.9 ns, past the stop at 21.637 ns, in 25.1 CPU-minutes, against 42.7 for
the bench's +20 ps run at 1e-16. The -20 ps run, which ran through at the
default tolerance, and the transistor pre-run were not run at 1e-15.

## What we do

The all-transistor decks now take `chgtol=1e-15` at ff, because at 1e-16 the ff bench would take about 80 minutes, past CI's time.
The ff figures above come from the 1e-16 run, and the whole bench has not yet
been run at 1e-15. At 1e-15 the transistor path at ff should end about when
the settling run does, so the bench should take about 47 minutes at a load of
8 to 10.

## The whole bench at 1e-15 in CI

In the check run of a44209f (`.ci/run` on a clean clone, load about 14) the
ff bench ran the paired runs at 1e-15 on the blocks of this commit, whose
DTC current now follows VDD/R. The -20 ps run ran through. The +20 ps run
stopped at 34.3 ns of 44.6, with singular-matrix warnings at the pump's
`xcp.cascode_p`, so `vctrl_end` had no value and the bench exited 1, which
voided every ff figure. The settling run had already printed `locked` 1
(mean -8.21 ps after 87.40 ps) and a step error of 7.18 %. The bench took
63.6 minutes and 101.2 core-minutes.

So the tolerance that lets the +20 ps run through at ff costs about 80
minutes a bench (1e-16), and the one that fits CI's time (1e-15) does not
hold on these blocks. The four loop rows stay pending at ff. The next step
is to trace what happens at `xcp.cascode_p` where the run stopped, which has
not been done.

Later: the ff stop was traced to the sampler's clock edge and cured with
breakpoints around each reference rise (`loop-ff-sampler-clock.md`). With
them the ff all-transistor decks run through at the default tolerance
(`ci-cut-ff-charge-tolerance.md`); the settling decks keep 1e-17 C.
