# Cost of the block decks

In the check run of a44209f (load 13 to 14 on 8 cores) the dtc deck's six
runs took 11.5 to 16.6 minutes each, div 9.5 to 11.1, cp 7.1 to 8.5,
cp_pulse about 6.4 and sampler 4.3 to 5.2. We profiled the decks by hand on
the check run's own netlists (header, `cells.spice` and `run.sp` copied, the
signoff `.spiceinit`, one thread), then changed the dtc, div, cp and sampler
decks and ran them through `signoff sim`. None of the changes moves a figure
beyond the scatter of reading a crossing, and the cp_pulse deck is
unchanged.

## Where the time goes

| deck and point | CPU (s) | load | where it goes |
|---|---|---|---|
| dtc, ss 125 C | 570 | 2 to 7 | 262 operating points and about 300 ns of transient at the 2 ps limit |
| div, tt | 337 | 2 to 7 | one 31.8 ns transient at the 0.8 ps limit |
| cp, tt | 332 | 7 to 8 | 24 s to the end of the 40 ns servo run, 137 s in the 129 operating points of the code scan, 8 s in the window sweeps, power and leakage, 163 s in the eight mismatch seeds |

The cp row is the check run's netlist with CPU probes between its sections;
the same netlist took 308 s without them.

Every operating point in these decks goes through dynamic gmin stepping:
the direct Newton start meets a singular matrix at the devices' thermal
nodes. One operating point costs 400 to 600 iterations, about as much as
0.45 ns of transient at 2 ps (2.28 iterations a time point). A dc sweep does
not help, because every point of it falls back to gmin stepping as well: a
sweep of the pump's code over nine values took 4372 iterations, 486 a point,
with or without `rshunt`.

## Charge pump deck

The eight mismatch seeds need 16 operating points, about 16 s of analysis,
but took 163 s. Their offsets are drawn in the control language, about 1500
statements a seed, and those statements ran slower with every plot left
open: one seed's draws took under 1 s after one operating point, 2 s after
40 and about 18 s after the code scan's 130. The deck now drops every plot
(`destroy all`) before the seeds. Its figures are kept in shell variables,
so nothing it prints comes from a dropped plot.

`signoff sim signoff/dtcpll.toml cp --corner C` on 1e166cb:

| corner | figures against the check run | CPU (s) | wall (min), load |
|---|---|---|---|
| tt | every printed figure, the 128 code currents and the 8 seeds the same | 131 | 2.2, 4 to 5 |
| ff | every printed figure, the 128 code currents and the 8 seeds the same | 156 | 2.6, 4 to 5 |

Side by side at one load (3 to 4), the tt netlist of a44209f and the same
netlist with the new deck took 160 and 102 s of CPU by hand, with the same
figures: the cut is 37 %. The same old netlist had taken 308 s at a load of
7 to 8, so the draws' cost also grows with the machine's load. In the check
run cp took 7.1 to 8.5 minutes a corner at a load of 13 to 14.
The operating points' own cost is unchanged. Skipping the direct Newton
start (`noopiter`) saves about a quarter of each operating point's
iterations, but it moves the pA-level leakage figures in their third digit,
so it was not kept.

## DTC deck

### Why each code keeps its own operating point

A staircase of the 256 codes in one transient must give each code the reset
that the loop gives it: div high for 1 ns, so that the ramp runs to the
bottom, and then 2.2 ns of reset before the next rise. Measured on the ss
125 C netlist, a 12-cycle staircase took 19602 time points and 44041
iterations for 38.9 ns, about 3650 iterations a 3.2 ns cycle. A code's own
run from its reset state takes about 550 iterations for its operating point
and 700 to 1100 for its 0.6 to 1 ns transient. The staircase would cost
2.5 to 3 times as much.

