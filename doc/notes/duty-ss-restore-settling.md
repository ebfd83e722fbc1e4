# Duty bench at ss read restore while it settled

At ss the duty bench stopped on its first seed: tuned to 7.96 GHz in the short
runs, the seed's duty run read 8.002 GHz, 0.5 % off. The ring itself had not
moved. Over the same run its own node read 8.008 GHz from 0.6 to 1.6 ns and
8.004 GHz from 3.0 to 4.2 ns. The short runs read the frequency at clk, and
restore's input bias was still settling through them with its 1 ns coupling
time constant. Its delay grew from one cycle to the next, so clk's periods read
125.3 to 126 ps against the ring's 124.9 ps, and the tuning aimed 0.5 % low.

The tuning runs now read the ring's own node. They also leave out obuf, since
restore isolates the ring from it, and load clk with 12 fF in its place, which
makes them quicker. The duty run still checks that clk runs within 0.5 % of
7.96 GHz over the cycles it measures.

Two slow starts also showed up once the runs began from fixed values rather than
an operating point (see duty-ff-operating-point). The bias line with its 2 pF
decoupling charged from a 50 uA diode, and an off band capacitor's bottom plate
charged through its weak pull-up with about 10 ns. The line is now held at the
unit diode's voltage, which the bench finds once a corner, and the off bottom
plates start at vdd. In a nominal run of the duty deck at tt (band 2, vctrl
0.364 V) the ring then drifts by 0.05 % between 1 and 4.4 ns.
