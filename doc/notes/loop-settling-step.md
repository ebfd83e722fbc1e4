# Step limit of the settling run on the rebuilt pump

The settling run is the loop bench's longest path, and between edges the
solver sits on its step limit, so a longer limit would shorten the bench in
proportion. The last attempt at 5 ps stopped at the old pump servo's mirror
node, so we tried again once the integrating servo had landed.

All runs at tt, 21 December 2026, on the blocks of branch `loop` at commit
3f1e3e5 with `fast` low, a made-up lock point close to the fitted one (range
0, band 1, vctrl 0.3912 V, I_cp code 32) and the settling decks of the bench:
the 13 ns pre-run, then six cycles from a 100 ps step with the pump on. Three
runs went side by side on a machine at a load of about 7.

| step limit | result |
|---|---|
| 6 ps | pre-run stopped on a time step too small at 0.9375 ns, cause unrecorded |
| 5 ps | the same, at 0.9375 ns |
| 4 ps | pre-run ran through (37 s for 13 ns, 9.2 s a cycle); the run stopped at 13.0745 ns, 135 ps after a delayed divider edge with the pump on, cause unrecorded, after singular-matrix warnings at the PFD's keeper and sense nodes, the DTC's run latch and the filter's top plate |

0.9375 ns is 137.5 ps after the lone wake-up reference edge, where the
first-build runs at 10 and 20 ps had stopped too (see the note on the loop's
time step). At 4 ps the pump's first compared pulses stop the run instead.
So the pump does not allow more than 3 ps, and the settling run keeps it. The
cause at the PFD's reset was not traced further. The bench's cost is cut in
the fits instead (see the note on the loop bench's run time).
