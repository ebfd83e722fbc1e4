# The +20 ps run's stop at ff: the sampler's clock edge

In the check run of a44209f the ff +20 ps paired run, at a charge tolerance
of 1e-15 C, stopped on a time step too small at 34.3537 ns of 44.6, after
singular-matrix warnings at the pump's `xcp.cascode_p`. The bench exited 1
and every ff figure was voided.

## Reproduction and trace

The run's own deck (blocks of a44209f, ff, -40 C) was copied and run alone
with every node saved from 33.9 ns. It stopped at the same 34.3537 ns, with
the same warnings, after 16.0 CPU-minutes (16.3 minutes of wall time at a
machine load of 6 to 10).

| time (ns) | what happened |
|---|---|
| 34.2496 | REF rose |
| 34.2552 | divd rose, 5.6 ps late, what was left of the +20 ps step after seven cycles |
| up to 34.33 | the PFD's UP and DN pulses ended and the pump's nodes were back at rest |
| 34.3497 to 34.3537 | the sampler's delayed REF (`xsampler.clock`) rose from 0.007 V to 0.131 V and then to 0.488 V, 0.36 V in one 2 ps step |
| 34.3537 | the run stopped |

The pump was idle at the stop. Over the saved window `xcp.cascode_p` stayed
at 0.2247 V except for 2 mV during the pulse, and `knee_p`, `vbp` and
`replica` moved by well under a millivolt, so the node that KLU named is
incidental. The last five steps stood at the 2 ps limit, the last one across
the clock's edge. In that step the sense amplifier's `early`, `late`, `outm`
and `outp` were kicked to 0.78 to 0.79 V, above the 0.735 V supply, and its
`tail` fell from 0.52 to 0.29 V, while the delayed divd (`data`) was still
low. This is the first kind of stop described in the note on the sampler's
stops in the closed-loop decks. The truncation-error test does not limit a
step on the sense amplifier's nodes, which hold under 1 fC, so a step is
taken straight across the clock's edge and Newton cannot converge at any
smaller step after it. The -20 ps run, whose divd edges come before the
clock, runs through, and the +20 ps run had already passed seven of these
edges, so the stop depends on where a step happens to fall.

## Fix

The test's floor is reltol x chgtol. The settling decks run through at every
corner at a floor of 1e-20 (default reltol, 1e-17 C), as does the sampler
bench. The all-transistor decks at ff now take `chgtol=1e-16`, which gives
the same floor at their reltol of 1e-4. tt and ss keep the default tolerance.

