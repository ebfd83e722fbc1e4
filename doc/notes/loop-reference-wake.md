# Transistor loop stopped before the reference started

The first all-transistor run placed the reference train so that its third
edge met a divider edge 20 ps early, which put the first reference edge at
2.7 ns. The run stopped at 1.94 ns with "timestep too small" and no device
named. The same deck with the reference starting at 0.8 ns ran through, as
did the pre-run that uses that timing.

With the reference held low the PFD's and the sampler's inputs sit still
from time zero while the ring, divider and DTC start up around them, and the
solver could not get past that state. We did not find the single node.

The reference now gives one lone pulse at 0.8 ns and starts its train at
2.6 ns or later. The core is held in reset and the pump is off at that time,
so the lone pulse only clocks the PFD and the sampler once. The edge checks
start from the train, so the lone pulse is not taken for a missing edge.
