# Duty bench at ff stopped in the tuning sweep

At ff the duty bench stopped on its sixth tuning run (range 0, band 0, vctrl at
the window's top, 0.535 V) with "trouble with node ib" in the operating point,
and every node came out as NaN. The same deck at vctrl 0.50 V failed too, as
did a plain operating point without the ring's initial conditions, even at
0.2 V. Holding the bias line with a source moved the trouble to ihdr_tune.
Gmin and source stepping, more iterations and other initial ring states did not
help. The operating point of the three-stage ring with its 1200-fin stages and
600-fin header, held out of balance, does not converge at ff at these settings.

The bench no longer solves an operating point. Each run starts with uic from
the ring's initial values (one node low, the next high, its supply at vdd), the
off band capacitors' bottom plates at vdd, and the bias line held by a source
at the unit diode's voltage. Every other node starts at 0 V and settles within
a few cycles; restore and obuf's duty corrector settle within about 2 ns at ss
(see obuf-duty-corrector), and the duty is read from 3.2 ns.
