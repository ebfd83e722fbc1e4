# DTC jitter from a band-limited bias

The first DTC estimate took the ramp current's noise as white, gave an edge
sqrt(S t_ramp / 2) / I, and put the edges' noise at the PFD input as white
samples at the reference rate, with the flicker share added at baseband. On
the first build that read 19.0 ps an edge and 3.3 ps of the output's rj.

Cause: most of the current noise comes from the unfiltered bias, whose
spectrum is not flat over the 2 GHz that a 442 ps ramp passes, and the same
bias also moves the start level. A white level read between 1 MHz and 1 GHz
does not describe it, and two independent white parts do not describe a
shared source.

Fix: the bench keeps the whole spectrum to 1 THz. The ramp's share is the
current noise through a sinc window of the ramp's length, the start level and
the threshold add their voltage noise over the slope, and the bias's two
shares are added in amplitude. Sampled once a reference cycle, the sum of the
aliases is the timing noise at the PFD input. On the same run the edge then
reads 17.4 ps, 17.1 ps of it from the bias, and 3.1 ps of the output's rj.
The per-edge figure barely moved; the method is now sound for the filtered
bias, where the DTC's own devices dominate.
