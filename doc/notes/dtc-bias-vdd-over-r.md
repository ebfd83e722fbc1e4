# DTC current on the VDD/R law

The DTC's start window is its unit current times Rstart summed over 255
units, and its ramp is 32 of the same units into Cramp. The DAC's steering
switches and cascodes were sized with `ib` from a 41 kOhm resistor from VDD,
which gives 10 uA at tt and about 7.6 uA at ss 125 C. In the loop `ib` is the
bias block's `ib_dtc`, which copied the core's PTAT current. At ss 125 C that
copy gave 11.9 uA, so the window grew from 0.18 V to about 0.25 V and the
code-0 start level fell to about 0.41 V on the 0.665 V supply. The steering
switches, whose gates sit at 0 V, then had too little drive, and the cascodes
below them left saturation near code 0.

## Cause

With the deck in the loop's state (bias block with `fast` low, `divd` into
the sampler and the PFD's divd inverters, commit f901cc7), `signoff sim` at ss
125 C gave:
- `dtc_inl_bow` 2.03 ps against 0.7, `dtc_settle` past the scan's 1.0 ns
  (printed as 1.1) against 0.8;
- span 441.9 ps, t0 137.4 ps, pulse error 4.81 ps.

The split run in "DTC deck on the bias block and its real loads" had shown
that the current, not the loads, moves these rows.

## Fix

`Ndtc_sink` in the bias block's DTC low-pass now mirrors `vtoi_n`, the NMOS
diode that carries 10 uA of the VDD/R reference, in place of the PTAT core's
`nbias`. It is sized as `Nvtoi_n` (4 fins, 84 nm), so the branch still draws
10 uA at tt and the bias block's power does not change. Its gate adds 4 fins
to the roughly 290 fins that `vtoi_n` already drives, and it draws no DC from
the node, so the fixed header line does not move. The filter, the `fast`
switch and the 1 to 1 output device are unchanged.

On this law the window is a fixed fraction of VDD, because the unit current
and Rstart follow the same resistor spread. This is what the resistor deck
gave the DAC, and the sensed current is close to it at every point we ran.

## Runs

`signoff sim signoff/dtcpll.toml dtc --corner C`, one thread a run, two runs
side by side on a machine shared with other work (load 7 to 11 on 8 cores).
Rows `dtc_range` >= 160 ps, `dtc_settle` <= 0.8 ns and `dtc_inl_bow`
<= 0.7 ps.

| point | commit | ib (uA) | span (ps) | t0 (ps) | bow (ps) | settle (ns) | t0 for ib (ps/%) | t0 for VDD (ps/mV) | wall (min) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss 125 C, PTAT | f901cc7 | 12.6 | 441.9 | 137.4 | 2.03 | over 1.0 | 5.51 | 0.61 | 10.8 | 10.7 |
| ss 125 C | f80efb1 | 8.28 | 443.5 | 398.6 | 0.40 | 0.7 | 8.46 | 0.97 | 13.8 | 23.5 for both |
| ss -40 C | f80efb1 | 7.58 | 440.2 | 545.4 | 0.43 | 0.6 | 10.08 | 0.88 | 13.8 | (with ss 125 C) |
| tt -40 C | f80efb1 | 9.96 | 308.5 | 362.2 | 0.23 | 0.4 | 6.83 | 0.60 | 10.7 | 19.4 for both |
| tt 125 C | f80efb1 | 10.78 | 310.3 | 275.9 | 0.07 | 0.5 | 5.83 | 0.63 | 10.7 | (with tt -40 C) |
| ff -40 C | f80efb1 | 13.54 | 201.1 | 232.9 | 0.003 | 0.4 | 4.36 | 0.38 | 9.3 | 9.3 |
| ff 125 C | f80efb1 | 14.49 | 202.2 | 185.9 | 0.08 | 0.6 | 3.80 | 0.41 | 6.2 | 6.2 |

