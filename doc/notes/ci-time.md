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

## The cuts of 21 December and the run of a44209f

Four benches were cut without dropping a row or weakening a measure:
- the vco deck runs one operating point and one transient a setting, with
  vctrl stepped through the four window points and `clk` into obuf's input
  stage: 5.2 to 9.3 core-minutes a corner and temperature against 21 to 24
  (`doc/notes/vco-deck-staircase.md`);
- the duty bench starts every seed from the nominal ring's saved state and
  runs one worker: 14.7 to 24.0 core-minutes a corner against about 22
  (`doc/notes/duty-bench-warm-start.md`);
- the wl2 bench's oscillator decks use the same staircase: 7 to 9
  core-minutes a corner;
- the loop bench's settling decks run at a charge tolerance of 1e-17 C, so
  they run through at every corner, at about 17 % more CPU time.

`.ci/run` on a clean clone of a44209f with an empty HOME took 87.3 minutes
and 641 core-minutes, and ended `SIGNOFF FAIL` on the four loop rows at ff
(`doc/notes/loop-charge-tolerance.md`). pytest passed (613, 6 listed
misses) in 55 s. CI's load stood at 13 to 14 for the first 40 minutes and
about 10 after.

| bench | wall (min) by corner | core-minutes |
|---|---|---|
| loop | 57.6 tt, 55.4 ss, 63.6 ff | 69.7, 68.6, 101.2 |
| duty | 29.8 tt, 26.0 ss, 41.2 ff | 17.4, 15.2, 28.4 |
| model | 19.9 tt, 17.6 ss, 21.1 ff | 22.8, 19.8, 23.9 |
| vco (nine runs) | 5.6 to 16.6 each | at most the wall time |
| dtc (six runs) | 11.5 to 16.6 each | at most the wall time |
| div, cp, cp_pulse, sampler | 4.3 to 11.1 each | at most the wall time |
| wl2 | 6.7 tt, 7.0 ss, 5.8 ff | at most the wall time |
| logic | 7.5 | 10.9 |

The loop bench is the longest path and 240 of the 641 core-minutes. The vco
deck ran three more times at the corners' own temperatures for the one
stretch row read there (`kvco_lock`); that row is now read at the
temperature ends as the others, which removes those runs. Each bench's
`minutes` is at least twice its wall time in this run. The next levers are
the loop bench's two ten-cycle paired runs and its settling run, and then
the model and duty benches.

## The cuts of the second round and the run of 13ec6b4

Each bench was cut on its own branch and measured with `signoff sim` at one
corner, with no row dropped and no measure weakened:
- the loop bench's settling run ends with the 80-cycle model window and
  judges lock on cycles 65 to 80, its divider fit starts as soon as the band
  is known, and its ff all-transistor decks run at 1e-15 C with a PWL corner
  every picosecond over the sampler's window after each reference rise
  (`doc/notes/loop-settling-window.md`, `loop-ff-sampler-clock.md`);
- the model bench runs its oscillator points slowest first and stops each at
  its twelfth rise, reads DTC codes one by one only up to four past what LMS
  and one period need, and searches the sampler's offset over a narrower
  span first (`doc/notes/model-bench-cut.md`);
- the duty bench walks bands and searches vctrl once for the nominal and
  every seed, with warm runs at ss and a 1.5 ps step at ff
  (`doc/notes/duty-bench-cost.md`);
- the dtc, div, cp and sampler decks stop each run soon after its last
  edge, the div deck's chirp drives two copies of the first stage, and the
  cp deck drops its plots before the seeds (`doc/notes/block-decks-cost.md`);
- the wl2 bench runs in the loop's state at 1 ps and reads the ring at wl=2
  only (`doc/notes/wl2-loop-state.md`), which costs about 7 core-minutes
  more over its three corners than its landed decks did.

`.ci/run` on a clean clone of 13ec6b4 with an empty HOME took 39.1 minutes
and 296 core-minutes and ended `SIGNOFF OPEN`. pytest passed (669, 6 listed
misses) in 34 s. CI's load stood at 12 to 14 for its first 35 minutes.

| bench | wall (min) by corner | core-minutes |
|---|---|---|
| loop | 24.9 tt, 23.1 ss, 35.3 ff | 33.9, 32.5, 53.5 |
| duty | 17.1 tt, 14.6 ss, 16.8 ff | 9.7, 8.4, 11.0 |
| model | 10.7 tt, 10.0 ss, 10.5 ff | 11.4, 10.6, 11.2 |
| vco (six runs) | 4.5 to 7.8 each | at most the wall time |
| dtc (six runs) | 4.3 to 7.4 each | at most the wall time |
| wl2 | 4.9 tt, 6.1 ss, 3.9 ff | 6.3, 8.3, 5.2 |
| div, cp, cp_pulse, sampler | 2.1 to 4.6 each | at most the wall time |
| logic | 3.7 | 4.7 |

Every bench ended within half its `minutes`; the nearest is the loop at ff,
35.3 of 100. The loop bench's ff corner is the longest path and the loop
bench 120 of the 296 core-minutes. The aim of 240 core-minutes is missed by
56. The next levers are the loop's paired runs at ff (98 s a cycle at CI's
load against 59 alone) and its settling runs (13 to 15 s a cycle at CI's load
against 9 alone), then the vco and dtc decks, whose every operating point
runs through gmin stepping.

## The flow, the faults and the run of d168b26

