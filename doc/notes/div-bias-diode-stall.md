# Divider bench stalled at ff on the vtoi bias node

The first divider deck started its transient with `uic` from the ring's initial conditions and a maximum step of 1 ps. At ff and -40 C the run stopped at 1.1 ns with the timestep too small. With the solver's debug output on, the log showed node `ib` of the tuning transconductor as a non-number just before the stall, while the ring and the divider were switching normally. The same vtoi converges on its own in a DC sweep at that corner, so we read it as a solver excursion at the diode's node and not as a fault of the circuit.

Solving the operating point with the ring's nodes held, instead of `uic`, moved the stall to 6.5 ns. The shunt option (`rshunt=1e12`) made the operating point itself fail on the same node. A maximum step of 0.8 ps or 0.7 ps ran the first 12 ns at ff without a stall, while 1 ps with a finer print step still stalled.

The deck now solves the operating point with the ring held and steps at 0.8 ps at every corner. That costs about a quarter more run time. A deck that drives the divider from the ring at ff should keep to the same step.
