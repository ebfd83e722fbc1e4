# Run time of the closed loop on transistors

An ASAP7 device costs about 12 us a model evaluation in ngspice, and the
loop's blocks hold about 450 devices, so each time point takes some 15 ms. At
the 2 ps step limit a reference cycle costs about 20 s, and the settling run
of 64 cycles with behavioural oscillator and divider takes about 25 minutes
at tt. With the ring, divider and buffer also on transistors a cycle costs
more again. A settling run of a microsecond on transistors alone would take
several hours a corner, so the loop bench uses the two-run scheme: the
settling run with d_osc and a Verilog divider fitted at the corner, and ten
reference cycles with every block on transistors.

Step limits of 3 ps and more were tried to cut the cost. With 4, 5 and 10 ps
the solver stopped on "timestep too small" within the first few nanoseconds,
naming the reference node, also with every XSPICE part removed. 3 ps ran but
took no less time than 2 ps on the loaded machine. The bench keeps 2 ps.

XSPICE lowers the time-step tolerance trtol to 1 when any A device is present.
The loop decks set it back to the analog default of 7 with `xtrtol`.

At ff and -40 C the settling run stops on a time step too small at the 2 ps
limit after about 20 reference cycles. A retry at 1 ps would double the run's
64 cycles and not fit in the bench's time, so the settling run does not
retry and ff stays open. The ten-cycle transistor run retries at 1 ps and then
0.7 ps before it gives up.
