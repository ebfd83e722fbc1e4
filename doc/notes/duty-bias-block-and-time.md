# Duty bench on the bias block, and its time

The duty bench held the fixed header's line with an ideal source at the unit
diode's voltage. It now runs the bias block with `fast` low, as the loop does:
- each netlist (the nominal and every seed) gets one operating point of bias,
  vtoi and the ring with `fast` low, the ring held off its balanced point;
- every tuning and duty run then starts with `uic` from the bias block's own
  node voltages of that point, so the line's 290 pF holds its leaked DC level
  through the run;
- the bias block is mismatched with the other blocks, so each seed's line
  carries its own offset, and the line's level is printed for every seed
  (`seedNN_line_v`).

With `uic`, a capacitor to vdd starts as if vdd were 0 V unless vdd is named in
the initial conditions. The first runs lifted the line by the supply (1.037 V
against 0.337 V) and the ring barely ran. vdd is now named.

## Time

Profile of a run at tt with two workers on the shared machine (load about 6 on
8 cores): a tuning run cost 1.9 s on average, a 4.4 ns duty run 11 to 17 s.
The landed bench tuned each seed's two window ends apart and ran every tuning
run for 1.6 ns. The changes:
- one job a seed, so both window ends share its netlist, its operating point
  and its tuning runs;
- tuning runs of 1.1 ns read from 0.35 ns, with the landed 1.6 ns run only
  for a band too slow to give four edges (about 1.7 s against 2.3 to 4.0 s a
  run). On the nominal ring at tt the short run read 1.1 to 1.7 MHz below the
  long one at three settings, against the 10 MHz tuning tolerance;
- a band too slow to count even in the long run is taken as below 7.96 GHz
  at the most it could run. Before, such a band made the search drop the
  whole range, and seed 11 at tt stopped the bench with no range reaching
  7.96 GHz;
- every seed's figures are printed as soon as they are measured.

We tried a 3.0 ns duty run read from 1.8 ns, kept when it agreed with its own
reading from 1.2 ns within 0.1 point. At tt it failed that check in every seed
and sat 0.05 to 0.07 points from the 4.4 ns reading, so it only added a run.
The duty run stays at 4.4 ns read from 3.2 ns, and the reading from 2.4 ns is
compared with it and printed as `duty_drift_max_pct`.

## Runs

The bench run by hand with each corner's header (the same text that `signoff
sim` writes), two workers, on the shared machine at a load of about 6 on 8
cores, at commit 74b0021:

| corner | duty (%) | frequency (GHz) | skew (ps) | drift (points) | wall (min) | core-minutes |
|---|---|---|---|---|---|---|
| ss | 48.40 to 51.31 | 7.961 to 7.976 | 1.97 | 0.101 | 10.0 | 18.7 |

At ss the nominal ring reaches 7.96 GHz in range 3 only in band 1 (vctrl
0.339 V), so both window ends start there, and the seeds land in bands 0 to 2
with vctrl from 0.292 to 0.321 V at the ends. The run at tt with the bias
block mismatched too stopped at seed 11 (above); its first twelve seeds read
49.87 to 51.56 %. tt and ff were not run on the final bench.
