# Review of the plan

The plan was reviewed before any circuit existed, by reviewers who had only the
requirements and the plan. The table keeps each finding (R1 to R15) with the
test or run that shows it closed, or the reason it is still open and the work
it belongs to. Figures name the bench and the figure that `signoff` reads; the
values are in `build/signoff/dtcpll/spec/values.csv` after a run. A second
round of cases is kept in `doc/design_review.rst`.

| R | Finding | Closed by | Status |
|---|---|---|---|
| R1 | REF-clocked logic cannot count `div` | a Gray-coded counter on `div`, read into REF | pending: belongs to the logic and model work (sequencer, lock detector); listed as `review-r1-div-counter` |
| R2 | the sign sample could be taken at the wrong REF edge, polarity undefined | `sampler` latches its decision until the next one, `sign` = 1 means divd late; `sampler.sign_early` = 0 and `sampler.sign_late` = 1 (rows `sampler_early`, `sampler_late`), `sampler.resolve_ns` | sampler part closed; the LMS pipeline cases in cocotb and the ten-cycle run with g 20 % high are pending with the LMS (`review-r2-lms-pipeline`) |
| R3 | SSC tracking error and offsets pin the sign | sampler REF trim, now 6 bits of 1 ps (+-32 ps), `sampler.trim_range_ps`; lock by count | trim built; servo, lock by count and the three-SSC-period model run pending (`review-r3-trim-servo`) |
| R4 | cold start searches bands with vctrl far from vmid | `lf` hold buffer on vctrl and C1's top; `hold.settle_us`, `hold.hold_err_mv` from 0 V and from VDD at every corner (rows `hold_settle`, `hold_error`) | circuit closed; the model cold start is pending (`review-r4-cold-start`) |
| R5 | the ring's reduced swing into full-swing logic skews duty and clocks the TSPC wrongly | `restore`, AC-coupled and self-biased; `div.count_errors` from the ring through `restore` in its fastest band; `duty` bench | closed by `divider_count` where met; duty rows as in `signoff/pending` |
| R6 | the range flag can never rise | flag on g near full scale for 256 cycles | pending with the LMS logic (`review-r6-range-flag`) |
| R7 | a DTC span set by a bias current is too short at ff | ratiometric ramp (one resistor sets the start-voltage step and the ramp current); `dtc.range_ps` and `dtc.lsb_ps` at every corner and both temperature ends (row `dtc_range`) | closed |
| R8 | a header-gate-tuned ring has a 10:1 K_vco | `vtoi`; `vco.kvco_min_ghzv`, `vco.kvco_max_ghzv`, `vco.kvco_var_pct` for every band (row `kvco_flatness`) | closed within each band; the spread between bands and corners is handled by the I_cp calibration (pending with the sequencer) |
| R9 | R and C move together, margin falls below 55 deg | C1/C2 = 30 and calibrated loop gain; `model.loop` sizes the filter, `python3 -m model.size` prints margin and bandwidth at gain 0.9 to 1.3 with R1 C1 at x0.64 to x1.44 | pending: the model bench at every corner (`dtcpll:spec:phase_margin`, `dtcpll:spec:loop_bandwidth`) |
| R10 | the spur budget does not close | gain error, INL bow, dither | pending with the model (`dtcpll:spec:fractional_spur`); INL bow measured now (row `dtc_inl_bow`) |
| R11 | the chosen band may not reach the SSC range | count over 512 cycles, target 7.98 GHz, each band >= 0.45 GHz | band span measured now (`vco.span_min_ghz`, row `band_span`); search pending with the sequencer (`review-r11-search`) |
| R12 | the CP and PFD budgets disagree | reset pulse 15 to 20 ps, mismatch <= 3 %; `pfd.reset_ps`, `cp.mismatch_vmid_pct`, `cp.mismatch_window_pct` (rows `pfd_reset_pulse`, `cp_mismatch_vmid`, `cp_mismatch_window`) | benches built; the figures not yet met are in `signoff/pending` |
| R13 | random jitter was not budgeted | ring noise budget, bandwidth floor | pending with the model (`dtcpll:spec:random_jitter`) |
| R14 | a whole-LSB SSC step misses the end points | 8 fraction bits | pending with the SSC logic (`review-r14-ssc-step`) |
| R15 | the code settles with less margin than planned | DAC settles within 0.8 ns; `dtc.settle_ns` (row `dtc_settle`) | bench built; the figure against its row is in `signoff/pending` where missed |
