# Sampler stops in the closed-loop decks at ff

The closed-loop decks at ff stopped on a time step too small as the
sampler's divd path reached its sense amplifier (see the note on the closed
loop at ff). We reproduced the stop with the sampler alone and traced it to
the step control of those decks, not to a node of the sampler.

## Reproduction

A deck of the sampler alone was run with the options of the loop's settling
decks (trap, `xtrtol=7`, KLU, `rshunt=1e10`, 3 ps step limit, default
`chgtol` and `reltol`), at ff -40 C with the cells of commit f0d304f. REF came
through 1 kOhm and 2 fF with 20 ps edges as in the loop, divd from a 4-fin
inverter, and the trim at code 32 through 1 kOhm ties. Each run covered nine
REF cycles (30 ns) at one divd offset and took a few seconds.

With divd at or before REF every run went through. With divd late, most runs
stopped on the first cycle, naming `ref`, at one of two moments:
- as the sense amplifier's clock rose and it regenerated (`early`, `late`,
  `outm` and `outp` kicked 25 to 50 mV above the supply),
- as `data` rose after the decision, with the clock still high. Here `early`
  had been left floating near 0.71 V, because its input device was cut off
  by `data` at ground, and `data` then discharged it in one step.

The second moment is the one the loop bench saw (105 to 113 ps after an edge).
With a 3 fF load added on the sense amplifier's clock, which removes most of
the first kind, every late offset stopped exactly where `data` rose.

## Attempts on the circuit

Each variant was run at the divd offsets below, nine cycles each, and a run
counts as through when it reached 30 ns. The 11 offsets are -30, 0, 5, 10,
20, 30, 50, 80, 120, 200 and 400 ps, and the late ones are those from 10 ps
on. The original sampler went through at 2 of the 11 (-30 and 0 ps).

| variant | through |
|---|---|
| 2 fF on the latch's stack nodes `bx` and `qx` | the original's runs at -150 to +120 ps, through at and before 0 ps only |
| latch removed, sign taken from `set` | 0 of 6 late |
| divd delay line replaced by two inverters | 2 of 8 late |
| 2 fF on `outm` and `outp` | 0 of 7 late |
| 2 fF on `tail` | 2 of 7 late |
| 0.5 fF on `early` and `late` | 5 of 6 late |
| 2 fF on `early` and `late` | 6 of 7 late |
| 3 fF on the clock | 2 of 11 |
| 2 fF on `early` and `late`, 3 fF on the clock | 11 of 11 |
| clocked 1-fin devices discharging `early` and `late` into `tail` | 9 of 11 |
| the same at 42 nm | 7 of 11 |
| the same, 2 fins | 9 of 11 |
| the 1-fin devices and 3 fF on the clock | 7 of 11 |
| 16-fin gate capacitors on `early` and `late` | 9 of 11 |

So the latch, its stack node `bx` and the trim line of the divd path are not
the cause: without them the runs stop at the same moments. `bx` does float
while `set` and `q` are high, but the stops do not follow it. Charge on the
sense amplifier's internal nodes moves the stops, and only a capacitance many
times the nodes' own, together with a slower clock, removed them. That is a slower
and noisier sense amplifier, so none of these variants was kept.

## Cause

The loop decks leave the charge tolerance at its default of 10 fC. The sense
amplifier's internal nodes hold well under 1 fC (their 0.15 fF of wire at
0.7 V is 0.1 fC), so the truncation-error test never limits the step on
them, and a 3 ps step is taken straight across their fastest edges. The
Newton iterations then fail at the next point and the step collapses. The
sampler bench met this before and runs with `chgtol=1e-17` (see the note on
the sampler bench's latch start), but the loop decks took over only the
latch's initial condition.

With `chgtol=1e-17` added to the same deck and the sampler unchanged, all 11
offsets ran through the 30 ns. At -30 ps, where both run through, the
tolerance took the run from 10 250 to 10 909 time points (13.5 s to 16.1 s).

The loop bench's own settling pre-run at ff on commit 569f400 (signoff sim,
loop bench) stopped at 3.687 ns as before. Its deck, copied and run alone
with `chgtol=1e-17` as the only change, ran through all 13 ns in 95 s.

In the same bench run the +20 ps all-transistor run stopped on a time step
too small at 21.637 ns, 105 ps after a reference edge and 98 ps after its divd
edge, which is the sampler's event again. The -20 ps run, whose divd edges come
before the sense amplifier's clock, ran through. The bench took 27.0 minutes
and printed none of `locked`, `count_ok`, `sign_ok` and `step_err_pct`. Its deck with `chgtol=1e-17` added
had logged edges only up to 5.4 ns after 9.7 minutes, where the bench's own run
reached 21.6 ns in 7.6 minutes, so on the loaded machine the tolerance costs
the all-transistor decks two to five times their run time. That run was
stopped before it reached the point in question.

## What we do

The sampler is left as it is. The settling decks need `chgtol=1e-17` in their
options, which belong to the loop bench and not to the sampler. The
all-transistor decks stop on the same event and should be cured the same way,
but that was not run to the end, and their run time with it does not fit the
bench as it stands.
