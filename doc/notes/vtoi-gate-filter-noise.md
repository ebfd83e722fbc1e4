# Fixed header: the gate filter's own resistor noise

The first cut of the new tuning path kept the fixed header's unit diode in vtoi.
The bias sank 250 uA from it and a 150 kOhm, 20 pF filter (53 kHz) sat between
the diode and the header's gate. A `.noise` run of bias, vtoi and the headers at
tt, range 1 and vmid, referred to the header current, gave 2.07e-8 /rtHz at
1 MHz, about 100 Hz/rtHz of frequency noise against the 50 Hz/rtHz budget.
Nearly all of it was the filter resistor's own thermal noise (1.96e-8).

Above its corner a first-order RC leaves sqrt(4kT/(tau C))/omega at the gate,
so a filter quiet enough for a header of gm/I near 6 needs tau C of about
1e-14 s F, a time constant of hundreds of microseconds. Such a filter only works
with a switch that shorts it while the bias settles, and of the blocks only the
bias has `fast`. A filter ahead of the diode does not help either, because a
10 uA mirror output carries about 1e-7 /rtHz of its own channel noise.

We moved the header's unit diode (50 uA) and a 6.25 MOhm, 40 pF filter into the
bias, behind its `fast` switch, and made `ib_vtoi` the fixed header's gate line,
passed straight through vtoi to the ring. The same `.noise` run now gives
6.56e-9 /rtHz in total, with the filter resistor at 1.51e-9. The fixed header's
own channel noise is now the largest part (4.95e-9, two thirds of it flicker
from the model card's default parameters).
