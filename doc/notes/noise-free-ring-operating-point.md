# Noise of a free ring at its DC point

The first `.noise` deck of the tuning path put bias, vtoi and the whole ring in
one circuit and held only the ring's supply. ngspice needed gmin stepping to
find the operating point, with the ring at its balanced point, and the noise
analysis then stopped with "Too many iterations without convergence" and no
noise plot.

Cause: a ring oscillator's DC point is unstable, and the noise analysis solves
it again without the stepping that found it.

Fix: the bench holds the three ring nodes as well as the supply (at their
cycle means for the tuning path, at each cycle point for the ring's own
noise). The operating point is then found directly, and the stages' own
noise, which flows into the holding sources, is read by device and left out
of the tuning path.
