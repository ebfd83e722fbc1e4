# CI time after the fixed header line's change

## Check runs

Three clean-clone runs of `.ci/run` with an empty HOME were started on
21 December 2026. None ran to its end:
- 9b46b97 (integration of the logic, model, loop and first tuning commits),
  at `nice 10` beside the helpers' runs, stopped by hand after about 40
  minutes once it had shown the ff divider deck's failed operating point.
- 2d75c16 (every branch merged), stopped at 37 minutes. The duty bench had
  run out of its 30 minutes at tt and ss, and the vco runs had not finished
  after 13 minutes.
- 3c50931 (obuf's input stage as the oscillator decks' load, larger
  `minutes`), stopped at 57 minutes when the shell that had started it was
  restarted. Its figures are below.

## The run of 3c50931

pytest passed (556, with 6 listed misses) in 52 s. The sign-off started the
loop, model and duty benches at once, as the locked file now orders them,
and CI's load stood at 15 to 20 on eight cores: eight bench-corner jobs,
each with two or three ngspice runs of its own.

| bench and corner | wall (min) | core-minutes | state at 57 minutes |
|---|---|---|---|
| loop tt | 49.4 | 61.0 | ended; settling run stopped at 221 ns |
| loop ss | more than 57 | | settling run at 281 ns of about 320 |
| loop ff | 52.2 | 39.5 | ended; settling pre-run stopped at 3.687 ns |
| model tt, ss, ff | 29.2, 24.3, 30.9 | 27.1, 22.6, 28.4 | ended, every row met |
| duty tt, ss | 28.7, 23.2 | | ended, met |
| vco, six corner-temperature runs | more than 26 to 34 | | running |

The wall times and core-minutes come from `benches/run_times.py` on the run
folders.

## Where the minutes go

- The loop bench: at CI's load the settling run and the paired runs take
  twice their idle time, 115 s a cycle for a paired run at tt. Its fits
  fell from 13 minutes to 10 to 13 at this load.
- The vco deck, with `fast` low, the whole obuf on `clk` and a 1 ps step
  limit: 21 to 24 core-minutes a corner and temperature, where the landed
  deck took about 16 at 2 ps with capacitors on `clk` (see the note on the
  vco deck with fast low and real loads). Six or seven such runs a CI run.
- Every run of the vco deck solves its operating point with gmin stepping,
  since the bias block's line and charger are in the deck.

A whole run on these blocks is estimated at 90 to 100 minutes and 550 to 650
core-minutes, against 45 minutes and the aim of 240 core-minutes: the vco
deck's operating points and step limit, the wl2 bench's fast-low decks and
the settling run's step limit are the places to cut next.
