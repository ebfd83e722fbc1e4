# Ring bench held at the balanced point

The first oscillator runs set only two ring nodes at time zero and left the virtual supply at 0 V. All three stages then rose together, the ring settled at its balanced point with every node near 0.31 V, and it had not left it after 700 ps. No frequency could be measured.

The bench now starts with one node low, the next high and the virtual supply at vdd, so one stage is out of balance from the first step. The ring settles to within 0.1 % of its final period by the sixth rising edge, and the bench measures from there.
