# The closed loop at ff

In the CI run of 94197ab the loop bench gave no figure at ff: the
all-transistor operating point failed ("Transient op failed, timestep too
small") and the settling pre-run stopped on a time step too small at 3.72 ns.
These are the attempts on branch `loop`, 21 December 2026, each at ff with
`fast` low (see the note on the fixed header's line).

## Attempt 1: the pump's sweep as a start (commit 3f1e3e5)

The pump fit reaches the lock vctrl by sweeping a vctrl source up from 0.1 V,
because an operating point straight at the lock vctrl fails on the servo's
replica and cascode nodes. The bench now does the same for the closed-loop
decks. A deck of bias and pump, with the pump idle as the loop starts it
(`cp_en` low, UP and DN off), is swept to the lock vctrl, the source is
dropped, and the pump's node voltages at the last point go to the deck's own
operating point as `.nodeset`. That point in turn is the `.nodeset` of every
run of the deck, settling and all-transistor alike.

At tt that `.nodeset` made the all-transistor point fail where the plain
point converged (commit 3f1e3e5, tt). The sweep is therefore only the last of
the tries, after the plain point. At ff (commit 7bc24f7, run with the
bench's functions outside signoff, two ngspice runs at a time) the settling
deck's plain point converged, while the all-transistor point failed both
plain and from the sweep, with singular-matrix warnings at the DTC's
`divd_n`, `run_n` and `sense_n`, the pump's `cascode_p` and the PFD's UP
output stage.

## Attempt 2: the bridges' undefined level

The digital outputs are undefined while the operating point is solved, and a
dac_bridge then drives its default undefined level (0.5 V) onto p and the DTC
code. The divider fit's deck had failed its point on exactly this until its p
lines were given the levels of p = 9. On the ff all-transistor point deck,
bridges with an undefined level of 0 for the code and for p's zero bits, and
of VDD for p's set bits, changed nothing: the point failed on the same nodes.
The closed-loop decks keep the default level.

## Attempt 3: the tolerances

On that deck, with the bridges as in attempt 2:

| reltol | vntol | `.nodeset` | operating point |
|---|---|---|---|
| 1e-4 | 10 uV | none | failed |
| default | default | none | converged (dynamic gmin stepping) |
| 1e-4 | 10 uV | from the converged point above | failed |
| 1e-4 | 10 uV | the same, `fast` high | failed |
| 1e-4 | 100 uV | from the converged point above | converged |

So the point at ff is held back by the tolerances the paired runs need, not
by the pump's servo alone. The bench now tries each all-transistor deck at
vntol 10 uV first and, where its operating point fails, once more at 100 uV,
and prints which. At reltol 1e-4 the tolerance on vctrl then grows from 45 to
135 uV, against the paired runs' difference of 1.7 to 2 mV after ten cycles
(CI run of 94197ab at tt and ss).

## The settling pre-run

With the point converged, the ff settling pre-run at 3 ps stopped on a time
step too small at 3.687 ns, 113 ps after a delayed divider edge, with
singular-matrix warnings at `xsampler.xdivd.bb1`, a plate of the trim
capacitors in the sampler's divd delay line. Runs of that deck (commit
a016711, ff, outside signoff):

| change | result |
|---|---|
| 2 ps (the bench's run of a016711) | stopped at 5.919 ns, 105 ps after a reference edge, cause unrecorded |
| reltol 1e-4, vntol 10 uV | stopped at the same 3.68702 ns |
| trtol 1 instead of 7 | stopped at the same 3.68702 ns |
| run to 3.687 ns, every node saved | ran; over the last 12 ps the sampler's delayed divd line (`xsampler.line`) rose at 140 V/ns and its sense amplifier (`data`, `early`, `lineb`) switched at 100 V/ns, while `xsampler.bx` stood at 0.804 V, above the 0.735 V supply |

The stop does not move with the tolerances or the step control, so it is an
event in the sampler, not the step limit: a shorter limit was tried once
(2 ps) and stopped all the same, about 105 ps after an edge. The settling
run stays at 3 ps, and at ff it gives no figure. In the settling deck the
sampler is only a load on ref and divd (its sign goes nowhere), but the
sampler's netlist is another block's, so its start-up and the node above
the supply are listed for the sampler's designers instead.

## The paired runs

In the bench's run at ff on commit a016711 every all-transistor deck needed
the second vntol (100 uV) for its operating point, and the single pre-run then
started within -0.0057 % of 8.000 GHz from the divider run's correction. The
+20 ps run stopped on a time step too small at 8.837 ns, 105 ps after a
reference edge, cause unrecorded: the same interval after an edge as the
settling decks' stops, with the pump on. The pre-runs, with the pump off, ran
through. So `count_ok` and `sign_ok` have no figure at ff either, and all
four loop rows stay listed at ff with the sampler's event as their cause.
