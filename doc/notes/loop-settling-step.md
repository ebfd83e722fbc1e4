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

## 4 ps with the charge tolerance

The earlier stops at 4 to 6 ps came before the integrating servo and the
charge tolerance of 1e-17 C, so we tried 4 ps once more, on the ff decks of
the check run of a44209f (copied and run alone, at a machine load of 6 to
10).

| deck | result | CPU time |
|---|---|---|
| settling run cut to 80 cycles (266.6 ns), reference placed by the 3 ps pre-run | ran through; `locked` 1, mean -10.62 ps, spread 1.58 ps, drift 0.106 ps a cycle, `step_err_pct` 7.18, every phase error within 0.14 ps of the 3 ps run | 16.6 min |
| settling pre-run (13 ns) | stopped on a time step too small at 3.595 ns, after singular-matrix warnings at the sampler's divd delay line (`xsampler.xdivd.bb1`) | 0.2 min |

The 3 ps run of the same 80 cycles read `locked` 1, mean -10.62 ps, spread
1.53 ps and `step_err_pct` 7.18. So 4 ps would not move a figure, but the
pre-run's stop shows that the sampler's edges still stop a 4 ps deck, and a
stop in CI voids every loop figure of its corner. The settling decks keep
3 ps.
