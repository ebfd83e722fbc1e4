# Leakage on the fixed header's filtered gate line

The noise bench runs the tuning path as it sits at lock, with `fast` low, so
the bias's filter resistor (Rvtoi) lies between the fixed header's unit diode
and the header's gate line `ib_vtoi`. On the blocks of the first sizing for the
corners (6.25 MOhm, range segments switched in their gate lines) the bench
found no band near 7.98 GHz at ss (0.665 V, 125 C): at VDD/2 the fastest
setting, range 3 and band 0, ran below 5 GHz, and at the window's top 5.6 GHz.

An operating-point check of bias, vtoi and the ring at range 3, vctrl at
VDD/2, the ring's nodes held at 0.17 V (half the ring's swing at ss) and its
supply at 0.35 V (build folder only, not a bench):

| blocks | corner | ib_vtoi shift, fast low | supply current, fast low | fast high |
|---|---|---|---|---|
| segments switched in the gate line, 6.25 MOhm | ss | 125 mV | -0.39 mA | 2.91 mA |
| segments switched in the drains, 10.4 MOhm | ss | 27 mV | 1.85 mA | 2.61 mA |
| segments switched in the drains, 10.4 MOhm | tt | 12.8 mV | 5.63 mA | 6.30 mA |
| as above, range switches doubled | ss | 27 mV | 1.96 mA | 2.77 mA |
| as above, range switches doubled | tt | 12.6 mV | 5.75 mA | 6.46 mA |

Without the ring on the line the shift is under 0.1 mV at ss, so the current
comes from the ring's side of the line: the gate leakage of the 1200 fins of
slvt header (and, in the first sizing, the range switches) flowing through
megaohms. The vco bench holds `fast` high, which shorts the resistor, so it
never sees the shift, and its bands and K_vco at 125 C are those of a header
current that the loop does not get.

Fix: not made in this branch, since the bias and the ring are not this
bench's. With the segments now switched in their drains, the ss shift fell
from 125 mV to 27 mV, but the header still loses 29 % of its current at ss
(11 % at tt). On the last blocks the bench's ss run finds its lock point at
range 3, band 0 and vctrl = 0.422 V, the fastest setting, 43 mV below the
window's top.
The line needs a DC path that does not carry the leakage through megaohms (a
smaller resistor with a larger capacitor for the same corner, or the header's
gate driven by a buffer behind the filter), and the vco bench should run with
`fast` low, as the loop does at lock.