The same deck at 1e-16 C reached 18 ns in 14.5 CPU-minutes, where the
1e-15 C run reached 34.35 ns in 16.0, so the tolerance costs the ff
transistor decks about 1.7 times their CPU time, as it did on commit 0fd8c9f.
That run was stopped at 18 ns to free its core for the bench run, which shows
the whole effect (see the note on the loop bench's run time).

## The bench at ff

`signoff sim signoff/dtcpll.toml loop --corner ff` on commit b77b70a, at a
machine load of 4.5 to 11.6 (mostly 7 to 8) on eight cores, printed every
loop row at ff and met them all.

| figure | ff, b77b70a (1e-16 C) | ff, check run of a44209f (1e-15 C) |
|---|---|---|
| `locked` | 1 (mean -10.62 ps after an 87.40 ps step, spread 1.53 ps, drift 0.102 ps a cycle, cycles 65 to 80) | 1 (mean -8.21 ps, cycles 81 to 96) |
| `step_err_pct` | 7.18 | 7.18 |
| `count_ok` | 1 | none, the bench exited 1 |
| `sign_ok` | 1 (the pair's difference from 40.02 to 22.08 ps, vctrl 1592 uV apart) | none |
| `start_error_pct` | +0.0153 (one pre-run, at the same 0.34816 V) | -0.0017 |
| paired runs' own period before their steps | -0.0152 % (late), -0.0158 % (early) | |
| `power_mw` | 5.135 | |
| bench | 57.3 min, 117.5 core-minutes | 63.6 min, 101.2 core-minutes |

The fit chose the check run's lock point (range 0, band 10, I_cp code 33,
DTC LSB 0.789 ps) in 5.4 minutes. The settling run took 17.05 s a cycle and
ended about 30 minutes into the bench. The transistor pre-run took about
13.5 minutes and the paired runs 170 and 172 s a cycle, about 38 minutes, so
the transistor path was the bench's longest. The tolerance moved the
ring's frequency at the same vctrl by 0.017 % (from -0.0017 to +0.0153 %),
still inside the 0.02 % that a paired run may start from.

## Breakpoints at the clock edge

A shorter step limit (1 ps) would cost about as much as the tolerance, 1.5
times at tt, and does not act on the cause. A cheaper remedy is to make the
solver take short steps only across the clock's edge. We tried it once on
the reproduction deck, at 1e-15 C: a source of its own, loaded by 1 kOhm
and held at 0 V, with a PWL corner every picosecond from 108 to 128 ps after
each reference edge's start, which forces a breakpoint there. The run went
past 34.3537 ns, took steps of 0.04 to 0.5 ps across the clock's edge, and
reached 34.6 ns in 18.4 CPU-minutes, against 16.0 for the reproduction to
its stop (load 7 to 8, and 3 to 10 for the reproduction).

This covers only the clock's edge. The other event of the same note, `data`
rising with the clock still high, follows divd and moves with the loop's
phase error.

## Breakpoints over the whole sampling window

The bench now puts a PWL corner every picosecond from 60 to 200 ps after
each reference rise into the ff all-transistor decks, which covers the
sampler's clock edge (108 to 128 ps after the reference at ff) and its data
edge for a phase error within a few tens of picoseconds either way, and runs
them at 1e-15 C again. The window adds about 140 corners a reference cycle
to the 1600 steps that the 2 ps limit already takes.

`signoff sim signoff/dtcpll.toml loop --corner ff` on the blocks of 223ce2d
with this change, at a load of 1 to 3:

| figure | breakpoints, 1e-15 C | 1e-16 C (b77b70a) |
|---|---|---|
| `locked` | 1 (mean -10.62 ps, spread 1.53 ps, drift 0.102 ps a cycle) | 1 (the same) |
| `step_err_pct` | 7.18 | 7.18 |
| `count_ok`, `sign_ok` | 1, 1 | 1, 1 |
| pair's difference | 40.01 to 22.10 ps | 40.02 to 22.08 ps |
| pair's vctrl apart | 1637 uV | 1592 uV |
| `start_error_pct` | +0.0007 | +0.0153 |
| paired runs' own period before their steps | -0.0006 %, -0.0012 % | -0.0152 %, -0.0158 % |
| `power_mw` | 5.136 | 5.135 |
| paired runs, a cycle | 59.5 and 59.0 s | 170 and 172 s |
| bench | 20.3 min, 49.5 core-minutes | 57.3 min, 117.5 core-minutes |

Both runs pass every loop row, and the settling run is the same deck in
both. The pair's vctrl difference moved by 45 uV (3 %), with the runs'
start errors 0.015 % apart. At the same vctrl the ring ran 0.015 %
slower at 1e-16 C than at 1e-15 C with breakpoints; which of the two is
nearer the ring's true frequency was not traced. The breakpoint run is one
run at one corner; tt and ss do not need it and do not get it.

## For the sampler

The sense amplifier's clock edge kicks its internal nodes about 50 mV above
the supply in every cycle with divd late. That is the sampler's own
behaviour and is not changed here. It is what makes the loop decks need the
tight charge tolerance.

Later the ff all-transistor decks went back to the default charge tolerance
with the breakpoints kept, and ran through at ff with the same
figures (`ci-cut-ff-charge-tolerance.md`).
