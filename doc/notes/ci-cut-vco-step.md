# Oscillator decks at a 1.5 ps step limit

The vco deck and the wl2 bench's oscillator deck give each setting 50 steps
a period, at most 1 ps. Below about 20 GHz the 1 ps cap binds at every
setting, and the solver sits on it. The cap is now 1.5 ps in both decks.
Longer steps had stopped runs on a time step too small in the bias block
(2 ps at ff -40 C, 3 ps at tt, 3.6 ps at ss -40 C). 1.5 ps ran through at
every corner and temperature, in both decks.

## Step against step

The check run's (13ec6b4) deck at tt -40 C, cut to one range of 16
settings and run by hand at 0.5, 1 and 1.5 ps, one after another at a load
of 4 to 9. Range 0 is the slowest (4.2 to 9 GHz), range 3 the fastest (6.8
to 12.4 GHz).

| range | limit | frequencies against 1 ps (%) | K_vco against 1 ps (%) | CPU (s) |
|---|---|---|---|---|
| 0 | 0.5 ps | -0.013 to +0.009 | -0.02 to +0.87 | 122.3 |
| 0 | 1 ps | | | 69.5 |
| 0 | 1.5 ps | -0.016 to -0.004 | -0.13 to -0.01 | 51.4 |
| 3 | 0.5 ps | +0.008 to +0.026 | +0.01 to +0.10 | 89.3 |
| 3 | 1 ps | | | 50.4 |
| 3 | 1.5 ps | -0.043 to -0.013 | -0.19 to 0 | 37.6 |

The 1 ps frequencies already sit up to 0.026 % from 0.5 ps, and 1.5 ps moves
them by at most 0.043 % more. The staircase itself reads up to 0.2 % high
through the creep after the ring's start (note on the vco deck's
staircase), and no row comes within 1 % of its limit through these
figures. At ff -40 C the whole deck took 133 s of CPU at 1.5 ps against
165 s at 1 ps, by hand at one load.

## The vco bench

`signoff sim signoff/dtcpll.toml vco --corner C` on 75fc76e, each corner's
two temperature ends side by side, one corner after another at a load of 4
to 6. The check run's figures are in parentheses.

| corner and temperature | fmin (GHz) | fmax (GHz) | overlap (%) | K_vco spread (%) | least span (GHz) | least lockable span (GHz) | locking K_vco (GHz/V) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 4.2212 (4.2214) | 13.638 (13.644) | 51.28 (51.25) | 22.15 (21.94) | 0.5369 (0.5370) | 0.7647 (0.7652) | 3.267 (3.270) |
| tt 125 C | 4.1767 (4.1769) | 11.949 (11.955) | 48.04 (48.01) | 22.04 (22.29) | 0.4734 (0.4735) | 0.6362 (0.6366) | 2.659 (2.661) |
| ss -40 C | 2.7991 (2.7991) | 9.7923 (9.7943) | 42.70 (42.68) | 25.24 (25.24) | 0.3413 (0.3413) | 0.7094 (0.7097) | 3.289 (3.290) |
| ss 125 C | 2.7888 (2.7889) | 8.6566 (8.6587) | 38.96 (38.94) | 20.60 (20.61) | 0.3098 (0.3098) | 0.5982 (0.5985) | 2.597 (2.598) |
| ff -40 C | 6.4941 (6.4948) | 18.670 (18.674) | 59.54 (59.57) | 18.00 (17.93) | 0.8344 (0.8346) | 0.8344 (0.8346) | 3.074 (3.070) |
| ff 125 C | 6.3168 (6.3177) | 16.146 (16.154) | 56.95 (56.84) | 23.72 (23.69) | 0.7125 (0.7126) | 0.7125 (0.7126) | 2.681 (2.683) |

Every row reads as in the check run: all met but `band_span` at ss (0.310
and 0.341 GHz against 0.45), as before. The K_vco spread moves by up to
0.26 point, within the 0.9 % by which a single K_vco moves between 1 and
0.5 ps. The three corners took 313.7, 419.4 and 276.2 s of CPU for their two
runs each, 16.8 core-minutes for the six runs, against 37.5 minutes of wall
time in the check run at a load of 12 to 14. From the runs by hand the cut
is 19 to 26 % at one load, about 5 core-minutes over the six runs.

## The wl2 bench

`signoff sim signoff/dtcpll.toml wl2 --corner C` on 75fc76e, one corner
after another at a load of 4 to 10. Only its oscillator decks changed; the
DTC and first-stage figures are the check run's to every printed digit
(`dtc_range_ps` 310.66, 442.70 and 202.56 ps, `stage1_fmax_ghz` 20 at wl=1
and wl=2).

| corner | `vco_fmin_ghz` | `vco_fmax_ghz` | `vco_overlap_min_pct` | core-minutes |
|---|---|---|---|---|
| tt | 4.2202 (4.2204) | 11.926 (11.931) | 48.20 (48.24) | 5.08 (6.29) |
| ss | 2.7985 (2.7985) | 8.6396 (8.6417) | 39.16 (39.17) | 6.49 (8.32) |
| ff | 6.4924 (6.4930) | 16.115 (16.124) | 57.10 (57.03) | 4.80 (5.18) |

Every wl2 row is met as before, `osc_high_edge_wires_doubled` at 8.640 GHz
at ss. The three corners took 16.4 core-minutes against 19.8 in the check
run, part of it the lower load.
