# Review R2: ten transistor cycles with g 20 % high

R2 asks for the ten-cycle all-transistor run with the DTC gain 20 % high and
a negative summed LMS update. `make lms-transistor` runs it at one corner
(`CORNER`, default tt), outside CI. It is `benches/lms_transistor.py`, which
`signoff sim` starts through `benches/lms_transistor.toml`. That
configuration includes `signoff/dtcpll.toml` and adds only this bench, which
no row reads.

## Run

The script imports the loop bench (`benches/loop.py`) and calls its functions
unchanged: the fit of the lock point, the operating point, the pre-runs that
start the loop in lock, and `closed_loop` for ten reference cycles with every
analog block on transistors and the RTL core in d_cosim. Two things are
changed from outside that module:

- `loop_deck` is wrapped so that each run also saves the sampler's output
  `sign` and writes it beside `ref` (`sign.txt`). The loop bench does not
  record it.
- ngspice runs are held to two at a time, where the loop bench allows three.

The core is compiled twice, with GAIN at 1.2 and at 0.8 times the fitted
gain, and the two runs go side by side from one pre-run. The core in
`top_transistor` has no LMS, so the update is not applied. It is summed
offline, as the logic would make it, with mu = 1/16 code. Each cycle takes
the sampler's output at REF's falling edge, where the logic captures it, and
the half of the residue from the code that delayed that divd edge (code above
g/2 is r >= 1/2). A code within 2 of g/2 stops the run.

A gain error of (ratio - 1) delays divd by (ratio - 1) r T_vco, which has a
mean of 15 ps over the run's residues at a = 0.6. In the logic the trim servo
takes such a mean off the sampler. Here the trim is fixed at 32, so REF is
placed for a divider edge that mean early (g high) or late (g low) at the
first step. Without that the sign stays pinned on one side, and the sum
follows the residue pattern, not the gain error.

As a second figure the script fits divd - REF against the residue, beside an
offset and a drift a cycle. The slope is the gain error seen on transistors,
and (ratio - 1) T_vco = +-25 ps is expected.

## Results at tt

From `make lms-transistor` at f45e7e7 (the same waveforms as a first run at
b2edc38, which printed no slope). The fit matches the loop bench's in the
check run of 13ec6b4: range 0, band 0, K_vco 3.010 GHz/V, pump code 37, DTC
LSB 1.215 ps and g 102.84 codes. The pre-run started at -0.0112 %.

| figure | g 20 % high | g 20 % low |
|---|---|---|
| g preset (codes) | 123.41 | 82.28 |
| REF placed for a divider edge (ps late) | -15.00 | +15.00 |
| late signs in ten cycles | 2 | 3 |
| summed LMS update (codes) | -0.250 | +0.375 |
| slope of divd - REF against r (ps) | +24.88 | -25.58 |
| expected slope (ps) | +24.99 | -24.99 |
| sampler's sign equal to the edge times' sign | 10 of 10 | 10 of 10 |

With g high the summed update is negative, and with g low it is positive, so
LMS would pull g back from either side. The centring is not exact. The
first cycle sits about 12 ps below the placed step in both runs, and both
drift by about +1.8 ps a cycle, so most signs are early in the high run and
only the edges on the largest residues (r near 1 and 0.8) come out late. Each
of them moves g down, and the early signs on the upper and lower halves
cancel in pairs. In the low run the late edges all fall on residues below
one half. The slope against the residue, with the drift fitted apart, is
within 0.6 ps of the 25 ps that a 20 % gain error gives. The bench fails
unless the high run sums below zero and the low run above.

## Cost

The second run took 11.9 wall minutes and 20.6 core-minutes at a load of 7
to 10 on 8 cores, and the first 10.7 and 18.5 at a load of about 5. The fit
took 2.8 minutes, and each closed-loop run took about 31 s a reference cycle
over its 14 simulated cycles. In the check run of 13ec6b4 the loop bench's
transistor runs took 51, 49 and 98 s a cycle at tt, ss and ff under CI's
load, so a run at ff costs about twice as much as one at tt.
