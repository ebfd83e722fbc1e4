# DTC bench lost its operating point at -40 C

At tt and ss at -40 C some runs of the 256-code sweep failed. Each run starts
its operating point from the state where the last run stopped. At a few codes
Newton, gmin stepping and source stepping all failed, or the first iteration
returned NaN and the run ended there. At ss it struck at code 32, a major
carry, both from the last state and from the netlist after a reset.

Two causes were found. The half-size PMOS dummies of the reset switch had
drain and source tied, and removing them alone made codes 28 to 35 converge
at ss and -40 C. We replaced them by two small capacitors (see the note on the
release kick). An attempt to help Newton with initial conditions of vdd on the
logic path made things worse, since one operating point showed the reset node
at 1 V. The bench now sets only the low nodes of the reset state.

The log still warns of a singular matrix at the models' thermal nodes, which
self-heating off leaves floating, and every operating point goes through gmin
stepping. The bench's `rshunt=1e12` removed those warnings in runs outside
signoff but not under it, and we did not find why. With the capacitors all
six corner and temperature points ran without an error.
