# Ring edges read at VDD/2

The first run at ss stopped in the kicked runs: the edges of the run kicked at
`osc` were 142 ps off the unkicked run's, and the two runs counted 239 and 238
edges.

Cause: the bench read the ring's edges where `osc` crosses VDD/2. The ring
swings from vss to its own supply, which sat at 0.344 V at ss, and the swing's
top reached 0.338 V against a level of 0.3325 V. A kick near the top added a
crossing. The band search and the frequency runs used the same level, so at ss
they could miss bands too.

Fix: every ring waveform is read at the middle of its own swing after the
start-up, and the kicked runs at the unkicked run's level, so the two runs
are compared at one level. The ss run was repeated from the band search.
