# Oscillator deck: one transient a setting

The vco deck measures the ring at 64 settings of range and band and at four
points of the tuning window (0.2 V, vmid - 50 mV, vmid + 50 mV and the supply
less 0.2 V). Each setting now gets one operating point and one transient, in
which vctrl steps through the four points as a staircase:
- the operating point is solved at the window's bottom with the bias block in
  the deck and `fast` low, so the fixed header's line sits at its DC level for
  the whole run;
- the first point is read on rises 4 to 6 of `osc` after the start, a later
  point on the first two whole periods after its 10 ps step;
- each point is held for 3.2 of its periods (6 for the first), sized from the
  same point of the last setting with 10 % to spare (the period grows by at
  most 5.8 % from one band to the next at tt), and a setting too short for its
  edges is run again at twice and four times the length;
- `clk` drives the divider's clock buffer and obuf's input stage (the rounding
  network, the first inverter and, on `mid`, the true path's first inverter and
  the complement's pass gate), copied from the block and held to it by
  `tests/test_wl2.py`.

The deck prints the same figures as before, from the same 256 frequencies.
The printed supply power (`power_mw`, which no row reads) now leaves out obuf
beyond its input stage.

## Profile of the landed deck

One run at tt 25 C (range 0, band 11, 0.2 V), one thread:

| part | CPU seconds |
|---|---|
| operating point (gmin stepping) | 0.8 to 1.2 |
| 2.6 ns transient with its operating point, whole obuf on `clk` | 11.6 |
| the same, obuf's input stage (ring's supply not held at the start) | 6.5 |
| the same, no obuf | 6.3 |

Device evaluation takes 94 % of the time, and the accepted steps (2609 in
2.6 ns) are set by the 1 ps limit, never by the error estimate. obuf's 70
devices take nearly half the time, while the ring's frequency with and without
obuf differs by under 1e-5, since restore's coupling capacitor isolates it.

## Step limit

The limit stays at 1 ps. At tt, 2 ps read 0.015 % below 1 ps and saved a third
of the time, but it stopped a run at ff -40 C before. 3 ps stopped a 16 ns run
at tt after 14 ns and 4 ps after 0.3 ns, both on a time step too small in the
bias (`xbias.nbias`, `xbias.vtoi_sink`). At 4 ps the stop came also with trap
and `xmu=0.4`, with gear at `reltol=1e-4` and with trap at `vntol=1e-5` and
`abstol=1e-10`.

On 21 December 2026 (blocks of bb58d21) the deck at ff -40 C with a 2 ps
limit stopped at 0.316 ns on a time step too small at `xbias.nbias`, and it
stopped at the same instant with 20 fF added on the bias core's `nbias` and
`pbias`. So the stop does not come from those nodes lacking capacitance, and
the limit stays at 1 ps.

## Why the run with obuf's input stage did not start

With obuf's input stage on `clk`, the run at tt, range 0, band 11 and 0.2 V
stopped on a time step too small 5 fs after its start at `xring.node1`, as
recorded before. Its operating point agreed with the whole-obuf deck's to
1e-9 V. The start held the ring's supply node at vdd through the operating
point, about 0.37 V above the level at which the headers hold it, so the
first steps had to pull that node and three 1200-fin stages into balance at
once. With the supply left at its own DC level (node1 low, node2 high, `osc`
low, as before) the same run starts and runs through, so the deck no longer
holds the supply. Whether a run got past that start
depended on the rest of the matrix, and the whole obuf let it through by
chance.

## Settling

After a step of vctrl the first whole period is within 0.03 % of the next
ten. After a start from the operating point the frequency still creeps up
by 0.1 to 0.2 % over 1 to 3 ns. Part of it is restore's input bias, whose
coupling network has a 1 ns time constant. The landed deck read every point
in that creep (rises 4 to 9 of a fresh start). The staircase reads the first
point the same way and the later points after 1 to 3 ns of running, so those
read up to 0.2 % higher than the landed deck.

## Check against the landed deck

The landed deck (f06a9c6) and the staircase (491a0d5) were run through
`signoff sim` at tt 25 C and their 256 frequencies compared run by run:

