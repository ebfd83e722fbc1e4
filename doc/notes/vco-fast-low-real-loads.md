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
about 10 GHz. We capped the limit at 2 ps, and ss and tt then ran through. At
ff -40 C the first run stopped the same way at 2 ps and passed at 1 ps and
0.5 ps (3.0 and 7.39 ns edges alike to 0.01 ps), so the cap is now 1 ps in the
vco deck and in the wl2 bench's copy of it. The ss, tt and ff 125 C figures
below are from the 2 ps cap. A corner-temperature run took 21 to 24 minutes on one core
at 2 ps, against about 16 before the cap.

## Figures

The deck run by hand with each corner's header (the same text that `signoff
sim` writes), one thread each, two at a time on the shared machine:

| point | fmin (GHz) | fmax (GHz) | overlap (%) | K_vco spread (%) | locking setting | K_vco lock (GHz/V) | wall (min) |
|---|---|---|---|---|---|---|---|
| ss 125 C | 2.787 | 8.640 | 38.4 | 20.0 | range 3, band 1 | 2.59 | 21.3 |
| ss -40 C | 2.797 | 9.772 | 41.7 | 24.6 | range 3, band 3 | 3.26 | 23.4 |
| tt 25 C | 4.111 | 12.706 | 50.9 | 14.7 | range 1, band 4 | 3.10 | 22.3 |
| ff 125 C | 6.311 | 16.124 | 56.4 | 22.7 | range 0, band 9 | 2.67 | 15.1 |
| ff -40 C (1 ps cap) | 6.492 | 18.649 | 59.1 | 17.3 | range 0, band 10 | 3.07 | 22.7 |

tt at -40 C and 125 C was not run on these blocks.

At ss 125 C the top band reaches 8.640 GHz, 8.0 % over 8.0 GHz (the review
asks for at least 5 %). The same setting with `fast` low on the landed bias
ran at 7.98 GHz in a scratch run.

## K_vco of the locking setting

At tt the locking setting moved from range 0, band 1 (2.994 GHz/V with `fast`
high, the figure the filter was sized from) to range 1, band 4 at 3.10 GHz/V,
3.6 % higher. The filter was not re-sized. Sized from 3.10 GHz/V and the cp
deck's 66.9 uA at code 32, `python3 -m model.size` gives R1 2.212 kOhm, C1
145.06 pF and C2 4.835 pF, against the landed 2.292 kOhm, 140.03 pF and
4.668 pF. The calibration of I_cp takes up the 3.6 %.
