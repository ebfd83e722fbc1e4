# Tuning-path noise of the first build

The noise bench's first run at tt (`python3 benches/noise.py --corner tt` on
the first build's blocks, band 5 at vctrl = 0.35 V, 8.10 GHz) gives a tuning
path of 4360 Hz/rtHz at 1 MHz against the budget of 50, and 76.8 ps of
random jitter against the limit of 5 ps.

| group | Hz/rtHz at 1 MHz | rj (ps) |
|---|---|---|
| bias | 4305 | 76.0 |
| vtoi | 684 | 10.6 |
| headers | 53 | 0.9 |
| R1 (K_vco 6.48 GHz/V) | 47 | 0.8 (filter) |
| ring devices, L(1 MHz) = -89.2 dBc/Hz | | 0.9 |
| DTC, 17.4 ps an edge | | 3.1 |
| pump, 17.5 uA | | 0.1 |

The loop in this run is the first build's filter with the pump code that puts
the bandwidth nearest 4 MHz (code 1, 3.4 MHz, 68 deg).

Cause: the ring's current is a 1700 x copy of the bias core's 1 uA with no
filter anywhere on the way, and the 34 x header mirror adds its own diode's
noise (the vtoi group). These agree with the `.noise` check of the design
review: 664 nV/rtHz referred to vctrl here against 656 there. The DTC's bias
is unfiltered too.

Fix: the tuning path is being redesigned (bias outputs through a low-pass of
1 kHz or less, a fixed header with its own RC-filtered gate, a small tuning
header, 5 to 8 mA of header current). The bench reruns on those blocks at
every corner.
