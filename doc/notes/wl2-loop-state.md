# wl2 bench in the loop's own state

The wl2 bench ran its landed decks: the oscillator with `fast` high and 2 fF
capacitors on `clk`, the DTC on a 41 kOhm resistor into 3 fF. It now runs the
tuning path and the DTC as the loop does:
- the oscillator deck has the bias block with `fast` low and drives the vco
  deck's own loads on `clk` (the divider's clock buffer and obuf's input
  stage), read from `benches/vco.sp` at run time with their wires scaled by
  `wl`;
- the DTC deck takes `ib` from the bias block's `ib_dtc` with `fast` low and
  drives the sampler and the dtc deck's copy of the PFD's divd inverters;
- the oscillator's step limit is the vco deck's 1 ps. At 4 ps, the old limit
  at 5 GHz, the first run at tt -40 C stopped at 0.39 ns on a time step too
  small at `xbias.nbias`, as the vco deck's runs did above 2 ps.

The oscillator now runs at `wl=2` only. In this state the vco deck reads the
same settings at `wl=1`, so a second `wl=1` run in this bench would repeat
it. The margins at both loads are read side by side from the two benches of
one run. The DTC and the first divider stage still run at both loads, which
costs little. The scaled top band at ss 125 C (`vco_fmax_ss125_x08_ghz`) went
with the `wl=1` oscillator run; it is 0.8 times the vco deck's top band there.

## Figures

`signoff sim signoff/dtcpll.toml wl2` on the blocks of 1cc7ee2, against the
check run of a44209f (landed decks) and the vco deck in that run (`wl=1`,
`fast` low). Each figure is the worse of -40 C and 125 C.

| corner | figure | wl2, loop's state | wl2, landed | vco deck, wl=1 |
|---|---|---|---|---|
| tt | top band (GHz) | 11.931 | 12.002 | 11.955 |
| tt | lowest band edge (GHz) | 4.220 | 4.245 | 4.221 |
| tt | least overlap (%) | 48.24 | 47.45 | 48.01 |
| tt | DTC span (ps) | 310.66 | 310.76 | |
| ss | top band (GHz) | 8.642 | 8.701 | 8.659 |
| ss | lowest band edge (GHz) | 2.799 | 2.827 | 2.799 |
| ss | least overlap (%) | 39.17 | 38.03 | 38.94 |
| ss | DTC span (ps) | 442.70 | 442.72 | |
| ff | top band (GHz) | 16.124 | 16.202 | 16.154 |
| ff | lowest band edge (GHz) | 6.493 | 6.521 | 6.495 |
| ff | least overlap (%) | 57.03 | 56.55 | 56.84 |
| ff | DTC span (ps) | 202.56 | 202.67 | |

Every wl2 row is met at tt, ss and ff. The top band at ss 125 C with both loads
doubled is 8.642 GHz, 8.0 % over 8.0 GHz. With `fast` low the ring runs about
0.3 to 1 % slower than with it high, since the headers' leakage then lifts
the fixed header's filtered line. Doubling the wire loads moves the ring by
0.2 % or less and the DTC's span by 0.6 %, as before.

## Cost

tt took 4.7 minutes and 8.7 core-minutes at a load of about 7 on 8 cores,
ss 8.1 minutes and 12.4 core-minutes and ff 5.8 minutes and 8.3 core-minutes
at a load of about 10, against 9.0 and 7.1 core-minutes at tt and ss for the
landed decks with their `wl=1` oscillator runs. The
1 ps step limit roughly doubles an oscillator run, and dropping the `wl=1`
oscillator runs pays for most of it.