| point | staircase less landed (%) |
|---|---|
| 0.2 V | +0.022 to +0.109 |
| vmid - 50 mV | +0.035 to +0.130 |
| vmid + 50 mV | +0.028 to +0.163 |
| supply - 0.2 V | +0.045 to +0.192 |

Every difference is positive, and the largest (+0.192 %) is at range 1, band
0 and the window's top. It is the creep described above, which the landed deck
carried at every point. K_vco at vmid differs by -0.36 to +2.86 %.

In that run the landed deck failed 26 operating points in ranges 2 and 3
(singular matrix at `xring.supply`, the node held by its `.ic`, then gmin and
source stepping and the transient operating point all failed). Each was
repeated at twice the length and went through, so the deck printed every
figure, but signoff voided the run on those errors and `kvco_lock` had no
value at tt. The staircase printed no error at any corner.

## Figures

The staircase at 491a0d5 through `signoff sim signoff/dtcpll.toml vco
--corner C`, beside the landed deck's figures run by hand on the same blocks
(note on the vco deck with fast low and real loads). No run was repeated.

| corner and temperature | fmin (GHz) | fmax (GHz) | overlap (%) | K_vco spread (%) | least span, all (GHz) | least span, lockable (GHz) | locking setting, K_vco (GHz/V) |
|---|---|---|---|---|---|---|---|
| tt 25 C | 4.114 (4.111) | 12.736 (12.706) | 51.6 (50.9) | 15.3 (14.7) | 0.517 | 0.721 | range 1, band 4, 3.13 (3.10) |
| tt -40 C | 4.221 | 13.644 | 51.3 | 21.9 | 0.537 | 0.765 | range 1, band 5, 3.27 |
| tt 125 C | 4.177 | 11.954 | 48.0 | 22.3 | 0.473 | 0.637 | range 3, band 9, 2.66 |
| ss 125 C | 2.789 (2.787) | 8.659 (8.640) | 38.9 (38.4) | 20.6 (20.0) | 0.310 | 0.599 | range 3, band 1, 2.60 (2.59) |
| ss -40 C | 2.799 (2.797) | 9.794 (9.772) | 42.7 (41.7) | 25.2 (24.6) | 0.341 | 0.710 | range 3, band 3, 3.29 (3.26) |
| ff -40 C | 6.495 (6.492) | 18.674 (18.649) | 59.6 (59.1) | 17.9 (17.3) | 0.835 | 0.835 | range 0, band 10, 3.07 (3.07) |
| ff 125 C | 6.318 (6.311) | 16.154 (16.124) | 56.8 (56.4) | 23.7 (22.7) | 0.713 | 0.713 | range 0, band 9, 2.68 (2.67) |

The landed deck's figures are in parentheses. Its own run at tt 25 C in the
check above gave 4.111, 12.716, 50.9 and 14.7, and range 1, band 4 at 3.11. Every range row is met except
`band_span` at ss (0.310 GHz at 125 C and 0.341 at -40 C against 0.45), which
was missed the same way before. At ss 125 C the top band is 8.659 GHz, 8.2 %
over 8.0 GHz.

## Cost

signoff runs a corner's own temperature and both ends side by side, so ss and
ff run one temperature twice and the bench makes nine runs in all.

| corner | core-minutes a run | wall (min) for three runs | load on 8 cores |
|---|---|---|---|
| tt | 6.7 | 10.5 | about 10 |
| ss | 9.3 | 16.6 | 10 to 11 |
| ff | 5.2 | 8.1 | about 10 |

The landed deck took 21 to 24 core-minutes a run by hand, and its tt 25 C
run in the check above 33.9 with its 26 repeated runs on the loaded machine.
The nine runs now take about 63 core-minutes, against about 200 at 22 a run.
The core-minutes are the user time of each `signoff sim` divided by its three
runs, which ran at about half a core each on the shared machine. The ss
corner's `minutes` of 34 is twice its wall time at that load, above the 30 a
corner planned for CI. At a load of 8 it was not measured.
