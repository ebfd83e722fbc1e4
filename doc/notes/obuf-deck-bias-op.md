# Obuf deck: the bias block's operating point between mismatch draws

The obuf deck still holds the fixed header's line with a unit diode through an
ideal buffer, and starts every run with `uic`. We tried the bias block in its
place with `fast` low, every run solving its operating point with one ring node
low and the next high, and the divider's clock buffer on `clk` in place of its
2 fF.

At tt (deck run by hand on d0c037d with the tt header) the five search runs
passed, and the operating point of the fourth mismatch draw failed ("transient
op failed, timestep too small", trouble at `xbias.nbias`) after gmin and source
stepping. With `itl1=1000 itl6=200` it failed one draw earlier. Each run's
operating point starts from the last run's state, and after the draws'
`alter` of every restore and obuf device the beta multiplier's nodes no longer
converge from there. `uic` does not serve either, since the deck cannot carry
an operating point's node voltages into its initial conditions, and the bias
would start from zero.

The deck was left as it was. A fix is to move it to a command bench that
solves the bias's operating point once and starts each run from it, as the
duty bench now does.
