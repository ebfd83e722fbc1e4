# Model cross-check against fracpll

The model bench checks its own loop at every corner against fracpll (pinned in
`requirements.txt`), an independent charge-pump PLL package. Both sides get
the same numbers: the calibrated loop of the corner (K_vco at the lock point,
I_cp times the PFD's gain near lock, R1, C1 and C2 with the corner's scales,
N = 25.536) and the noise bench's profiles by source.

| figure | what is compared | row |
|---|---|---|
| `xcheck_pm_diff_deg` | our margin without its T_ref/2 delay less `fracpll.sampled_margins` | `xcheck_margin`, -0.5 to 0.5 deg |
| `xcheck_crossover_diff_pct` | our crossover without the delay against fracpll's | `xcheck_crossover`, -1 to 1 % |
| `xcheck_rj_diff_pct` | our `rj_ps` against fracpll's from the same profiles | `xcheck_jitter`, -5 to 5 % |

For the jitter, the VCO-side and input-side profiles are summed, shaped by
`fracpll.synthesizer_psd` with fracpll's exact per-cycle loop gain
(`sampled_open_loop`) and integrated by `fracpll.rms_jitter` on log-log axes.
None of our transfer or integration code is used on that side.

## The sampling delay

fracpll's per-cycle loop samples the pump's charge at each REF edge. Its
margin matches our loop with the delay taken out, to within 0.1 deg, while our
loop with the delay reads 1.6 deg lower at a 3 MHz crossover (the delay's
phase at the crossover, 2 pi f_c T_ref/2, less a little). We keep the delay in
`pm_deg`, so the signed-off margin is the more cautious of the two, and
compare like with like in the check. With the delay our loop also peaks a
little more, so our `rj_ps` reads 1.3 to 1.5 % above fracpll's.

The bounds are tight enough to catch a real disagreement. Two planted slips
in tests/test_model_crosscheck.py are caught: K_vco taken as rad/s/V moves the
crossover by 366 %, and the filter's pole placed with C2 alone moves the margin
by 5.4 deg. Swapping the kinds of the profiles, or doubling them, moves the
jitter far outside 5 %.

## Cases

The bench writes the loop, both sets of profiles (the kit's and the excess
channel noise's) and its figures to `model_xcheck_CORNER.json` in its run
folder. Those of the runs named in the note on the model bench's run time
are kept in `tests/cases/` (each file's `generated` field names the bench,
corner and commit). pytest recomputes every figure from them.

## Runs

| corner | xcheck_pm_diff_deg | xcheck_crossover_diff_pct | xcheck_rj_diff_pct | run |
|---|---|---|---|---|
| tt | 0.082 | -0.050 | 1.48 | a74957c |
| ss | 0.048 | -0.029 | 1.26 | c152d47 |
| ff | 0.128 | -0.084 | 1.53 | c152d47 |
