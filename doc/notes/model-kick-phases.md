# Ring kicks placed on the ring's own period

The noise part reads the ring's impulse sensitivity from 24 charge kicks a
node, spaced a whole number of cycles and the golden ratio's fraction apart so
that their phases fill the cycle. The kicks were placed on a period guessed
from 7.98 GHz, while the ring at the lock point runs a little faster. In the
check run of a44209f the ring's period was 124.36 ps at tt against the guessed
125.31 ps, so 6.618 guessed cycles were 6.669 of the ring's own, close to
two thirds. The 24 kick phases then fell in three bands of about 4 % of the
cycle each (0.11 to 0.15, 0.44 to 0.48 and 0.77 to 0.81), and the sensitivity
between them was a straight line over 0.3 of a cycle. At ss and ff the same
spacing happened to spread the phases (largest gap 0.057 and 0.059 of a
cycle), so only tt was affected.

## Fix

The unkicked reference run now goes first, 3 % longer than the kicked runs
(`REFERENCE_REACH`), and the four kicked runs are placed on the period that it
measures. The kicks are 4.618 cycles apart instead of 6.618, with the same
fractional part. After each kick three cycles are still left out, and one or
two clean edges remain on each side, where there were three or four. In the
check run's tt waveforms an edge's scatter inside a clean window is about
0.05 fs against a shift of about 200 fs, and the second and third edges after
a kick sit 0.16 and 0.09 fs from the settled level, so one edge a side is
enough. The five ring transients are about a quarter shorter.

`tests/test_noise.py` holds the case: kicks on the true period leave no phase
gap over 0.1 of a cycle at either spacing, and the check run's tt placement
leaves one over 0.25.

## Effect at tt

| figure | check run, a44209f | kicks 4.618 apart on the guess, f86019f | kicks on the measured period, 9575c1f |
|---|---|---|---|
| largest gap between kick phases (cycle) | 0.297 | 0.068 | 0.056 |
| ring L(1 MHz) (dBc/Hz) | -95.53 | -94.78 | -94.77 |
| ring figure of merit (dB) | 167.51 | 166.77 | 166.76 |
| ring flicker corner (MHz) | 0.022 | 0.035 | 0.035 |
| rj_ring_ps | 0.388 | 0.421 | 0.422 |
| rj_ps | 1.068 | 1.080 | 1.080 |
| rj_excess_ps | 1.456 | 1.474 | 1.474 |

The ring's noise at tt was 0.75 dB optimistic in the check run, because the
sensitivity's peaks fell between the three sampled bands. `random_jitter`
and `random_jitter_excess` stay met by a wide margin.