Runs of one corner's two ends went side by side in one `signoff sim`, and
their wall time is shared. The ss runs were made on 07e0d24 and the ff runs
on 1de02c7, whose deck and blocks are those of f80efb1. The PTAT run's deck did not yet print `ib_ua`: its
current is from the short runs below. Commit f80efb1 loads `divd` with a copy
of the PFD's divd inverters, and 426feaf with the whole PFD. At ss 125 C the
whole PFD gave a bow of 0.42 ps and the same settle, and at tt the same
figures to within 0.02 ps at 28.7 CPU-minutes against 19.4 (at loads of
about 11 and 8).

We also ran codes 0 and 255 alone on f80efb1's netlist, once as it stands and
once with the old `Ndtc_sink` line, by hand at each point. They give exactly
the signoff runs' t0 where both exist (the PTAT run at ss 125 C and the six
points above), so the old law's figures below can stand beside the new.

| point | old ib (uA) | new ib (uA) | old t0 (ps) | new t0 (ps) | old span (ps) | new span (ps) |
|---|---|---|---|---|---|---|
| tt 25 C | 10.96 | 10.03 | 291.7 | 342.0 | 309.8 | 309.4 |
| ss 125 C | 12.60 | 8.28 | 137.4 | 398.6 | 441.8 | 443.5 |
| ff -40 C | 11.02 | 13.54 | 322.5 | 232.9 | 200.4 | 201.1 |
| tt -40 C | 8.35 | 9.96 | 481.2 | 362.2 | 307.5 | 308.5 |
| tt 125 C | 15.93 | 10.78 | 105.7 | 275.9 | 309.1 | 310.3 |
| ss -40 C | 6.61 | 7.58 | 678.6 | 545.4 | 439.0 | 440.2 |
| ff 125 C | 20.86 | 14.49 | 81.4 | 185.9 | 201.2 | 202.2 |

On the old law the current spread 3.2 to 1 over the six ends, and 1.9 to 1
on the new one.

## Bias deck

The bias deck meets its rows at every corner on dd2175a (`signoff sim`,
about a minute each). Against f901cc7 at tt the other outputs, `vmid` and the
line's shift are unchanged to the last digit printed.

| corner | commit | ib_dtc (uA) | settle with fast (us) | release step (%) | line shift (mV) | start (us) | power (uW) |
|---|---|---|---|---|---|---|---|
| tt | f901cc7 (PTAT) | 10.63 | 0.77 | 0.027 | 1.33 | 0.43 | 90.1 |
| tt | dd2175a | 9.74 | 0.85 | 0.027 | 1.33 | 0.52 | 88.8 |
| ss | dd2175a | 7.98 | 1.30 | 0.016 | 2.95 | 0.67 | 71.2 |
| ff | dd2175a | 13.14 | 0.51 | 0.046 | 0.56 | 0.35 | 122.4 |

The DTC's line now waits for the VDD/R reference, which starts after the
core, so it settles 0.08 us later at tt. That is well inside the sequencer's
3.3 us wait.

## Effects elsewhere

- t0 is longer where the PTAT copy ran high (ss, tt and ff at 125 C) and
  shorter where it ran low (the cold ends). At the loop's three points it
  moves from 291.7 to 342.0 ps at tt, 137.4 to 398.6 ps at ss and 322.5 to
  232.9 ps at ff. It is back near the resistor deck's figures (382.2 ps at ss 125 C and
  551.7 ps at ss -40 C in "DTC t0 not ratiometric: a threshold-replica top
tried three times"), and so are t0's
  sensitivities to ib and VDD (stretch rows, still missed).
- The DTC's jitter grows with t0 (finding N23), so the noise bench's DTC
  share at ss is expected to rise. It was not rerun on this change.
- The loop and model benches run the DTC on `ib_dtc` and measure its delays
  at each corner, so their t0 moves with it. The span is set by Rstart and
  Cramp alone and does not move.
- The dtc deck itself runs longer where t0 grew, because each code's run
  stops just after its edge: 14.2 CPU-minutes at ss 125 C against 10.7 on the
  PTAT copy, both with the whole PFD.
