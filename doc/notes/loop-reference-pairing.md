# PFD pairing at the start of the transistor runs

Once the paired all-transistor runs ran through (tt and ss at commit c74ea4b,
ff at b619ae3, 20 December 2026), both counted every cycle right but
`sign_ok` was 0 at every corner. The difference of the two runs' phase errors
grew from 50 ps to 130 ps over the ten cycles, although vctrl of the +20 ps
run ended 4.7 mV above that of the -20 ps run, the right way.

The +20 ps run's vctrl fell by 31 mV in the 2.6 ns after the pump was
enabled, at the pump's full current, and the -20 ps run's did not move.
With the PFD's nodes saved (tt, same decks to 12.5 ns):

- The reference's lone wake pulse came at 0.8 ns and its train at 5.55 ns.
  The divider edge at 2.58 ns, between them, set the DN flop with no
  reference edge to pair with.
- From then on each reference edge reset the DN flop set by the divider edge
  before it, so DN stood high from each divider edge to the next reference
  edge, nearly a period. The pump, enabled 0.6 ns after a reference edge,
  met DN high and pulled vctrl down until the next reference edge.
- In the -20 ps run the divider edge at 8.83 ns came 42 ps after the
  reference edge, inside the PFD's reset pulse, and was swallowed. That put
  the pairing right by chance before the pump was enabled. In the +20 ps run
  it came 82 ps after and was not.

We first moved the lone pulse to a period before the train. The +20 ps run
then gave the same phase errors as before: that pulse was taken by the DN
flop set by the divider's first edge at 0.31 ns, and the divider edge at
2.58 ns was again left without a reference edge.

Now every divider edge of the start-up gets a reference edge. The lone pulse
stays at 0.8 ns, 0.5 ns wide, and pairs with any divider edge before it. Each
later divider edge before the train, as the pre-run gives it, gets a
reference edge placed as the train's edges stand to theirs (`lead_references`).
The PFD then pairs the edges as the loop will from the start. The pre-runs
keep the lone pulse alone. Tests of `lead_references` and `reference_source`
check the placement, the widths and an edge out of order.
