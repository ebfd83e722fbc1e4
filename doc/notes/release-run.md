# The release run of 38b19fb

We ran `signoff run signoff/dtcpll.toml --release` once, on a clean clone of
38b19fb with an empty HOME, after `make setup test` (pytest passed 741, with
6 listed misses), on 22 December 2026. It took 55 minutes in all; for its
first 20 minutes the faults check of the check run of d168b26 shared the
machine. The spec check took 43.3 minutes, with the flow bench started at
minute 29 and done in 14.3 (37.8 core-minutes at six threads), and the
faults check 10.9. Every figure equals the check run of d168b26.

At a release an unmet row may stand only if its `out_of_reach` names three
recorded attempts. Two rows do, and nothing else failed, so the run ended
`SIGNOFF OPEN` with exit 0:
- `pfd_reset_pulse` at ss, 25.3 ps against 15 to 20
  (`pfd-reset-out-of-reach.md` and its three attempts);
- `band_span` at ss, 0.310 GHz at 125 C and 0.341 GHz at -40 C against 0.45
  (`band-span-transconductance.md`, `band-span-tuning-share.md`,
  `band-span-base-header.md`).

The second band-span attempt meets the row by raising K_vco 40 %, which
spends the margins of the tt bandwidth and the ss lock time and the pump's
step budget. We judged that out of reach for this design. Both rows are the
project's own block budgets, not rows of the locked specification, and both
stand in `signoff/pending`.

The run's check lines, its failed items (each with the pending line that
covers it, shortened here) and its last line follow. The clone had no
`../shared` beside it, so its lock check had nothing to compare; `signoff
lock` in the working tree passes.

```
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: a PLL's analog blocks have no timing library: the [[spec]] rows judge the blocks, the loop and its model
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: a PLL's analog blocks have no timing library: the [[spec]] rows judge the blocks, the loop and its model
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: a PLL's analog blocks have no timing library: the [[spec]] rows judge the blocks, the loop and its model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: a PLL's analog blocks have no timing library: the [[spec]] rows judge the blocks, the loop and its model
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  spec         54 of 56 items passed, 2597 s
        fail pfd_reset_pulse: 25.314 ps (at least 15, at most 20) at ss; 3 values from 15.272 to 25.314, 1 outside [open: the pending line]
        fail band_span: 0.309778 GHz (at least 0.45) at ss temp=125; 6 values from 0.30978 to 0.83439, 2 outside [open: the pending line]
        note: pfd_reset_pulse is unmet and recorded as out of reach: doc/notes/pfd-reset-bias-ratio.md, doc/notes/pfd-reset-copied-current.md, doc/notes/pfd-reset-output-delay.md
        note: band_span is unmet and recorded as out of reach: doc/notes/band-span-transconductance.md, doc/notes/band-span-tuning-share.md, doc/notes/band-span-base-header.md
PASS  goals        1 of 1 items passed, 0 s
PASS  faults       4 of 4 items passed, 656 s
figures: total_power_mw=4.4392
SIGNOFF OPEN dtcpll (not signed off): 2 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt
```
