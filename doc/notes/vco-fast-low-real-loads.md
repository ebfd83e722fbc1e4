# Oscillator deck with fast low and real loads

The vco deck held `fast` high, which shorts the fixed header's filter resistor,
and loaded `clk` with two 2 fF capacitors. The loop runs with `fast` low and
`clk` drives the divider's clock buffer and obuf. The deck now runs that way:
- `fast` is low, so each run's operating point settles the line on its filter
  with the headers' gate leakage through it (the line's 290 pF holds that level
  through a run of a few nanoseconds).
- `clk` drives the mmd's own input buffer (two inverters into 20 fins of gate
  for the first cell) and the whole obuf with its 20 fF serializer loads.

## Step limit

On the first full run at ss -40 C, 208 of the runs stopped on a time step too
small at a bias node (`xbias.nbias`, `xbias.vtoi_sink`). A single run at the
same setting passed at a 2 ps step limit and stopped at 3.6 ps, with the bias
of this change and with the landed bias and `fast` high alike. The deck sizes
each run's limit as a fiftieth of the last period, which passes 2 ps below
about 10 GHz. The limit is now capped at 2 ps. A corner-temperature run then
takes about 21 to 24 minutes on one core instead of about 16.

## Figures

The deck run by hand with each corner's header (the same text that `signoff
sim` writes), one thread each, two at a time on the shared machine:

| point | fmin (GHz) | fmax (GHz) | overlap (%) | K_vco spread (%) | locking setting | K_vco lock (GHz/V) | wall (min) |
|---|---|---|---|---|---|---|---|
| ss 125 C | 2.787 | 8.640 | 38.4 | 20.0 | range 3, band 1 | 2.59 | 21.3 |
| ss -40 C | 2.797 | 9.772 | 41.7 | 24.6 | range 3, band 3 | 3.26 | 23.4 |

At ss 125 C the top band reaches 8.640 GHz, 8.0 % over 8.0 GHz (the review
asks for at least 5 %). The same setting with `fast` low on the landed bias
ran at 7.98 GHz in a scratch run.
