# PFD reset pulse: a lower bias on the starved NAND

This is the first of three recorded attempts to bring the reset pulse into 15 to 20 ps at ss without leaving it at ff. Before it the pulse was 19.7 ps at tt, 25.3 ps at ss and 15.3 ps at ff (signoff sim, pfd bench).

We first split the pulse at zero phase error into its stages at each corner. At tt the early output rose 7.2 ps after q_b fell, the starved NAND pulled reset_b down 9.0 ps later, q_b rose 7.6 ps after that, and the output pairs shortened the pulse by 4.1 ps. The starved stage spread more than the logic, 12.0 ps at ss against 7.0 ps at ff. Its gate sits at 0.44 of the supply, which is 0.293 V at ss and 0.323 V at ff. An lvt device at a fixed 0.3 V carries about the same current at every corner, but 30 mV more at ff almost doubles it, so the ratio bias does not keep the current flat.

We then lowered the ratio and widened the four starved devices (probe deck with the pfd bench's sources and loads, zero phase error, not kept):

| gate / supply | fins | tt | ss | ff |
|---|---|---|---|---|
| 0.36 | 4 x 24 | 18.6 ps | 23.1 ps | 14.8 ps |
| 0.34 | 4 x 24 | 19.9 ps | 23.9 ps | 16.3 ps |
| 0.32 | 4 x 48 | 18.8 ps | 22.8 ps | 15.4 ps |
| 0.30 | 4 x 12 | 36.8 ps | 34.9 ps | 34.0 ps |

The spread only narrowed where the pulse was twice too long. The starved devices sit below the NAND's inputs, and their wide drains hold the node above them at ground. When both inputs turn on, reset_b first shares its charge with that node at the speed of the inputs, so the stage only follows the bias current when the current is so small that the pulse is far too long.
