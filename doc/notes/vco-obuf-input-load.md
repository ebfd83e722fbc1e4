# Oscillator decks: obuf's input stage as the load on clk

With `fast` low, the whole obuf on `clk` and a 1 ps step limit, a corner and
temperature of the vco deck took 21 to 24 minutes on one core, and the wl2
bench, which sweeps the same ring twice at each temperature, about twice
that. In the check run of 2d75c16 (all benches side by side, load about 20
on eight cores) the vco runs had not finished after 13 minutes, and the duty
bench ran out of its 30 minutes at tt and ss.

Restore sees only obuf's input stage: the rounding RC and the coupling
capacitor into the first inverter, whose output drives the true path's first
gates and the complement's pass gate. The corrector behind that stage moves
only the stage's DC bias. So the vco deck and the wl2 bench's oscillator deck
now load `clk` with a copy of that stage (`obuf_input`), its bias from a
divider at half the supply, beside the divider's own input buffer.
`tests/test_wl2.py` holds the copy's devices and values to `blocks/obuf.sp`.

## Cost

Range 0 of the deck at tt (64 runs), run by hand on the cells of 2d75c16, one
thread each, side by side on the loaded machine:

| load on clk | CPU seconds | wall seconds |
|---|---|---|
| whole obuf with its 20 fF loads | 636 | 1511 |
| obuf's input stage | 375 | 990 |

## A start that fails

In the same run with the input stage, the run at range 0, band 11 and the
window's bottom (0.2 V) stopped on a time step too small 5 fs after its start,
at `xring.node1`, at every length the deck tries, so the deck printed no
figure. With the whole obuf the same run went through. A retry of that run
with Gear integration stopped the same way. Every run of the deck starts the
ring from its `.ic` kick after an operating point solved with gmin stepping.
