# Time step limit of the closed-loop decks

The settling run was meant to run at a step limit of 10 to 20 ps, with the
reference and every logic output reaching the blocks through 1 kOhm and
finite edges, so that the solver could take long steps between edges. It
stopped instead on "timestep too small" within the first nanosecond.

## What we saw

All runs at tt on the first build's blocks, 13 ns pre-runs of the settling
deck (20 December 2026, branch `loop`):

| step limit | result |
|---|---|
| 20 ps | stopped at 0.844 ns, cause unrecorded |
| 10 ps | stopped at 0.875 ns, cause unrecorded |
| 5 ps | stopped at 3.70 ns, cause unrecorded |
| 4 ps | pre-run completed, the settling run stopped at 9.94 ns |
| 3 ps | completed, 36.6 ns in 128 s (12 258 points) |
| 2 ps | completed, 13 ns in 62 s |

At 10 ps we then took the XSPICE parts out (oscillator, bridges and
d_cosim replaced by sources). The run stopped at the same 0.875 ns and now
named the node `ref`. It did so with the reference driven through 1 kOhm,
through 1 Ohm, with 10 fF on the node, with Gear instead of trap, with
reltol 1e-4, trtol 1, gmin 1e-10 and rshunt 1e12. Behind a two-inverter
buffer it stopped at 0.827 ns on the buffer's output. Without the sampler it
stopped at 1.45 ns, and without the PFD at 0.875 ns, again on `ref`.

0.875 ns is 55 ps after the lone wake-up edge of the reference, when the
sampler's trim node has slewed through its threshold and the inverters
behind it switch within one 10 ps step. The PFD's reference inverter shows
a sign-alternating ripple of 3 mV after the edge at that step. We did not find
which device's equations stop converging.

The all-transistor pre-run on the tuning path's new blocks (tt, reltol 1e-4)
stopped at 4.739 ns at a 2 ps limit, cause unrecorded, as the MMD's third
cell switched. It stopped at exactly the same time with the default reltol,
with the sparse solver instead of KLU, and, at 10.99 ns, with Gear. At 1 ps
it ran through.

At 1 ps both paired runs at tt (commit 1284ec8) then stopped on a time step
too small at 15.13 ns and 15.17 ns, 40 ps apart as their references are, at
the second reference edge that the pump compared, naming the branch of the
ring's range source `vrange0`. The pre-runs, with the pump off, ran through.
The late run stopped at the same 15.1253 ns, 0.3 ps after the corner of the
reference's PWL edge, with Gear at 1 ps, and with 1 kOhm in series with the
range lines it named the band source `vband0` instead: the static source
named is incidental, and the cause is at that edge.

## The divider fit's stops: stack nodes with no capacitance

