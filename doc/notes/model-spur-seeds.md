# Spur and gain error over eight seeds

The sampled model's own noise used to be the first build's stand-ins (0.3 ps
an edge at the DTC, 0.3 ps at the sampler, -90 dBc/Hz for the VCO). It now
takes the noise bench's figures at the same corner, in the same run, once the
kit's noise decks are in:

| plant parameter | from the noise bench | tt |
|---|---|---|
| DTC jitter an edge | `dtc_jitter_ps` | 3.94 ps |
| sampler noise | `sampler_jitter_ps`: input noise to 10 GHz over divd's slope | 0.50 ps |
| VCO white FM, L(1 MHz) at 8 GHz | `vco_l1mhz_8ghz_dbc`: ring, tuning path and filter summed | -89.8 dBc/Hz |

The plant's `source` names each of them, and the plant is written to
`plant_noisy.json` in the run folder. The VCO noise is summed over every VCO-side
source, not the ring's alone, because the plant has one VCO noise term. The
cold start runs on the same plant.

The spur run (SSC off, a = 1/64, LMS from its start value) is repeated with
seeds 1 to 8, two processes at a time, beside the runs with excess channel
noise. `spur_dbc` is the highest spur of the eight and
`dtc_gain_err_post_pct` the largest gain error after LMS; each seed's figures
are printed as comment lines. tests/test_model_spur.py checks that the worst
is picked in both orders and that a missing or garbled seed fails.

| seed | tt spur (dBc), gain error (%) | ss | ff |
|---|---|---|---|
| 1 | -52.62, 0.040 | -47.92, 0.355 | -53.03, 0.048 |
| 2 | -53.04, 0.342 | -43.73, 0.552 | -54.39, 0.397 |
| 3 | -59.00, 0.110 | -44.98, 0.419 | -60.99, 0.190 |
| 4 | -50.24, 0.208 | -43.47, 0.377 | -51.50, 0.325 |
| 5 | -57.05, 0.204 | -45.44, 0.478 | -59.95, 0.089 |
| 6 | -63.45, 0.004 | -46.93, 0.356 | -61.39, 0.102 |
| 7 | -58.37, 0.121 | -45.94, 0.550 | -52.90, 0.026 |
| 8 | -57.60, 0.092 | -45.35, 0.481 | -57.24, 0.246 |

These are from the runs named in the note on the model bench's run time (tt
at a74957c, ss and ff at c152d47). At each corner the seeds spread the spur
over 10 to 13 dB. The worst of the eight is -50.24 dBc at tt, -43.47 at ss and
-51.50 at ff (seed 4 each time), against -35 dBc. The worst gain error after
LMS is 0.34, 0.55 and 0.40 % (seed 2 each time), against the 2 % that the spur
budget asks for.
