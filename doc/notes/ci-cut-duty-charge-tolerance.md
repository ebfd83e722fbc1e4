# Duty decks at the default charge tolerance

The duty bench's decks ran at `chgtol=1e-17`, a setting that came with the
first cut of the blocks. It is the floor that the loop's settling decks need
for the sampler's sense amplifier, which is not in the duty deck. At the
default reltol it made the step control hold the ring's and obuf's nodes to
shorter steps than the 2 ps limit (1.5 ps at ff). The decks now take the
default tolerance.

## One warm run by hand

The check run's (13ec6b4) warm duty run of seed 5 at the low window end, tt,
copied and run one after another at a load of about 20 (the first and last
rows are the same deck, run twice):

| options | time points (2.8 ns) | CPU (s) | clkp duty (%) | clkn duty (%) | drift (point) | clk (GHz) |
|---|---|---|---|---|---|---|
| `chgtol=1e-17`, check run's deck | 1744 | 4.35, 4.68 | 50.8612 | 50.6423 | 0.0042 | 7.96249 |
| `chgtol=1e-17` and KLU | 1727 | 4.23 | 50.8668 | 50.6403 | 0.0009 | 7.96215 |
| default | 1417 | 3.04 | 50.8557 | 50.6345 | 0.0021 | 7.96013 |

The duty moved by under 0.01 point, about as much as KLU alone moved it.
The ring runs 0.03 % slower at the default, which the tuning absorbs,
since every tuning run uses the same deck. KLU saved nothing here.

## The bench

`signoff sim signoff/dtcpll.toml duty --corner C` on ac39c73, ss and ff side
by side in two clones, at a machine load of 4 to 6 on 8 cores. The check run
of 13ec6b4 (load 12 to 14) is beside each.

| corner | duty (%) | check run (%) | skew (ps) | tuning runs | cold duty runs | wall (min) | core-minutes |
|---|---|---|---|---|---|---|---|
| tt | 48.832 to 52.037 | 48.834 to 52.042 | 1.758 (1.758) | 231 (231) | 6 (8) | 6.1 (17.1) | 6.14 (9.70) |
| ss | 48.357 to 51.351 | 48.356 to 51.357 | 1.965 (1.965) | 191 (191) | 0 (0) | 7.2 (14.6) | 7.23 (8.44) |
| ff | 48.936 to 52.270 | 48.935 to 52.282 | 1.553 (1.564) | 239 (241) | 0 (0) | 7.9 (16.8) | 7.92 (11.00) |

Both duty rows are met at every corner, and every figure sits within 0.012
point of the check run. The three corners took 21.3 core-minutes against
29.1 (27 % less), part of it the lower load. At one load the bench before
and after the change, at tt side by side in two clones (0d19b8f and
b80a697, load 15 to 18), took 9.3 and 6.2 minutes and 543 and 356 s of CPU,
34 % less. The old deck gave the check run's figures to the digit (48.834
to 52.042 %, 8 cold runs), the new one those of the table (48.832 to
52.037 %, 6 cold runs). The bench's `minutes` of 60 stays well over twice
its wall time.
