# Range switches in the header's gate line

The first range segments had their gates switched between the filtered header
line and vdd by transmission gates, 2 fins each. The first noise check tied the
segment gates straight to the line and missed them. Run again with the
switches in place, at tt, range 2 and vmid, the header current's noise was
2.95e-8 /rtHz at 1 MHz, more than four times the rest of the tuning path: the
switches' channel resistance, some kOhm, sits in series with the segment's gate
with nothing to filter its thermal noise below tens of MHz.

Each segment now keeps its gate on the line and is switched in its drain by a
PMOS (100 and 200 fins for the fixed segments, 20 and 40 for the tuning ones).
There the segment's output resistance swamps the switch's noise, and the switch
costs about 20 mV of the header's headroom. The same check gives 6.76e-9 /rtHz,
with no switch among the leading contributions.
