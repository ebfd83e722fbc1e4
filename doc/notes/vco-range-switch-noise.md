# Range switches in the header's gate line

The first range segments had their gates switched between the filtered header
line and vdd by transmission gates, 2 fins each. The first noise check tied the
segment gates straight to the line and missed them. Run again with the
switches in place, at tt, range 2 and vmid, the header current's noise was
2.95e-8 /rtHz at 1 MHz, more than four times the rest of the tuning path: the
switches' channel resistance, some kOhm, sits in series with the segment's gate
with nothing to filter its thermal noise below tens of MHz.

Each segment now keeps its gate on the line and is switched in its drain by a
PMOS (200 and 400 fins for the fixed segments, 40 and 80 for the tuning ones).
There the segment's output resistance swamps the switch's noise. At half
these widths the switches' drop of about 20 mV raised the worst K_vco departure
over the window at ff 125 C from 20 to 26 % and took the top of ss 125 C from
8.95 to 8.58 GHz, so they were doubled. The same check gives 6.76e-9 /rtHz,
with no switch among the leading contributions.
