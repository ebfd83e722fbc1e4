# DTC bow from the reset switch's kick

With the DAC fixed, the delay over the 256 codes still bowed by 1.7 ps at tt,
and steps where bit 0 changed alternated by up to 0.3 LSB. The static start
voltage bowed by only 0.1 LSB. Loading the start node with 10 pF in a scratch
run took the bow down to 0.2 ps, so the start node's motion at the release
was the cause.

The reset switch, a 16-fin PMOS, kicked the ramp and the start node up by
about 18 mV as its gate rose. Until the switch was off the ramp followed the
start node, whose response to the kick depends on which bits hang on it. The
on-bits' capacitance is neither fixed nor in proportion to the weights below
bit 4, which gave both the bow and the alternating steps.

We halved the switch and added an NMOS of the same size driven by the
complement, which left a bow of 0.76 ps on a coarse sweep of 33 codes. Half-size
PMOS dummies with drain and source tied took it to 0.1 ps, but the model
returned NaN for them at a major carry at ss and -40 C, and the operating
point failed. Two 0.3 fF capacitors from the complement to the ramp and to
the start node do the dummies' work without a device at zero drain voltage.
The coarse sweep then bows by 0.11 ps at tt.
