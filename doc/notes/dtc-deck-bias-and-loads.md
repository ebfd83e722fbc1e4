# DTC deck on the bias block and its real loads

The dtc deck fed `ib` from a 41 kOhm resistor (10 uA at tt) and loaded `divd`
with 3 fF. In the loop `ib` is the bias block's `ib_dtc`, filtered and on the
PTAT law, and `divd` drives the PFD's two divd inverters and the sampler's
divd delay line. The deck and the wl2 bench's DTC deck now run that way:
- the bias block with `fast` low, `ib_dtc` through a 0 V sense source into the
  DTC, and `iadjust` beside it for the t0 sensitivity, taken from the sensed
  current;
- `divd` into a copy of the PFD's divd input pair and the sampler's own
  `sampler_delay` at the middle trim code, as the sampler wires it.

The two sources differ most at the hot corner. At ss 125 C the resistor gave
about 7.6 uA and the bias gives 11.9 uA, so the ramp is a half faster and t0 is
much shorter.

## Runs

The deck run by hand with each corner's header, one thread, commit d0c037d
plus this change:

| point | range (ps) | t0 (ps) | t0 for ib (ps/%) | bow (ps) | settle (ns) | wall (min) |
|---|---|---|---|---|---|---|
| tt 25 C | 309.8 | 291.7 | 6.05 | 0.154 | 0.4 | 8.2 |
| ss 125 C | no figures | 137.2 | | | over 1.0 | 4.7 |

At ss the deck stopped on its settling check. After a step from code 255 to
code 0 the edge read 272.5, 202.5, 172.5, 157.7, 149.7, 145.0, 142.1, 140.4,
139.2 and 138.5 ps for the code set 0.1 to 1.0 ns ahead, against 137.2 ps
settled. At 1.0 ns it is still 1.3 ps off, where half an LSB is 0.87 ps, so the
settle is over the scan's 1.0 ns and the `dtc_settle` limit of 0.8 ns is missed.
The start voltage's DAC settles more slowly at the bias's current than at the
resistor's. This is not mended yet: the DAC and its bias are the DTC's design,
and the finding stands as a listed miss.
