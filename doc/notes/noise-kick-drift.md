# Phase left by the ring's kicks

The first kicked runs gave every kick the same sign. Kicks into the ring's
supply all advance the ring, and after 32 of them the edges had moved 21 ps
against the unkicked run, close to the quarter period (31 ps at 8.1 GHz) past
which the bench can no longer pair edges of the two runs.

Cause: the supply's sensitivity has a large mean (it is 2 pi df/dI), so the
phase steps add up.

Fix: the kicks alternate in sign. The phase then wanders about zero, and the
second-order part of each step, which does not change sign with the kick,
drops out of the mean sensitivity.
