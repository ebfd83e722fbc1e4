# Noise at the corners

Figures from `python3 benches/noise.py --corner CORNER --plot build/noise/CORNER.png`
at commit eb62518 (the tuning blocks as merged at 8fb546f), run one corner
after the other on a shared machine. The lock point is the bench's own: the
range and band nearest 7.98 GHz at VDD/2, the vctrl of 7.98 GHz in that band,
and the pump code whose current puts the netlist filter's bandwidth nearest
4 MHz at the measured K_vco. Flicker figures rest on BSIM-CMG's default
parameters, since the model cards carry none.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| range, band, vctrl (V) | 2, 6, 0.361 | 3, 0, 0.422 | 0, 9, 0.352 | |
| f (GHz) | 7.983 | 7.990 | 7.977 | |
| K_vco (GHz/V) | 3.40 | 2.50 | 3.23 | |
| df/dI (GHz/mA), header current (mA) | 0.928, 5.44 | 0.928, 4.40 | 1.070, 5.14 | |
| tuning path at 1 MHz (Hz/rtHz) | 39.9 | 36.6 | 41.2 | <= 50 |
| bias, vtoi, headers, R1 (Hz/rtHz) | 10.2, 14.9, 29.3, 20.2 | 5.6, 15.7, 26.7, 18.8 | 16.2, 11.3, 32.8, 15.2 | |
| ring L(1 MHz) (dBc/Hz) | -94.6 | -92.8 | -95.6 | <= -90 |
| ring flicker corner (kHz) | 31 | 36 | 17 | <= 2000 |
| supply sensitivity over 2 pi df/dI | 0.991 | 0.992 | 0.980 | 1 |
| I_cp code, current (uA), UP/DN mismatch | 28, 58.8, -0.2 % | 49, 71.6, -16.1 % | 26, 75.9, +0.1 % | |
| pump output noise, UP and DN on, 1 MHz (pA/rtHz) | 9.6 | 17.7 | 11.7 | |
| R1 noise (nV/rtHz) | 5.93 | 7.49 | 4.70 | |
| DTC jitter an edge (ps) | 4.04 | 3.57 | 3.83 | <= 0.3 |
| sampler input noise (nV/rtHz), flicker corner (MHz) | 168, 0.63 | 210, 0.63 | 137, 0.79 | reported |
| loop bandwidth (MHz), margin (deg) | 4.00, 68.0 | 4.43, 66.4 | 3.97, 66.3 | |
| rj total (ps) | 1.064 | 1.040 | 1.017 | <= 5 |
| rj ring, bias, vtoi, headers, filter | 0.44, 0.13, 0.24, 0.44, 0.31 | 0.54, 0.08, 0.25, 0.41, 0.28 | 0.38, 0.17, 0.18, 0.46, 0.24 | |
| rj pump, DTC | 0.10, 0.75 | 0.13, 0.67 | 0.09, 0.74 | |
| run time (s) | 275 | 218 | 278 | <= 480 |

The worst corner for rj is tt; its phase noise by source is
`doc/plots/phase_noise_tt.png`, from the tt run above. The loop in these
figures is the bench's own calibration, not the model's, so the model bench's
`rj_ps` can differ by its calibrated code and filter.

Each run includes the band search and the lock voltage (80 s at tt), which
the model bench skips when it gives the lock point: tt with its lock point
given (`--band 6 --range 2 --vctrl 0.361382 --icp-code 28`) took 189 s and
gave the same figures within 0.05 %. The ring's transients are
the longest part: five runs of about 190 cycles at a 0.5 ps step, 90 s each at
tt, three at once.

Misses: the DTC's jitter an edge, 12 to 13 times its budget at every corner
(see the note on the DTC's jitter), and at ss the pump's mismatch of -16 % at
0.42 V, outside the window's 5 %.
