# Where CI's core-minutes go, and the levers

The check run of 13ec6b4 took 296 core-minutes in its sign-off. The loop
bench took 120 of them (33.9, 32.5 and 53.5 at tt, ss and ff), the model
bench 33, the duty bench 29, wl2 20, and the deck benches (vco, dtc, div,
cp, cp_pulse, sampler, pfd, bias, hold) about 89 between them. We read
each run folder of that check run (decks, logs and the `vctrl.txt` that
the loop decks write at every time point) and ran some of its decks by
hand on the same blocks, one thread each, at a machine load of 9 to 12.

## The loop bench

| run | time points a reference cycle | at the step limit | CPU a cycle |
|---|---|---|---|
| tt paired and pre-runs, 2 ps | 1617 | 99 % of the time | about 31 s at CI's load |
| ff paired runs, 1e-15 C and sampler breakpoints | 3086 | 25 % | about 59 s alone |
| ff paired runs, default chgtol and sampler breakpoints | 2272 | 68 % | 37 s at a load of 10 |
| settling run, 3 ps, 1e-17 C (tt and ff) | 1185 to 1224 | 91 % | 9 s alone |

At ff the 1e-15 C tolerance holds the step well under its 2 ps limit
over the whole cycle, not only where the sampler switches. The sampler
breakpoints (a PWL corner every picosecond from 60 to 200 ps after each
reference rise) add about 600 points a cycle, because ngspice cuts the step
to a tenth of the gap after every breakpoint.

## Levers, by expected saving

1. ff all-transistor decks at the default charge tolerance, keeping the
   breakpoints. The paired runs of the check run's ff decks ran through at
   the default and took 517 s of CPU each, against about 830 s at 1e-15 C.
   Expected saving: about 11 core-minutes (two paired runs, the pre-run and
   the start point), and about 8 minutes off CI's longest path.
2. KLU in the decks that still use Sparse 1.3. Only the loop bench names
   `klu`. On cut-down copies of the check run's decks at tt -40 C, KLU took
   8 % less CPU on the vco deck (64.1 s against 69.5 s) and 5 % less on the
   dtc deck (92.0 s against 96.8 s), with frequencies within 1e-4 and
   delays unchanged in their printed digits. Expected saving: 8 to 12 of
   about 170 core-minutes that run on Sparse, but each deck must be
   measured at each of its corners. `.noise` runs stay on Sparse.
3. The duty deck's `chgtol=1e-17`. The default took 14 % less CPU on one
   warm run at tt and moved its duty by 0.008 point (duty bench cost note).
   Expected saving: about 4 core-minutes, if no run stops.
4. The settling run at 4 ps after a 3 ps pre-run. The 80-cycle run at ff
   went through at 4 ps with every phase error within 0.14 ps, and 4 ps
   saved about 10 %. Expected saving: about 4 core-minutes, but a stop at
   any corner voids every loop figure there, and only ff has been tried.

The loop's own measures leave little else: the paired runs and pre-runs at
tt and ss sit on their 2 ps limit, and 3 ps was no faster on the first
build. The oscillator fits run 8 ns a point where 3 to 4 ns would do near
8 GHz, worth about 3 core-minutes over the three corners.

## What was done

The first lever and two that the profile turned up were taken, each
measured through `signoff sim` at every corner its bench runs:
- the loop's ff all-transistor decks at the default charge tolerance
  (`ci-cut-ff-charge-tolerance.md`): 37.3 core-minutes at ff against 53.5;
- the duty decks at the default charge tolerance
  (`ci-cut-duty-charge-tolerance.md`): 21.3 core-minutes over three corners
  against 29.1;
- the vco and wl2 oscillator decks at a 1.5 ps step limit
  (`ci-cut-vco-step.md`): 19 to 26 % of those decks at one load;
- the loop fits' oscillator decks, each point stopped a tenth and 0.1 ns
  past the last rise read at the slower point before it: 60 s of CPU against
  107 s at ff, with every frequency the same.

KLU was not taken: 5 to 8 % on a deck is less than a corner's scatter in
CPU time with the machine's load, and every deck would have to be measured
again. The settling run's 4 ps was not tried, since a stop at any corner
voids that corner's loop figures.
