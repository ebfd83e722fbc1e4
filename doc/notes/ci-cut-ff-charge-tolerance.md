# The loop's ff all-transistor decks at the default charge tolerance

At ff the all-transistor decks (start point, pre-runs, paired runs) ran at
`chgtol=1e-15` and with the sampler breakpoints, a PWL corner every
picosecond from 60 to 200 ps after each reference rise. The breakpoints
were added because 1e-15 C alone still let a 2 ps step straddle the sense
amplifier's clock edge (see the note on the +20 ps run's stop at ff). With
the breakpoints in place the tolerance is no longer what keeps the run
going, but it still held the step under its 2 ps limit over the whole
cycle. The ff decks now keep the breakpoints and take the default charge
tolerance, as tt and ss do.

## Time points

From the `vctrl.txt` that each loop deck writes at every time point:

| run | time points a reference cycle | time spent at the 2 ps limit |
|---|---|---|
| tt late run, check run of 13ec6b4 | 1617 | 99 % |
| ff late run, check run of 13ec6b4 (1e-15 C, breakpoints) | 3086 | 25 % |
| ff late run, the same deck at the default tolerance | 2272 | 68 % |

The breakpoint window takes about 600 of the 2272 points, since ngspice
cuts the step to a tenth of the gap after every breakpoint.

## The check run's decks by hand

The ff late and early decks and the transistor pre-run of the check run of
13ec6b4 (blocks unchanged since) were copied, `chgtol=1e-15` removed, and run
with `/usr/bin/time` at a machine load of 9 to 12, one thread each. The
paired runs' figures were computed with the bench's own `report_transistor`.

| figure | check run (1e-15 C) | default tolerance |
|---|---|---|
| late run | ran through | ran through, 517 s of CPU |
| early run | ran through | ran through, 518 s of CPU |
| pre-run at 0.34816 V | 8.00005 GHz, +0.0007 % | 7.99961 GHz, -0.0049 %, 149 s of CPU |
| `count_ok`, `sign_ok` | 1, 1 | 1, 1 |
| pair's difference | 40.01 to 22.10 ps | 40.01 to 21.84 ps |
| pair's vctrl apart | 1637 uV | 1612 uV |
| paired runs' own period before their steps | -0.0006 %, -0.0012 % | +0.0036 %, +0.0041 % |
| `power_mw` | 5.136 | 5.137 |

The paired runs of this table start from the check run's pre-run, so their
own period is read against a start found at 1e-15 C. The ring runs about
0.005 % slower at the default tolerance, inside the 0.02 % that a paired
run may start from. The pair's vctrl difference moved by 1.5 %, half as much
as between 1e-16 C and 1e-15 C with breakpoints (1592 and 1637 uV).

The 1e-15 C paired runs took about 59 s of CPU a cycle alone on b77b70a
(about 830 s a run), and 98 s of wall time a cycle in the check run at a
load of 12 to 14. At the default tolerance they took 37 s of CPU a cycle at
a load of about 10.

## The bench at ff

`signoff sim signoff/dtcpll.toml loop --corner ff` on c75e9c4, 21 December
2026, at a machine load that fell from about 24 to 4 during the run:

| figure | check run of 13ec6b4 | c75e9c4 |
|---|---|---|
| `locked`, `step_err_pct` | 1, 7.18 | 1, 7.18 (the settling decks are unchanged) |
| `count_ok`, `sign_ok` | 1, 1 | 1, 1 |
| `start_error_pct` | +0.0007 | -0.0049 (one pre-run) |
| paired runs' own period before their steps | -0.0006 %, -0.0012 % | +0.0036 %, +0.0043 % |
| pair's difference | 40.01 to 22.10 ps | 40.01 to 21.91 ps |
| pair's vctrl apart | 1637 uV | 1622 uV |
| `power_mw` | 5.136 | 5.137 |
| paired runs, a cycle | 98.3 and 97.7 s | 45.5 and 44.3 s |
| bench | 35.3 min, 53.5 core-minutes (load 12 to 14) | 17.6 min, 37.3 core-minutes |

Every loop row is met at ff. The fit chose the same lock point (range 0,
band 10, I_cp code 33, DTC LSB 0.789 ps). The bench saves about 16
core-minutes against the check run and 12 against the 49.5 that the 1e-15 C
decks took on a quiet machine (b77b70a with the breakpoints), and its
transistor path now ends before its settling run, so ff's wall time is the
fits and the settling run, as at tt and ss.
