# wl2 bench: oscillator runs on a staircase

The wl2 bench's oscillator deck reads the ring at the two ends of the tuning
window for every setting, at `wl=1` and `wl=2` and at both temperature ends,
with `fast` high and 2 fF capacitors on `clk` as landed. It now runs one
operating point and one transient a setting, as the vco deck does:
- the window's bottom (0.2 V) is read on rises 4 to 6 after the start;
- vctrl then steps to the top (supply less 0.2 V), which is read on rises 3 to
  5 after the step;
- the ring's supply is no longer held at vdd at the start.

The top end needs two more periods than the vco deck's points. With `fast`
high the first two periods after the 0.3 V step ran 0.25 % fast at tt
(range 0, bands 1 to 11), while reading them one period later agreed with the
landed deck to 0.10 %.

## Check and cost

At tt 125 C and `wl=1` the landed deck (f06a9c6, run by hand and stopped after
42 settings) and the staircase (593bfda, through `signoff sim`) differ by at
most 0.146 % (range 2, band 0, bottom end), 0.03 % on average at the bottom
and 0.07 % at the top.

Through `signoff sim signoff/dtcpll.toml wl2 --corner tt` at 593bfda the bench
took 5.0 minutes and 9.0 core-minutes at a load of about 8.6 on 8 cores, with
every row met (each figure the worse of -40 C and 125 C):

| figure | wl=2 | wl=1 |
|---|---|---|
| fmin (GHz) | 4.245 | 4.246 |
| fmax (GHz) | 12.002 | 12.022 |
| least overlap (%) | 47.45 | 46.94 |
| DTC span (ps) | 310.76 | 308.58 |
| first stage fmax (GHz) | 20 | 20 |

Each oscillator run took 123 to 132 s of the five minutes. From the rate of
the stopped landed run (84 of its 128 runs in 93 CPU seconds) a landed
oscillator run costs about 140 CPU seconds, so the bench fell from about 11
to 9.0 core-minutes at tt.

At ss (593bfda) the bench took 3.8 minutes and 7.1 core-minutes at a load of
about 7.7, every row met: fmin 2.827 GHz, fmax 8.701 GHz (8.716 at `wl=1`, so
6.97 GHz at 0.8 of the schematic), least overlap 38.03 %, DTC span 442.7 ps and
first stage fmax 20 GHz. ff was not run. The bench's `minutes` is now 15,
twice the tt run's wall time with room for the corner not run.
