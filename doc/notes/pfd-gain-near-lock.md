# PFD gain near zero phase error

The net pulse width follows the phase error with the right sign and no dead zone, but about 1.3 times too steeply near lock. At typical a lead of 1 ps gives 1.34 ps and a lead of 5 ps gives 6.14 ps (signoff sim, pfd bench), and ss and ff are alike. An earlier version that cleared the sense node as soon as both flops were set reached 1.3 as well, and one run of the present flop with a slower reset gave 1.02.

We believe the cause is the pulse being only a little longer than the output edges. The flop that fires second has not finished pulling q_b low when reset_b arrives, so its output ends sooner than the other's. This has not been confirmed. The gain error is a constant factor over the 5 ps range that we measured, so it scales the loop gain seen by small errors. It is not corrected yet.
