# Model bench decks held fast high

The model bench's oscillator, pump and DTC decks held the bias block's `fast`
input high, which shorts the filter resistors on the bias outputs. The loop
runs with `fast` low, where the fixed header's gate line carries its gate
leakage through the filter resistor and settles high (N14). The tuning curves,
and with them the searched band, the lock voltage, K_vco and the calibrated
code, were therefore those of a state the loop never runs in.

It showed when the noise bench, which always runs `fast` low, was run alone
at the lock point that the model bench had found at tt (range 2, band 7,
0.301 V): the ring ran at 7.46 GHz there, not at 7.98 GHz.

Fix: every model-bench deck with the bias in it ties `fast` low
(`LOOP_STATE`), and the operating point starts the filtered lines at their
leaked DC value. Only the bias settling decks still drive `fast`, since they
measure its release. A test checks that the oscillator, pump and DTC decks
hold `fast` low.

| tt | fast high (222b76a) | fast low (40bad7b) |
|---|---|---|
| range, band, lock vctrl | 2, 7, 0.301 V | 2, 6, 0.378 V |
| K_vco (GHz/V), I_cp code | 3.02, 29 | 3.34, 27 |
| loop gain over design | 1.241 | 1.298 |
| bandwidth (MHz), margin (deg) | 4.086, 67.62 | 4.285, 67.84 |
| rj, rj with NTNOI = 2 (ps) | 1.029, 1.391 | 1.033, 1.394 |
| spur, worst of 8 seeds (dBc) | -50.92 | -50.24 |

With `fast` low the calibrated loop gain sits 30 % above the design value at
tt, outside the 0.91 to 1.25 that the plan holds calibration to, and the
bandwidth is 4.29 MHz against the 3.6 to 4.4 MHz row. The calibration table
and the count come from the logic's side and are not changed here.