A shorter reset is not the same measure. After 1 ns of reset the edge is
still 2.29 ps off at ss 125 C (`pulse_err_ps`), and after 2.2 ns 0.014 ps
(`reset_err_ps`), so the ramp's recharge sets the cycle, not the operating
point.

### Step limit

Sixteen codes (0 to 3, 16, 32, 64, 96, 127, 128, 160, 192, 224, 253 to 255)
were run at ss 125 C from their reset state at several limits:

| limit | delay less the 1 ps run (ps) |
|---|---|
| 2 ps | -0.01 to +0.07, flat over the codes |
| 4 ps | +0.10 to +0.26, falling with the code |
| 8 ps | +0.08 to +0.67 |
| none (20 ps, error control only) | edges lost at 7 of 16 codes |

At 4 ps the error changes by 0.15 ps over the span, which would move the
INL and its bow, so the limit stays at 2 ps. Two cheaper starts of the
operating point were tried, `noopiter` and `gminfactor=100`. They saved at
most 100 iterations a code and moved the delays by up to 0.02 ps, which is
the scatter of the operating point itself, so neither was kept.

### What changed

Each code's run stopped 0.15 ns after the last code's edge. The delay grows
by 0.23 to 1.8 LSB a code (the DNL is at most 0.77 LSB), so each run now
stops 25 ps after the last code's edge, at least 14 LSB past it. A run that
misses its edge is run again at 2 ns before it counts as a failure. The five
t0 runs stop at 1.3 times the code-0 delay plus 45 ps instead of 2 ns: ib
10 % low lengthens t0 by at most 18.5 % (10.08 ps/% at ss -40 C). The DTC's
state at each release is the operating point as before, so the figures do
not move.

### Runs

`signoff sim signoff/dtcpll.toml dtc --corner C` on 47cf01b, the two
temperature ends side by side:

| point | figures against the check run | wall (min) | CPU (min) | load |
|---|---|---|---|---|
| tt -40 C | every printed figure and all 256 codes the same | 9.8 | 7.5 | 8 to 9 |
| tt 125 C | every printed figure and all 256 codes the same | 9.2 | 7.5 | 8 to 9 |
| ss -40 C | every printed figure and all 256 codes the same | 9.0 | 8.6 | about 8 |
| ss 125 C | every printed figure and all 256 codes the same | 8.2 | 8.6 | about 8 |
| ff -40 C | every printed figure and all 256 codes the same | 7.7 | 7.7 | 5 to 8 |
| ff 125 C | every printed figure and all 256 codes the same | 3.8 | 3.8 | 2 to 5 |

The CPU minutes are the user time of each `signoff sim` shared over its two
runs. No run repeated a code at 2 ns. Side by side at one load (3 to 5),
the ss 125 C netlist of a44209f and the same netlist with the new deck took
345 and 305 s of CPU by hand, with the same figures and codes: the cut is
12 %. The rows at ss 125 C, where the margins are least, are unchanged:
settle 0.7 ns (0.8), bow 0.399 ps (0.7; 0.425 ps at ss -40 C), span
443.5 ps (160). The ff ends were run one at a time.

## Divider deck

The first stage's chirp (15 segments of 24 periods from 6 to 20 GHz) ends at
31.8 ns, while the count ends at 22 ns at tt, 15 ns at ff and 30 ns at ss.
The chirp now drives two copies of the stage, one for 6 to 10 GHz (15.5 ns)
and one for 11 to 20 GHz (16.1 ns), each with its own driver and the next
cell's clock input as load, both from 0.3 ns. Every segment keeps its
windows and its pass rule, and `stage1_fmax_ghz` is still the highest
frequency below which every segment passes, taken over both copies in
order. The copies add 32 devices. The step limit stays at 0.8 ps, since
1.6 ps stopped on a time step too small at `xbias.nbias` 23 ps into the ff
run.

