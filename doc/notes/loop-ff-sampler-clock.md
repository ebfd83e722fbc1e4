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

Neither of the other remedies was tried. A shorter step limit (1 ps) costs
about as much, 1.5 times at tt, and does not act on the cause. A breakpoint
just before the clock edge in every cycle would rest on the sampler's delay,
which moves with the corner and the trim.

## For the sampler

The sense amplifier's clock edge kicks its internal nodes about 50 mV above
the supply in every cycle with divd late. That is the sampler's own
behaviour and is not changed here. It is what makes the loop decks need the
tight charge tolerance.