On the final sizes one of the divider fit's five runs at tt stopped on a
time step too small at 11.25 ns, naming `xbias.nbias` (Gear, 2 ps). The
node named changed with the options (`xring.supply` with abstol 1e-10,
`xbias.vtoi_diode` with the kit's GIDL off) while the time did not, and
with `ngdebug` set KLU reported a singular matrix just before the stop. The
node it named sat in the MMD's second cell. There the stack nodes between
series devices (`tmstack`, `mspush`, `swstack` and 21 more in the two cell
kinds) had no wire capacitor, though every other net in the design carries
one. Such a node has only the devices' own charge and the 10 GOhm shunt,
and as a stack opens it leaves the matrix close to singular.

With a `{cwire*wl}` capacitor on each of these nodes (commit 4010cd6), the
same deck ran through at tt with Gear and with trap, and so did the variant
with the gate current model off that had stopped at 4.75 ns, as the
all-transistor pre-run once did at 2 ps. The all-transistor pre-run then
also ran through at 2 ps and at 3 ps, in 163 s and 168 s against 248 s at
1 ps, with clk frequencies within 0.035 % of the 1 ps run.

The paired all-transistor runs still stop at 1 ps at tt, at 15.1335 ns
(late) and 15.1735 ns (early), now naming the branch of `vrange1`, each
0.1 to 0.2 ps after the corner of its reference's third compared rising edge.

## The paired runs' stops: branch currents of the level sources

Moving the reference 0.5 ps later moved the late run's stop to 9.3335 ns,
the corner of the pump enable's PWL, again naming a range source's branch.
Taking the sampler out did not move it. So the stops follow the corners of
PWL sources, where ngspice restarts with steps a tenth of the limit, and they
name the branch of a static source.

Every static level (band, range, I_cp code, trim, hold and `fast`) came from
a voltage source of its own, and the pump enable and reset from PWL sources
straight onto their gates. Each such source adds its branch current to the
unknowns, and that current is only the charging current of a few gates,
picoamps coupled from the switching ring. Its convergence test is then held
to abstol, 1 pA, and with steps of 0.1 ps and less the current of each
iteration moves by more than that, so the step falls until the run stops.

We now tie static levels to vdd or ground through a resistor, and drive the
enable and reset through 1 kOhm like the reference. The fits that sweep a
level with `alter` keep their sources. With ties of 1 Ohm the late run at
tt ran through 20 ns, past both corners where it had stopped, at 1 ps
(7.6 min) and at 2 ps (5.0 min) side by side on a loaded machine. The
divider edge of the two differed by 6.5 ps after 18 ns, the 0.035 % of the
clk frequency seen in the pre-runs. The transistor runs now use 2 ps, as
their pre-runs that set the start error use the same step.

At ff the operating point of the transistor pre-run then failed with every
node at NaN. With the ties at 1 kOhm, a small gate's output, it converged,
so the ties are 1 kOhm.

## The settling run at ff

At ff the settling decks still stop at the 3 ps limit, with "cause
unrecorded" or naming `ref`, 51.5 ps after a reference edge. We take this to
be when the sampler's delayed clock fires, from its delay, but did not trace
it. Runs at ff on 20 December 2026:

| deck | change | result |
|---|---|---|
| settling pre-run (commit b619ae3) | level ties through 1 kOhm | stopped at 2.65 ns, 51.5 ps after the first train edge, naming `ref` |
| settling run (decks of c74ea4b) | level sources | stopped at 3.40 ns, 51.5 ps after its first train edge |
| the same | level ties through 1 kOhm | ran past 3.40 ns, stopped at 6.77 ns with the PFD's UP and DN outputs ringing from step to step (0.48 to 0.76 V) during a reset |
| the same | ties, Gear | stopped at 3.65 ns |
| the same | ties, 2 ps | ran through all 318 ns in 34 minutes |

The ff settling run has no figure in the bench at its 3 ps limit, and stays
listed. In the CI run of commit 0e7a40b the ff +20 ps paired run, at its
2 ps limit, also stopped 51.9 ps after a reference edge (15.197 ns, cause
unrecorded), where the same run at commit b619ae3 had run through. The
-20 ps run and both ff pre-runs ran through. So the ff event after a
reference edge is the one left to find.

A first look at it, after that CI run (ff settling pre-run deck of 0e7a40b,
to 4 ns, outside the bench):
- Without the sampler the deck ran past 2.65 ns, where it stops with the
  sampler in. Without the PFD it still stopped, at 3.65 ns.
- In the last 10 ps before the stop, the sampler's clock rose by 0.35 V in
  one 3 ps step. The sense amplifier's two outputs (`early`, `late`) stayed
  equal to within 0.2 mV as they were kicked to 0.77 V, above the supply.
  The trim line's nodes `b0` to `b4` were pushed 30 to 90 mV below ground.

So the sense amplifier seems to fire from its balanced point. It has no
offset and no noise in a transient, so nothing starts its regeneration.
Untested remedies for the next attempt: a start state for the sense
amplifier's nodes, as its output latch already has, and a look at the trim
line's coupling. At 2 ps it runs, but the bench keeps one step limit for every
corner, and 2 ps would make each corner's settling run about 1.5 times
longer, past CI's time budget.

## What we do

The settling run uses a 3 ps limit and the all-transistor runs 2 ps. No run
retries at a smaller step. The divider fit, which only reads edge times
against clk, uses Gear at 2 ps: with trap two of its five runs stopped on
the bias core's nodes as p moved. The d_cosim delay stays above the limit (5 ps), or d_cosim
truncates the step and drops the inputs queued behind an output (see the
note on dropped co-simulation edges).

At 3 ps the solver sits on the limit between edges, so a reference cycle
costs about 1070 points. The cost a cycle is then set by the time a point
takes, about 10 ms for the settling deck on a loaded machine.

## The settling run at ff on the rebuilt blocks

The sampler's delay line was rebuilt (its trim capacitors are now driven
device gates, so no plate floats), and the sampler deck at ff, bisected at a
3 ps limit to within 0.008 ps of its decision point, never stopped with the
old sense amplifier or the new one. So a sense amplifier firing from its
balanced point does not by itself stop a run.

The loop bench at ff on commit f2d5d2b (the new divider input buffer, DTC,
sampler and output buffer, the old pump) fitted its corner (range and band
as before, I_cp code 28, 81.4 uA) and its first transistor pre-run started
within 0.036 % of 8.000 GHz. The settling pre-run stopped on a time step too
small at 6.846 ns, cause unrecorded, 1.03 ns after a reference edge and not
51.5 ps after one, with singular-matrix warnings at the operating point on
the sampler's divd delay line, the pump's follower and cascode gates and
the DTC's output. The run was stopped there, as the pump was being replaced.

In the clean-clone CI run of 94197ab (every block rebuilt, the new pump
included) the ff bench ended after 9.8 minutes. The all-transistor operating
point (`start_point`) failed with "Transient op failed, timestep too small",
after singular-matrix warnings at the DTC's sense node and the PFD's UP
output stage, and the settling pre-run stopped on a time step too small at
3.72 ns, cause unrecorded, after warnings at the pump's UP switch and mirror
nodes. The ff loop rows stay listed (`loop-ss-ff`).
