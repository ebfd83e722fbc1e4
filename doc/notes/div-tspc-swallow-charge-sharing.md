# First stage lost its swallow with the wire loads doubled

The first wl2 run at tt, on the blocks of commit d7cc5fc, gave the TSPC
first stage 20 GHz at wl=1 and 0 GHz at wl=2: with p high it divided by 2 at
every frequency of the chirp, 6 GHz included. The waveforms of the 6 GHz
segment showed the cause. After the clk edge that sets a swallow, sb fell as
it should, and t fell with the toggle. In the swallow flop's first stage the
clock PMOS sat at vdd and the three input PMOS between its drain and sx, so
t falling joined the precharged shared node to sx while clk was high. The
charge lifted sx to 0.24 V (0.19 V at wl=1), enough to turn the slvt Nsb2 on
a little. sy then drained over the high phase, from 0.70 V to 0.18 V, and sb
rose back to 0.60 V before the next clk edge, so the swallow was lost. At
wl=1 sy only reached 0.35 V and sb 0.14 V, so the same flaw left a thin margin
at the schematic's own loads.

The toggle flop's first stage already had the clock PMOS next to its output
(Nta3 at tx). The swallow flop now has the same order: the input PMOS from
vdd to the shared node and the clock PMOS (Nsa4) from there to sx. With clk
high, sx is cut off from the input pull-ups. The wl2 bench then gave the
first stage 20 GHz, the top of its sweep, at wl=1 and wl=2 at tt, ss and ff,
and the div deck still counts every cycle right and gives 20 GHz at all three
corners.
