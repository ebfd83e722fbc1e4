# Obuf deck retired

The obuf deck drove the output buffer from the ring through restore over four
mismatch seeds, with the fixed header's line held by a unit diode through an
ideal buffer. With the bias block in its place the operating point of the
fourth mismatch draw failed (see the note on the obuf deck's bias operating
point), so the deck never ran the tuning path as the loop does. No locked row
read its figures, and the sign-off did not run it.

The duty bench has since taken over its measures in the loop's own state: the
bias block with `fast` low, one operating point solved for the nominal ring,
every seed started from it, 32 seeds on every device but the bias's, and it
prints the duty of both outputs, their worst skew and the drift of each
reading (`duty_min_pct`, `duty_max_pct`, `skew_max_ps`). We removed the obuf
deck and its bench entry rather than keep a second, weaker reading of the same
figures. obuf's own input stage stays in the vco deck as the load on `clk`,
held to the block by `tests/test_wl2.py`.

The crossings run (`benches/crossings.py`) ran the obuf deck as obuf's
shortest bench. It now leaves obuf out, since the duty bench is a command
bench that the run's passive crossings cannot rewrite; obuf has no figure at
the crossings until it gets one.
