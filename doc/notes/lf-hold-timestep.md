# Loop filter: hold deck stalls on slow select edges

The first hold deck raised hold_hi with a 20 ns edge and started the buffer
with a 20 ps vhold edge. Both runs stopped with the timestep too small, always
while a select input was near mid-rail. Cutting the maximum step to 0.2 ns did
not help, and damping the trapezoidal rule only moved the failure.

We traced it as far as the switches on the buffer's input. With either input
switch replaced by a resistor the run finished, and a single switch with the
same edges on its own also finished. We did not find the device or bias point
that stops the solver.

The deck now holds vhold high from the start, with the filter's nodes set by
initial conditions, and drives hold_hi and hold_lo with 20 ps edges through
1 kOhm, as the logic's flip-flops would. That runs at every corner and at both
temperature ends. A bench that sweeps a select input slowly will meet the same
stall, so it should keep its edges fast.
