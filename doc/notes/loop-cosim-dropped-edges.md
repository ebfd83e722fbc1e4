# Dropped VCO edges in the co-simulated loop

The first closed loops, behavioural and with the settling run's transistor
blocks, slipped one VCO period every few hundred nanoseconds. Every divider
cycle had the length that its program asked for, yet the cycle took one VCO
period more than it counted. The edge log showed a VCO edge missing within a
picosecond of an edge that made the core change an output.

The cause is in d_cosim. When the co-simulated logic produces an output later
than the model's `delay` before the end of the current analog step, d_cosim
truncates the step and discards the inputs still queued behind that output,
expecting the event queue to deliver them again. The oscillator (d_osc)
schedules its edges once and does not deliver them again, so they were lost.
With `delay=1e-15` nearly every step was longer than the delay.

We now set the d_cosim delay above the largest analog step (5 ps against a
2 ps step limit in the loop bench, 10 ps against 5 ps in the behavioural deck),
so outputs go out directly and nothing is discarded. The monitor logs a VCO
period half again as long as the one before as a gap, and the loop bench fails
on any gap, so a dropped edge can no longer pass as a slip of the loop.
