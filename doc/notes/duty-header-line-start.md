# Duty bench off frequency after tuning

The first duty run on the new ring stopped at its first seed: tuned to 7.96 GHz
in the short runs, the ring ran at 7.871 GHz in the long duty run. The decks
ramped the supply from 0 V in 50 ps, so the fixed header's line, its unit diode
against the 2 pF decoupling and the headers' gates, still settled through the
run with a time constant of a few nanoseconds, and the short tuning runs and
the long duty run saw different currents. In the product the line is held by the
bias's filter and settled under `fast` long before any count.

The decks now solve the operating point at full supply with one ring node low
and the next high, as the vco deck does. A nominal run at range 0, band 1 and
vmid then gives 8.3334 GHz over 0.6 to 1.6 ns and 8.3318 GHz over 3.0 to 4.2 ns,
0.02 % apart.

With that start, seed 21 stopped at its first operating point ("trouble with
node ib"): the unit diode hung from an ideal current source alone. The decks now
give the source a 10 MOhm mirror resistance, as the earlier decks did, and allow
more operating point iterations, and seed 21 tunes in range 0 from 7.31 to
8.51 GHz over bands 0 and 1.

A later seed then stopped with band 0 of range 0 reaching only 6.31 to 7.12 GHz.
The bench draws 10 mV of threshold mismatch for every device whatever its size,
so the 600-fin header moves as much as a 1-fin one and the ring shifts by up to
about 20 %. Each seed now retunes from the nominal range and band, and moves to
the nearest range that reaches 7.96 GHz when its own does not, as the loop's
search would.
