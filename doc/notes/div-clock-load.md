# Divider load on restore's clock

restore drove the TSPC first stage and the output buffer from one node, clk.
The first stage puts 20 fins of clocked gate on clk, and their capacitance
follows the stage's internal state, so the clk edges that the output buffer
takes moved with the divider's state, and with it the fractional pattern.

The div deck now prints `clk_spread_ps`, the spread of restore's delay from
osc to clk over every clk edge of its eight counted cycles (moduli 25 and 26
mixed), rising and falling edges apart, with the ring at one setting. On the
blocks of commit d7cc5fc it read 0.33 ps at tt, 0.435 ps at ss and 0.28 ps at
ff.

The divider now clocks from its own buffer inside `mmd`: a 2-fin inverter on
clk and a 4-fin inverter that drives the first stage, as the div deck's
first-stage sweep drives it. clk sees 4 fins whose load does not follow the
divider's state. With the buffer `clk_spread_ps` reads 0.036 ps at tt,
0.061 ps at ss and 0.034 ps at ff, a seventh to a ninth of what it was. The
count and the first-stage sweep are met as before at all three corners, and
the ports of restore and of the divider are unchanged.

With clk left at restore's trip point the deck's operating point failed at
ss (gmin and source stepping and the transient operating point, on the bias
core). It had converged there without the buffer, and with the buffer it
converged once clk was held low, with either first stage. We put it down to
the buffer's first inverter sitting at its highest gain at that point. The
div deck now holds clk low in its `.ic`, as the loop decks already did.
