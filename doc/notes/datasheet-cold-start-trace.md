# Datasheet: the cold start redrawn from a run's plant

The model bench's cold start (`tb/test_cold_start.py`) prints only `lock_us`
and keeps no trace, so a check run's folder holds nothing to draw. The
bench does write the plant that it ran into its corner folder
(`spec/model/CORNER/plant.json`). `benches/plot_cold_start.py` runs the same
cold start on that plant, the same harness with its noise off and the same
seed, and records the VCO frequency, vctrl and the status once a REF cycle.
It draws the corner with the longest `lock_us` of the run.

We checked it against the check run of 13ec6b4 at commit 8c5bf76, whose RTL,
`tb/` and `model/` are those of 13ec6b4:

| corner | lock in the check run (us) | lock in the redrawn run (us) |
|---|---|---|
| tt | 34.803 | 34.800 |
| ss | 36.441 | 36.438 |

The two readings differ by about one REF cycle (3.2 ns), the step at which
each reads the `lock` output. Each run took about 13 s and 9 CPU seconds.

The plots that the datasheet used before came from older runs (phase noise at
tt and ss from 3c50931 and earlier, tuning curves at tt from 75a8904, the
settling run at tt from 1284ec8). `make sheet RUN=FOLDER` now draws every
plot from one run, and the phase noise at tt is no longer kept because tt is
not the worst corner for jitter.
