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
side by side on a machine shared with other work (load 8 to 11 on 8 cores).
Rows `dtc_range` >= 160 ps, `dtc_settle` <= 0.8 ns and `dtc_inl_bow`
<= 0.7 ps.

| point | commit | ib (uA) | span (ps) | t0 (ps) | bow (ps) | settle (ns) | t0 for ib (ps/%) | t0 for VDD (ps/mV) |
|---|---|---|---|---|---|---|---|---|
| ss 125 C, PTAT | f901cc7 | 11.9 | 441.9 | 137.4 | 2.03 | over 1.0 | 5.51 | 0.61 |
| ss 125 C | f80efb1 | 8.28 | 443.5 | 398.6 | 0.40 | 0.7 | 8.46 | 0.97 |
| ss -40 C | f80efb1 | 7.58 | 440.2 | 545.4 | 0.43 | 0.6 | 10.08 | 0.88 |
| tt -40 C | 426feaf | 9.96 | 308.5 | 362.2 | 0.23 | 0.4 | 6.83 | 0.60 |
| tt 125 C | 426feaf | 10.77 | 310.3 | 275.9 | 0.08 | 0.5 | 5.83 | 0.64 |

The PTAT run's current is from that note, as its deck did not yet
print `ib_ua`. Commit 426feaf loads `divd` with the whole PFD and f80efb1 with
a copy of its divd inverters. At ss 125 C the two gave a bow of 0.42 and
0.40 ps and the same settle (the first of these on f901cc7's deck with
426feaf's bias block).

## Effects elsewhere

- t0 is longer where the PTAT copy ran high: 398.6 ps against 137.4 ps at ss
  125 C. It is back near the resistor deck's figures (382.2 ps at ss 125 C and
  551.7 ps at ss -40 C in "DTC t0 not ratiometric: a threshold-replica top
tried three times"), and so are t0's
  sensitivities to ib and VDD (stretch rows, still missed).
- The DTC's jitter grows with t0 (finding N23), so the noise bench's DTC
  share at ss is expected to rise. It was not rerun on this change.
- The loop and model benches run the DTC on `ib_dtc` and measure its delays
  at each corner, so their t0 moves with it. The span is set by Rstart and
  Cramp alone and does not move.
- The dtc deck itself runs longer, because each code's run stops just after
  its edge: 14.2 core-minutes at ss 125 C against 10.7 on the PTAT copy.
