# The logic through the stock OpenROAD flow

The logic (`dtcpll_logic`) goes through OpenROAD-flow-scripts on ASAP7 with the
design's own config (`flow/config.mk`) and SDC (`flow/dtcpll_logic.sdc`).
`flow/run` calls the stock Makefile with its work folder inside the run's
folder, then times the routed design with one corner's libraries loaded at a
time, and reports power at typical. Synthesis reads the RTL through the flow's
own `SYNTH_HDL_FRONTEND = slang`, which calls Yosys's built-in `read_slang`.

## Constraints

| clock | period | source |
|---|---|---|
| ref | 3200 ps | 312.5 MHz reference |
| div | 1330 ps | ring's top setting (18.67 GHz, vco deck at ff -40 C) over modulus 25 |

- The two clocks are asynchronous. The Gray count (div to REF) and the
  synchronised reset (REF to the div chain, a recovery check) are held to one
  div period by `set_max_delay -ignore_clock_latency`, with their hold checks
  removed. There is no other crossing.
- Inputs and outputs get a fifth of the REF period on each side. The sign
  input is given 1000 ps, the sampler's resolve bound, since it is captured on
  REF's falling edge.
- A 5 % derate (`-early 0.95 -late 1.05`) applies to every cell and net.
- Synthesis maps to the slow library (`CORNER = WC`). Repair runs with
  `CORNERS = slow fast` and a hold margin of 20 ps.

Port delays count from the clock source and not from the mean arrival at the
registers, so the SDC does not change once the tree is built. The flow's own
repair after clock tree synthesis is used, and `SKIP_CTS_REPAIR_TIMING` with a
second reading of the SDC was not needed.

## Results

From `signoff sim signoff/dtcpll.toml flow` at 10aca53, 15.9 minutes and 27.5
core-minutes with two threads at a load of 4 to 6 on 8 cores. The run at
f34a53a gave the same figures in 16.3 minutes and 26.9 core-minutes at a load
of 5 to 18.

| figure | value |
|---|---|
| cells (no fill or tap) | 10,274, of which 651 flip-flops and 663 tie cells |
| cell area | 1173 um^2, 38 % of the core |
| die | 57.6 x 57.6 um |
| violations after detailed routing | 0 |
| setup slack, slow (SS 0.63 V 100 C) | +0.108 ns |
| hold slack, slow | +0.034 ns |
| setup slack, fast (FF 0.77 V 25 C) | +0.643 ns |
| hold slack, fast | +0.020 ns |
| derate applied | 5.00 % late and early |
| REF period timed | 3.2 ns |
| power at typical, SSC on | 1.139 mW (0.113 mW leakage) |

The kit's only flip-flop with an asynchronous reset also has a set input, and
nearly all of the 654 tie-high cells hold those inputs high, one a flip-flop.

The worst setup path at the slow corner is the DTC code, from the gain
override bit through the gain select and the 14 x 24 bit product to the code
register on REF's falling edge. The derate is read back from the timer: the worst register
path on REF of each kind is reported with the derate and again without it,
and the ratio of the two delays gives the derate. It is printed to two
decimals, since the timer's own rounding leaves the ratio about 1e-6 away.

Power comes from a gate-level run of the routed netlist in Icarus
(`flow/power_tb.v`). The bench starts in bypass with SSC enabled, locks after
2116 REF cycles (as the RTL does) and records 1024 cycles of every cell pin
with SSC on. The sign is a pseudo-random sequence, and `div` runs at exactly
the REF rate. OpenSTA reads the VCD (33,937 pins annotated) and reports
power with the typical libraries and the extracted parasitics. The run has
zero delays, so glitches are not counted.

## Planted fault

`tests/faults/flow_derate.patch` writes the late derate as 1.005, a slip for
5 %. On a clone of 10aca53 with the patch, `signoff sim` of the bench read
`derate_pct` 0.50 and missed row `flow_derate`, while every other row was met
(slow setup slack +0.137 ns). That run took 18.9 minutes and 32.2 core-minutes
at a load of 5 to 10.

## What it took

- RVT cells missed setup by 0.89 ns at the slow corner on the DTC code path
  (2.45 ns against 1.56 ns, after placement), and LVT by 0.24 ns. The logic
  uses SLVT cells (`ASAP7_USE_VT = SLVT`), which met it by 35 ps after
  placement and by 108 ps after routing.
- At 50 % utilisation detailed routing took 13.7 minutes at a load of 13 to
  24. At 35 % it starts with 1701 violations instead of 2015 and took 9.5
  minutes at a load of 4 to 6.
- OpenROAD writes the routed netlist's clock port as plain `ref`, a keyword
  of SystemVerilog, so the activity bench and the netlist are compiled as
  Verilog-2005. The platform's cell models are written for RVT and are renamed
  to the SLVT suffix in the run's folder.

The run stays well over its aim of 8 minutes and 10 core-minutes. Detailed
routing of about 10,000 cells takes most of it, and each of global and
detailed routing spends about a minute on pin access.

## Threads

In the sign-off the flow starts after the long benches (about 33 minutes
into the check run of d168b26) and its fault runs beside few others, so the
cores are mostly free. We raised the flow's threads from 2 to 6: the same
bench at 729e60a took 10.2 minutes and 31.5 core-minutes with the machine
at a load of 4 to 8, detailed routing 3.8 minutes of it (10.0 at two
threads), and gave every figure to the digit. At 4 threads it took 14.4
minutes at a load of 7 to 8 with the same figures.
