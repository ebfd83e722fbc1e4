# Loop fits: oscillator points stopped past their last rise

Each point of the loop bench's oscillator fits (range ends, band probes and
the table at the chosen band) ran 8 ns, long enough for the 24th rise of a
3.5 GHz ring, and read the frequency on rises 8 to 24. Near 8 GHz the 24th
rise comes after about 3 ns. The points of a deck now run slowest first (a
higher band, a lower range and a lower vctrl run slower, and at the range
ends the band counts for more), and each run stops a tenth and 0.1 ns past
the 24th rise of the point before it. The first point of a deck, and any
point whose rises do not all come in that time, runs the whole 8 ns. The
time points up to the stop are the same, so every frequency and supply
average is too.

## By hand at ff

The oscillator decks of `signoff sim ... loop --corner ff` on c75e9c4 were
run one after another beside the decks that the new code writes for the
same points, at a load of about 5, CPU time from the children's usage:

| deck | points | CPU, 8 ns a point (s) | CPU, new (s) | largest frequency difference |
|---|---|---|---|---|
| range0 | 3 | 17.6 | 9.9 | 0 |
| range1 | 3 | 16.8 | 10.5 | 0 |
| range2 | 2 | 11.9 | 8.1 | 0 |
| table0 | 6 | 33.8 | 17.2 | 0 |
| table1 | 5 | 26.5 | 14.5 | 0 |

The band probes run one point a deck and are unchanged. The fits lose
about 46 s of CPU a corner at this load, and the table decks, which run
beside the divider run, end sooner.

## The bench at tt

`signoff sim signoff/dtcpll.toml loop --corner tt` on 934d719 printed every
figure of the check run of 13ec6b4 to the digit: the fit (range 0, band 0,
vctrl 0.2826 V, K_vco 3.010 GHz/V, I_cp code 37, DTC LSB 1.2154 ps), the
settling run (`locked` 1, `step_err_pct` 7.18) and the paired runs
(`count_ok` 1, `sign_ok` 1, 40.00 to 23.75 ps, 1696 uV, `start_error_pct`
-0.0112, 3.300 mW). The fits took 2.4 minutes against 4.0, and the bench
16.0 minutes and 34.1 core-minutes against 24.9 and 33.9, at a load that
rose from 5 to 18 during its settling and paired runs. The fits' saving of
under a core-minute is smaller than the scatter that the load puts on the
bench's total.
