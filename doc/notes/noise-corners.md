# Noise at the corners

Figures from the model bench's noise part at commit c152d47 (tt at a74957c,
whose bench is the same), one corner after the other on a shared machine
(`signoff sim signoff/dtcpll.toml model --corner CORNER`). The lock point is
the model's: the range and band that the search picks at the corner's
temperature, the vctrl of 7.98 GHz in that band and the calibrated pump code,
with every deck run `fast` low as the loop runs. rj is shaped by the model's
calibrated loop at the corner. Flicker figures rest on BSIM-CMG's default
parameters and the channel noise on NTNOI = 1, since the model cards carry no
noise parameters; the last rows repeat the device noise with NTNOI = 2.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| range, band, vctrl (V) | 2, 6 | 3, 0 | 0, 9 |  |
| lock vctrl (V) | 0.378 | 0.453 | 0.363 |  |
| K_vco at lock (GHz/V) | 3.34 | 2.40 | 3.17 |  |
| ring power on VDD (mW) | 3.85 | 2.97 | 3.80 |  |
| tuning path at 1 MHz (Hz/rtHz) | 39.9 | 34.7 | 41.3 | <= 50 |
| ring L(1 MHz) at 8 GHz (dBc/Hz) | -95.7 | -92.8 | -95.6 | <= -90 |
| ring figure of merit (dB) | 168.0 | 166.2 | 167.8 | about 165 at most |
| all VCO-side sources, L(1 MHz) at 8 GHz (dBc/Hz) | -89.8 | -89.5 | -89.5 |  |
| DTC jitter an edge (ps) | 3.94 | 3.52 | 3.69 | <= 0.3 |
| sampler jitter (ps) | 0.50 | 0.98 | 0.27 | reported |
| loop bandwidth (MHz), margin (deg) | 4.29, 67.91 | 3.51, 67.84 | 4.51, 66.90 |  |
| rj total (ps) | 1.033 | 1.038 | 0.995 | <= 5 |
| rj ring, bias, vtoi, headers, filter | 0.38, 0.12, 0.23, 0.43, 0.30 | 0.59, 0.10, 0.25, 0.45, 0.26 | 0.36, 0.15, 0.17, 0.43, 0.23 |  |
| rj pump, DTC | 0.10, 0.76 | 0.12, 0.60 | 0.08, 0.75 |  |
| with NTNOI = 2: ring figure of merit (dB) | 165.0 | 163.2 | 164.9 |  |
| with NTNOI = 2: rj total (ps) | 1.394 | 1.408 | 1.353 | <= 5 |
| with NTNOI = 2: rj ring, headers, DTC | 0.53, 0.57, 1.06 | 0.83, 0.61, 0.85 | 0.51, 0.57, 1.05 |  |

The worst corner for rj is ss with the kit's cards (1.038 ps against 1.033 at
tt) and also with NTNOI = 2 (1.408 ps). Every figure holds the 5 ps limit with
a wide margin. The ring's figure of merit on the kit's cards, 166 to 168 dB,
is more than an inverter ring can reach; with NTNOI = 2 it falls to 163 to 165
dB (see the note on excess channel noise).

Misses: the DTC's jitter an edge, 12 to 13 times its budget at every corner
(see the note on the DTC's jitter). Its share of rj is 0.60 to 0.76 ps with
the kit's cards and 0.85 to 1.06 ps with NTNOI = 2.

Not in rj: the PFD and its reference buffer, the divider, restore and the
output buffer, and the headers' noise around the carrier's harmonics (see the
noise method). The reference is ideal by definition.
