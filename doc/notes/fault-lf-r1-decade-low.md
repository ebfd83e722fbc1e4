# Fault: R1 of the loop filter a decade low

The planted slip (`tests/faults/lf_r1_decade_low.patch`) writes R1 in
`blocks/lf.sp` as 229.2 Ohm instead of 2.292 kOhm. The model bench reads R1, C1
and C2 from the netlist text, and the logic's calibration sets I_cp from the
measured K_vco alone, so the loop keeps its I_cp (codes 29, 38 and 28 at tt, ss
and ff, as without the slip) and loses a decade of proportional gain. Its zero
moves from 0.50 to 5 MHz, above the crossover, and the margin collapses. Row
`phase_margin` (at least 55 deg) fails at every corner, and row
`loop_bandwidth` (3.6 to 4.4 MHz, judged at tt) fails with 1.88 MHz. The
fault entry names `loop_bandwidth`, so the faults check reruns the model
bench at tt alone, about 11 core-minutes where three corners take 33.

| figure | tt clean | tt slip | ss clean | ss slip | ff clean | ff slip |
|---|---|---|---|---|---|---|
| phase_margin (deg) | 67.61 | 10.52 | 66.30 | 15.36 | 64.62 | 8.56 |
| bandwidth, bw_mhz (MHz) | 4.18 | 1.88 | 4.45 | 1.61 | 4.43 | 2.41 |
| random_jitter (ps rms) | 1.08 | 2.21 | 1.33 | 2.37 | 0.86 | 2.06 |
| lock_time (us) | 34.80 | 33.16 | 36.44 | 33.16 | 36.44 | 33.16 |

Every other row of the model bench stays met, and the cold start through the logic still locks.
The bench ran to its end and printed every figure at each corner.
Note that the cold start locks in 33.16 us at every corner under the slip,
sooner than without it, so row lock_time does not see the lost margin.

The clean figures are the check run of 13ec6b4. The slip's are
`signoff sim signoff/dtcpll.toml model --corner C` on clones of 84d84e0 with
the patch applied (the model bench and the blocks it reads are the same in
both commits), the three corners side by side at a load of 7 to 13 on 8 cores:

| corner | wall (min) | core-minutes |
|---|---|---|
| tt | 9.7 | 11.2 |
| ss | 9.3 | 10.5 |
| ff | 9.5 | 10.9 |

The fault reruns the model bench at tt after every other check, so it adds
about 10 minutes to CI's wall time and about 11 core-minutes.
