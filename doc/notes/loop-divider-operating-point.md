# Operating point of the loop decks with the divider in

The loop decks now start from an operating point instead of a ramp from
zero, because the tuning path's filtered gate lines (a 1 kHz low-pass in the
bias, 2 pF on the fixed header line) would take tens of microseconds to
settle from zero. The first deck with the MMD in it, the divider fit at tt,
failed its operating point: gmin stepping, source stepping and the
transient operating point all gave up, first on `xrestore.in` and, once clk
was held, on `xmmd.xfirst.tpull`.

Two things made the point ill-posed:
- restore is AC-coupled and self-biased, so at DC its output clk sits at its
  trip point, and with it the TSPC and the output buffer's first stages.
- The TSPC's dynamic nodes have no DC path at all with the clock still.

We now hold clk low with the ring's start state (`.ic`), and every deck sets
`rshunt=1e10`, a 10 GOhm path from every node to ground. The shunt takes
35 pA from vctrl, far below the filter's own 2 nA leakage budget. With
both, the divider fit solved its operating point by source stepping and ran
through, with the same edge times to 0.1 ps at shunts of 1 TOhm and
10 GOhm. The transistor runs' reltol of 1e-4 needs the 10 GOhm shunt and
vntol raised to 10 uV: with 1 TOhm, or with the default vntol, the
operating point failed on the TSPC or the bias core.

## At ss and ff

On the final block sizes the divider fit's operating point failed again at ss
and at ff (gmin stepping, source stepping and the transient operating point
all gave up, on `xmmd.xfirst.tpull` or the bias core), and at ff both
closed-loop pre-runs failed theirs too. At tt the same point had converged
with the first cell's `tb` and `sb` at 0.41 V, half way up: with clk held
low they are dynamic nodes set only by leakage. In the closed-loop decks the
PFD's two `q_b` nodes are dynamic in the same way with both inputs low:
taking out either the PFD or the pump let the ff point converge.

We now start each of these nodes from a state its cell can hold, as the
ring, the DTC and the sampler already were: `tb` and `sb` high
(`DIVIDER_START`), and both PFD flops reset (`PFD_RESET`, on `up_b` and
`dn_b`). With them the divider fit converged at ss and at ff (commit
c74ea4b), and so did the operating points of both ff pre-run decks, tried on
their own.

The ff point is still marginal. In the CI run of commit a2b7065 the first
transistor pre-run at ff converged at vctrl 0.32626 V, and the second, at
0.32514 V, failed its operating point (gmin stepping, source stepping and
the transient operating point), although a run of the same deck at commit
b619ae3 had converged at that vctrl. We then took the first pre-run's operating
point from its own deck (every node at time zero, 421 nodes) and gave it to
the failing deck as `.nodeset`: its operating point converged by dynamic
gmin stepping (one try, op only, outside the bench). The bench now
solves the all-transistor deck's point once at the fitted vctrl
(`start_point`) and gives it to every pre-run and to both paired runs as
`.nodeset`. A run of the generated decks at ff converged at 0.32514 V, and
in the CI run of commit 0e7a40b both ff pre-runs and both paired runs solved
their points.