This run added the flow bench and the four faults, and took in the cuts of
`ci-cut-plan.md` (the loop's ff decks and the duty decks at the default
charge tolerance, the oscillator decks at 1.5 ps, the loop fits stopped past
their last rise). `.ci/run` on a clean clone of d168b26 with an empty HOME
took 69.2 minutes and 338 core-minutes and ended `SIGNOFF OPEN`, with only
`pfd_reset_pulse` and `band_span` open at ss. pytest passed (741, 6 listed
misses). Two runs of ours shared the machine with it: a flow bench at six
threads from its 39th to its 49th minute, and the release run from its 56th.

| bench | wall (min) by corner | core-minutes |
|---|---|---|
| loop | 31.1 tt, 29.8 ss, 32.0 ff | 33.0, 32.4, 39.7 |
| duty | 18.1 tt, 19.5 ss, 13.3 ff | 6.5, 7.4, 8.1 |
| model | 16.6 tt, 16.0 ss, 16.8 ff | 11.3, 10.5, 11.1 |
| vco (six runs) | 3.6 to 6.6 each | at most the wall time |
| dtc (six runs) | 4.1 to 7.3 each | at most the wall time |
| wl2 | 3.6 tt, 4.5 ss, 3.0 ff | 5.1, 6.2, 4.3 |
| div, cp, cp_pulse, sampler | 1.8 to 4.5 each | at most the wall time |
| logic | 4.2 | 6.2 |
| flow (two threads) | 19.1, from minute 32.6 | 28.0 |

The spec check took 51.7 minutes and the faults check 16.5. The loop's ff
corner is no longer the longest path: the three loop corners end within
2.2 minutes of each other, at about 32 minutes, and every other bench but
the flow has ended by minute 42. The flow is the last row of the locked
order that the sign-off starts, so it starts at minute 33 and sets the end
of the spec check, and its fault, the longest of the four, sets the faults
check. With six threads (38b19fb) the flow takes about 10 minutes, which
puts an unshared run at about 43 minutes for the spec check and 11 for the
faults, about 55 in all: 10 over the 45-minute budget and 25 over the aim
of 30. The core-minutes stand at about 340 against the aim of 240, of which
the flow and its fault take about 60 and the other three faults about 18.
Without the flow the benches hold about 290 core-minutes, at least 36
minutes on eight cores, and the faults check adds about 10 whatever the
order, so the budget of 45 needs about 60 core-minutes out of the benches
beyond the cuts already made.

The release run of 38b19fb, with the flow at six threads and the check run's
faults check sharing its first 20 minutes, took 55 minutes: the spec check
43.3 (the loop's corners 25.8 to 28.5, the flow 14.3 from minute 29) and the
faults check 10.9 (`release-run.md`).

The `.ci/run` on a clean clone of dc43f50 with an empty HOME and
nothing else on the machine, took 57.3 minutes and 398 core-minutes and
ended `SIGNOFF OPEN`: the spec check 44.7 minutes (loop 29.3, 27.8 and 30.4
minutes and 39.2, 38.6 and 46.8 core-minutes at tt, ss and ff; the flow 14.3
minutes and 37.2 core-minutes from minute 30.4) and the faults check 11.5.
CI's load stood at 10 to 14, which raises every bench's CPU time over its
time alone.

The run of b85eee8, on a clean clone with an empty HOME, added the
`bias_seeds` bench (six runs of 1.7 to 2.2 minutes, 8.7 core-minutes in all)
and took 66.1 minutes and 457 core-minutes: the spec check 52.3 minutes (loop
35.8, 34.3 and 36.8 minutes and 46.9, 46.1 and 56.6 core-minutes at tt, ss and
ff; the flow 15.5 minutes and 37.8 core-minutes from minute 36.8) and the
faults check 12.4. The loop's decks did not change, yet its corners took 7 to 10
core-minutes more each than in the run of dc43f50, at a load of 10 to 14.
Most of the rise is outside the new bench, and its cause was not traced.

The run of 41396ef, on a clean clone with an empty HOME, carried the bias
block of unit devices and `noopiter` in the vco, dtc, wl2 and `bias_seeds`
DTC decks (`bias-line-mismatch.md`). It took 52.8 minutes and 378
core-minutes: the spec check 42.8 minutes (loop 26.9, 25.9 and 27.8 minutes
and 36.1, 35.5 and 44.3 core-minutes at tt, ss and ff; the flow 14.1 minutes
and 32.0 core-minutes from minute 28.7) and the faults check 9.2. The vco
runs took 4.7 to 7.9 minutes each, the dtc runs 4.2 to 6.6, the duty bench
8.0 to 9.5 core-minutes a corner and `bias_seeds` 8.4 in all. It is under
the last run's 457 core-minutes but over 333, and still over the 45-minute
budget and the aims of 30 minutes and 240 core-minutes. Which part of the
fall from 457 the decks' options made, and which the machine's load, was
not traced.

The run of 2db47e2, on a clean clone with an empty HOME, carried the DTC's
start DAC of unit cells (192 transistors where there were 53,
`dtc-dac-mismatch.md`) and the model bench's 8 DTC mismatch seeds. It took
71.2 minutes and 526 core-minutes: the spec check 58.6 minutes (loop 40.0,
38.6 and 40.4 minutes and 51.3, 49.2 and 59.3 core-minutes at tt, ss and ff;
the model bench about 26 core-minutes a corner where it took about 12; the
dtc deck's runs 8.2 to 12.5 minutes where they took 4.2 to 6.6; the flow
14.7 minutes and 34.3 core-minutes from minute 44.0) and the faults check
11.5. Every run that holds the DTC on transistors grew with its devices. A
DAC of fewer units with more source resistance would cost fewer devices; it
was not priced here.
