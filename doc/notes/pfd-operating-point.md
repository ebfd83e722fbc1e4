# PFD operating point at -40 C

The PFD's DC operating point fails at -40 C in both the FF and TT models. Gmin and source stepping both end with NaN on every node, while the same deck converges at 25 C and above. A shunt of 10 Gohm on every node (the rshunt option) makes it converge, and so does removing either output stage, so we read it as a convergence problem of the whole netlist rather than a wrong circuit. The log warned of a singular matrix at the internal thermal node of a reset PMOS, a node that the models leave floating with self-heating off. A shunt of 1 Tohm was not enough. We have not found the device that first returns NaN.

The PFD bench therefore ramps its supply from 0 V in 100 ps and starts the transient from the all-zero state, which converges at every corner. The first reference edge comes 3 ns later, after the bias of the reset delay has settled. A deck that asks for an operating point with the PFD at full supply and -40 C can still fail, and the loop decks should start the same way.
