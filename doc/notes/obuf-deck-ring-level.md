# Obuf deck lost the ring at ff

The obuf deck now tunes the ring to 7.96 GHz before it drives the buffer. At ff
its second search run (range 0, band 0, vctrl 0.2 V) found no rising edge of the
ring at vdd/2. The ring was running, but it swung only from 0 V to about 0.35 V,
the header's supply at that setting, and never reached 0.3675 V.

The search now reads each run's crossings at the ring's own mid level, halfway
between its highest and lowest values after 0.5 ns, as the duty bench does.
