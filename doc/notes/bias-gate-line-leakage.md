# Leakage on the fixed header's filtered gate line

The noise bench runs the tuning path as it sits at lock, with `fast` low, so
the bias's 6.25 MOhm filter resistor (Rvtoi) lies between the fixed header's
unit diode and the header's gate line `ib_vtoi`. At ss (0.665 V, 125 C) the
bench found no band near 7.98 GHz: at VDD/2 the fastest setting, range 3 and
band 0, ran below 5 GHz.

An operating-point check of bias, vtoi and the ring at ss, range 3, vctrl at
VDD/2, the ring's nodes and supply held (build folder only, not a bench):

| fast | ib_vtoi | unit diode | line shift | supply current at 0.35 V |
|---|---|---|---|---|
| low (lock) | 0.4527 V | 0.3275 V | 125 mV | -0.39 mA |
| high (settling) | 0.3275 V | 0.3275 V | 0 | 2.91 mA |

At tt (25 C) the same check gives a 6.5 mV shift and 7 % less header current.
Without the ring on the line the shift is under 0.1 mV at ss, so the current
comes from the ring's side of the line: about 17 nA at 125 C, through 7.5 MOhm
(6.25 MOhm times the ss scale), from the gate leakage of the 600-fin slvt
header and the range switches that the line drives.

Cause: a filter resistor of megaohms in a gate line that feeds a thousand
fins of slvt gate. The vco bench holds `fast` high, which shorts the resistor,
so it never sees the shift.

Fix: not made in this branch, since the bias and the ring are not this
bench's. The line needs a DC path that does not pass the leakage through
megaohms (a smaller resistor with a larger capacitor for the same corner, or
the header's gate driven by a buffer behind the filter), and the vco bench
should run with `fast` low as the loop does at lock.
