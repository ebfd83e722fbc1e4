# Spur and gain error over eight seeds

The sampled model's own noise used to be the first build's stand-ins (0.3 ps
an edge at the DTC, 0.3 ps at the sampler, -90 dBc/Hz for the VCO). It now
takes the noise bench's figures at the same corner, in the same run, once the
kit's noise decks are in:

| plant parameter | from the noise bench | tt |
|---|---|---|
| DTC jitter an edge | `dtc_jitter_ps` | 3.94 ps |
| sampler noise | `sampler_jitter_ps`: input noise to 10 GHz over divd's slope | 0.50 ps |
| VCO white FM, L(1 MHz) at 8 GHz | `vco_l1mhz_8ghz_dbc`: ring, tuning path and filter summed | -89.2 dBc/Hz |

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

| seed | spur (dBc) | gain error after LMS (%) |
|---|---|---|
| 1 | -51.68 | 0.098 |
| 2 | -52.20 | 0.329 |
| 3 | -56.99 | 0.131 |
| 4 | -50.92 | 0.151 |
| 5 | -57.18 | 0.165 |
| 6 | -62.83 | 0.185 |
| 7 | -57.88 | 0.203 |
| 8 | -56.81 | 0.177 |

These are from the tt run of 222b76a. The seeds spread the spur over 12 dB,
so one seed can read the spur 11 dB better than the worst; the worst of the
eight, -50.9 dBc, still meets -35 dBc with 16 dB to spare.
