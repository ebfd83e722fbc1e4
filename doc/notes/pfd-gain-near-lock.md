# PFD gain near zero phase error

The net pulse width follows the phase error with the right sign and no dead zone, but about 1.3 times too steeply near lock. The pfd bench now prints the gain as `gain_near_lock`, the net UP minus DN width for a REF lead of 2 ps less that for a lag of 2 ps, over 4 ps:

| corner | gain_near_lock | net at +1 ps | net at +5 ps |
|---|---|---|---|
| tt | 1.31 | 1.34 ps | 6.14 ps |
| ss | 1.44 | 1.47 ps | 6.87 ps |
| ff | 1.25 | 1.29 ps | 5.84 ps |

These come from signoff sim, pfd bench, on the PFD of this branch. The model bench measures the same quantity with its own sources (4-fin inverters, 1 fF loads) and got 1.22 at tt, the figure that the calibration target divides by. The two benches differ in drive and load only, and the gain depends on the edges that reach the flops.

An earlier version that cleared the sense node as soon as both flops were set reached 1.3 as well, and one run of the present flop with a slower reset gave 1.02. We believe the cause is the pulse being only a little longer than the output edges. The flop that fires second has not finished pulling q_b low when reset_b arrives, so its output ends sooner than the other's. This has not been confirmed. The gain error is a constant factor over the 5 ps range that we measured, so it scales the loop gain seen by small errors. It is not corrected yet.
