# Length of the settling run

The settling run compares 80 cycles from the step with the model
(`step_err_pct`) and judges lock over its last 16 cycles. It used to run 96
cycles, so lock was judged on cycles 81 to 96, after the model's window. It
now ends with the window: 80 cycles, lock judged on cycles 65 to 80. That is
the stricter test, because the loop has had 16 fewer cycles to settle, and it
cuts the run from about 99 reference cycles (the lead-in included) to about
83, a sixth of its cost. The settling run is the bench's longest path at tt
and ss, so the bench's wall time falls by as much.

## The landed runs judged on 80 cycles

The settling runs of the check run of a44209f (every corner locked) were
judged again from their own edge logs, cut at the end that an 80-cycle run
has (`run_stop`: the step's reference edge, 80 periods and 1 ns).

| corner | cycles | `locked` | final mean (ps) | spread (ps) | drift (ps a cycle) |
|---|---|---|---|---|---|
| tt | 96 | 1 | -5.61 | 1.26 | 0.088 |
| tt | 80 | 1 | -6.88 | 1.53 | 0.056 |
| ss | 96 | 1 | -4.49 | 1.31 | 0.031 |
| ss | 80 | 1 | -5.47 | 1.65 | 0.019 |
| ff | 96 | 1 | -8.21 | 1.58 | 0.135 |
| ff | 80 | 1 | -10.62 | 1.53 | 0.102 |

Every corner still locks with margin: the mean must stay within 17.5 ps
(a fifth of the 87.4 to 87.6 ps step), the spread within 5 ps and the drift
under 0.5 ps a cycle. `step_err_pct` reads the first 80 cycles and does not
change. The test `test_settling_run_holds_the_model_window_and_its_lock_window`
checks that a run of this length gives exactly the 81 phase errors (the step
and 80 cycles) for a late and an early step.