| point | commit | count errors | stage-1 fmax (GHz) | fin (GHz) | div high (ns) | clk spread (ps) | power (mW) | CPU (s) | wall (min), load |
|---|---|---|---|---|---|---|---|---|---|
| tt, check run | a44209f | 0 | 20 | 12.8089 | 1.25131 | 0.036 | 0.0329171 | 337 (by hand) | 10.1, 13 to 14 |
| tt | 901784f | 0 | 20 | 12.809 | 1.25129 | 0.036 | 0.0329171 | 263 | 4.4, 7 to 8 |
| ff, check run | a44209f | 0 | 20 | 18.7315 | 0.855513 | 0.044 | 0.0399807 | 402 (by hand) | 11.1, 13 to 14 |
| ff | 901784f | 0 | 20 | 18.7321 | 0.85549 | 0.048 | 0.0399749 | 195 | 3.3, 7 to 8 |
| ss, check run | a44209f | 0 | 20 | 8.7331 | 1.8355 | 0.06 | 0.0298993 | | 9.5, 13 to 14 |
| ss | 901784f | 0 | 20 | 8.7331 | 1.8355 | 0.059 | 0.029899 | 379 | 6.3, about 8 |

At ss the count itself runs to 29.6 ns, so the split saves little there and
the 32 devices of the second copy cost about a tenth more a time point.

The CPU time moves with the machine's load, so the old and new netlists were
also run by hand at one load (3 to 5), each corner's pair together or within
minutes: tt 202 and 213 s against 169 s (-18 %), ff 227 s against 141 s
(-38 %) and ss 176 s against 184 s (+4.5 %), 19 % less over the three
corners. The new netlists printed the figures of the table above.

The CPU seconds marked by hand are the check run's netlist run alone with
`/usr/bin/time` (load 2 to 8), with the same figures as the check run. The
clock and its high time move by the last printed digit, and the ff
spread from 0.044 to 0.048 ps: the chirp's corners are breakpoints of the
whole transient, so the time points at which restore's edges are read have
moved. At 0.8 ps a step that small is the scatter of reading a crossing
between two time points.

## Charge pump driven by the PFD

The cp_pulse deck runs one 19 ns transient at a 0.5 ps limit. Its figure,
the static offset, is a net charge of 0.03 to 0.04 fC a cycle, and it
depends on the step. We ran the check run's tt and ff netlists by hand at
1 ps and at 0.25 ps:

| corner | 1 ps | 0.5 ps (check run) | 0.25 ps |
|---|---|---|---|
| tt offset (ps) | 0.600 | 0.489 | 0.501 |
| ff offset (ps) | 0.324 | 0.537 | 0.483 |
| tt net charge (fC) | 0.0355 | 0.0289 | 0.0297 |
| ff net charge (fC) | 0.0260 | 0.0431 | 0.0388 |
| CPU (s), tt and ff | 129, 117 | | 489, 504 |

At 1 ps the offset moves by 0.11 to 0.21 ps against the 0.6 ps limit, so
the deck keeps its 0.5 ps limit. The 0.5 ps figures lie within 0.054 ps of
the 0.25 ps ones, and `cp_static_offset` is met at both steps.

## Sampler deck

The sampler deck runs 35 transients of 13.4 ns, one for each point of its
three bisections and the two single points, and is bound by their analysis
(about 6 s of CPU a run at tt). Each run now ends at 12.4 ns, 0.1 ns after
the last sign is read and 1.8 ns after REF's last rise. A sign that comes
later than the 1.6 ns the deck allows still fails the run, since its
crossing is then missing. The figures did not move:

| corner | figures against the check run | CPU (s) | wall (min), load |
|---|---|---|---|
| tt, a44209f by hand | the same as the check run | 228 | 3.8, about 8 |
| tt, signoff sim of the new deck | every printed figure the same | 155 | 2.6, 4 to 5 |
| ff, signoff sim of the new deck | every printed figure the same | 179 | 3.0, 4 to 5 |

The run is 7.5 % shorter. The rest of the difference in CPU time is the
lower load.
