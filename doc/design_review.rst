Design review
=============

This is the project's one review table. The plan was reviewed four times:
before any circuit existed (R1 to R15), by reading the plan and the
specification again during the first build (S1 to S5), and after the first
build landed, on its netlists, benches and CI run (N1 to N13), on the loop
with its logic, model and corners (N14 to N26), with the lesser findings and
those of the wire-load bench (L1 to L8). Each row gives
the failing case, its severity, the fix, and the test or run that closes it,
or the reason it is still open. Open rows carry a key of ``signoff/pending``.

Figures are named as the bench prints them (``bench.figure``). Where a row
says "logic bench", the case is in ``tb/test_logic.py`` and runs in the
``logic`` bench. Where it says "model bench", the figure comes from
``benches/model_bench.py`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - REF-clocked logic samples ``div`` and counts the beat, so the search
       count is not monotonic and lock is never declared.
     - high
     - A Gray-coded counter clocked by ``div``, read into REF through two
       flops at each window's end (``rtl/div_count.sv``).
     - Logic bench ``band_search`` at 0.97, 0.985 and 1.015 x f_ref: first
       counts 496, 504 and 520 against 496.6, 504.3 and 519.7; locked windows
       count 512. The flow's SDC times ``div`` as its own clock at 1330 ps
       (18.67 GHz over modulus 25), asynchronous to REF, with the Gray
       count's crossing held to one ``div`` period; rows ``flow_setup_*``
       and ``flow_hold_*`` met (``doc/notes/flow-first-run.md``).
   * - R2
     - The sign of edge k may be read at the wrong REF edge, which reverses
       LMS at a = 0.47 to 0.6 while a = 1/64 hides it.
     - high
     - The sampler latches its decision; the sign is captured on REF's
       falling edge; ``SIGN_DEPTH`` and ``LAUNCH_DEPTH`` are stated once in
       ``rtl/dtcpll_pkg.sv`` and read by the model.
     - Logic bench ``lms`` at a = 0.536 and 1/64 with the sign 0.02 and
       0.95 ns after REF: g within 1.2 % of ideal (figures in
       ``doc/logic.md``). The planted slip (``SIGN_DEPTH`` 3) is fault
       ``lms_sign_one_cycle_late``: 14 logic cases fail, g falls to 0.
       ``make lms-transistor`` at tt (f45e7e7): the ten transistor cycles
       sum to an update of -0.250 codes with g 20 % high and +0.375 with g
       20 % low, slopes +24.88 and -25.58 ps against +-24.99
       (``doc/notes/review-r2-transistor-run.md``,
       ``tests/test_lms_transistor.py``).
   * - R3
     - SSC's ramp tracking error and the offsets pin the sign; "64 equal
       signs" trips loss of lock within a microsecond of SSC on.
     - high
     - Lock and loss of lock by count and the trim in range; a 6-bit REF
       trim on the sampler servoed to zero mean sign.
     - Logic bench ``ssc_low_gain``: three SSC periods on a low-gain plant
       with +-15 ps offsets, jitter on and off: ``lol`` low, g within 1.4 %.
       The trim's step follows a starved stage's current, not an inverter's
       delay: ``sampler.trim_range_ps`` 83.8, 75.8 and 82.6 ps at tt, ss and
       ff, mean steps 1.33, 1.20 and 1.31 ps (row ``sampler_trim_range``).
       Logic bench ``ssc_corner`` on the ss plant of the check run of
       13ec6b4, the lowest loop gain after calibration, +-15 ps: ``lol`` low,
       g within 1.96 % and lock within 39.72 us with jitter off; with the
       corner's 5.7 ps DTC jitter an edge g reaches 3.35 %, a listed miss
       (``doc/notes/review-r3-ss-plant.md``, pending
       ``review-r3-trim-servo``).
   * - R4
     - Cold start searches with vctrl far from vmid and never times out.
     - high
     - Hold buffer from reset; every sequencer wait has a timeout and raises
       ``search_err``.
     - ``hold.settle_us`` and ``hold.hold_err_mv`` at every corner; logic
       bench ``bias_dead`` and ``calibration_fails``; ``model.lock_us`` from
       cold start at every corner (row ``lock_time``).
   * - R5
     - The ring's reduced swing into full-swing logic skews the duty and
       clocks the TSPC wrongly.
     - high
     - ``restore``, AC-coupled and self-biased.
     - ``div.count_errors`` from the ring through ``restore`` (row
       ``divider_count``); duty rows met, see N6.
   * - R6
     - The range flag can never rise, because any sign flip restarts its run.
     - medium
     - ``range_err`` from a leaky count of cycles with g near full scale.
     - Logic bench ``dtc_range``: 120 ps raises ``range_err`` 9.98 us after
       LMS starts; 130 and 165 ps raise none in 100 us (row
       ``dtc_range_flag``).
   * - R7
     - A DTC span set by a bias current is too short at ff.
     - high
     - Ratiometric ramp.
     - ``dtc.range_ps`` at every corner and both temperature ends (row
       ``dtc_range``).
   * - R8
     - A header-gate-tuned ring has a 10:1 K_vco inside one band.
     - high
     - ``vtoi``; now a fixed header and a small tuning header.
     - ``vco.kvco_var_pct`` at every corner and both temperature ends (row
       ``kvco_flatness``).
   * - R9
     - R and C move together and the margin falls below 55 deg.
     - high
     - C1/C2 = 30 and calibrated loop gain.
     - ``model.pm_deg`` 67.6, 66.6 and 66.1 deg at tt, ss and ff after
       calibration, ``model.bw_mhz`` 4.17 MHz at tt (rows ``phase_margin``,
       ``loop_bandwidth``; CI run of commit 8e4c0a2).
   * - R10
     - The spur budget does not close at -35 dBc.
     - high
     - Gain error <= 1.2 % after LMS, INL bow <= 0.7 ps, dithered code.
     - ``tests/test_model_spur.py`` plants 1.8 % and a 1 ps bow at ``|H| = 1``
       and finds -33.5 dBc; ``model.spur_dbc`` -51.8, -46.3 and -53.2 dBc at
       tt, ss and ff with the measured INL (row ``fractional_spur``).
       ``dtc.inl_bow_ps`` at most 0.41 ps over tt, ss and ff at both
       temperature ends, after the reset switch went to rvt against its
       leakage at 125 C (row ``dtc_inl_bow``,
       ``doc/notes/dtc-reset-switch-leakage.md``).
   * - R11
     - The chosen band may not reach the SSC range.
     - medium
     - Count over 512 cycles, target 7.98 GHz, bands >= 0.45 GHz wide.
     - ``vco.span_min_ghz`` (row ``band_span``); logic bench
       ``band_search`` checks that the band reaches 7.96 and 8.00 GHz.
   * - R12
     - The pump and PFD budgets disagree on the static offset.
     - medium
     - Reset pulse 15 to 20 ps, mismatch <= 3 %, trim servo.
     - Rows ``cp_mismatch_vmid``, ``cp_mismatch_window`` and
       ``cp_static_offset`` met at every corner with the pump's servo (N4).
       ``pfd_reset_pulse`` is 19.7, 25.3 and 15.3 ps at tt, ss and ff, out
       of reach at ss after three attempts: the window's end ratio of 1.33
       is narrower than the kit's 1.77 between ss and ff
       (``doc/notes/pfd-reset-out-of-reach.md``, pending).
   * - R13
     - Random jitter was not budgeted.
     - high
     - Noise budget by source, bandwidth floor.
     - ``model.rj_ps`` 1.04, 1.07 and 0.99 ps at tt, ss and ff (row
       ``random_jitter``); ``doc/plots/phase_noise_tt.png``.
   * - R14
     - A whole-LSB SSC step misses the end points.
     - medium
     - Step with 8 fraction bits.
     - ``tb/test_unit_ssc.py``: end points within 1 LSB, period exactly
       10 000 cycles.
   * - R15
     - The code settles with less margin than planned.
     - medium
     - DAC settles within 0.8 ns, margin stated as >= 0.3 ns.
     - ``dtc.settle_ns`` (row ``dtc_settle``) 0.4 to 0.7 ns at every corner
       and temperature end, 0.7 ns at ss 125 C, after Rstart and the ramp's
       units were cut by a third (``doc/notes/dtc-start-settling-ss.md``).
   * - S1
     - The jitter estimate left out vtoi, bias and header noise.
     - high
     - The noise bench takes bias, vtoi and headers through the simulated
       frequency sensitivity.
     - ``model.noise_tuning_hz_rthz`` 38.0, 38.9 and 39.8 Hz/rtHz at 1 MHz
       at tt, ss and ff; by device group in ``doc/notes/noise-corners.md``.
   * - S2
     - The pump's mismatch offset and the SSC error can exhaust the trim.
     - high
     - 6-bit trim; the worst seed's offset goes to the model.
     - ``cp.mismatch_seed_max_pct`` (reported, 10.51 % at ff with the
       integrating servo, ``stretch-cp_mismatch_seeds``); the model
       bench runs the plant with the worst seed's offset (``model.cp_seed_mismatch_pct``).
   * - S3
     - Lock stays asserted while the loop slips a cycle every thousand.
     - medium
     - The count difference since lock is accumulated.
     - Logic bench ``slow_slip``: ``lol`` after 2 049 cycles.
   * - S4
     - No port could move the held vctrl for the K_vco count.
     - high
     - ``hold_hi`` and ``hold_lo`` select taps at vmid -+ VDD/14; the
       plant moves the held voltage only through them.
     - ``hold.step_hi_mv``, ``hold.step_lo_mv``; the logic bench drives the
       plant's hold ports only.
   * - S5
     - Model agreement normalised by the step passes a loop gain wrong by 2.
     - medium
     - Over 80 cycles from the step, normalised by the rms of the transistor
       response.
     - ``loop.step_err_pct`` (row ``model_agreement``);
       ``tests/test_loop_measures.py`` holds a gain wrong by 2 to about 46 %.
   * - N1
     - The ring current is a 1 700 x copy of the bias core with nothing
       filtering it: about 73 ps rms.
     - critical
     - Low-pass on the bias outputs that set a frequency or a delay, with the
       ``fast`` switch.
     - ``model.rj_ps`` 0.99 to 1.07 ps at every corner; the same noise bench
       on the first build's blocks gave 4 360 Hz/rtHz and 76.8 ps
       (``doc/notes/noise-tuning-path-first-build.md``). Open beside it: the
       fixed header's gate line leaks at 125 C (``tuning-gate-line-leakage``)
       and the DTC's jitter an edge is 3.6 to 4.0 ps against 0.3
       (``dtc-jitter-edge``).
   * - N2
     - K_vco 6.6 GHz/V and a pump at code 1 whose neighbours are -+50 %.
     - high
     - 6-bit pump DAC, K_vco stated per corner.
     - ``vco.kvco_lock_ghzv`` 2.99, 2.51 and 2.96 GHz/V; ``model.icp_code``
       26, 33 and 25 at tt, ss and ff, none at an end of the DAC.
   * - N3
     - R1's +-20 % stays in the loop gain.
     - high
     - I_cp from a bias that tracks 1/R of the filter's resistor kind.
     - ``model.bw_mhz`` 4.08 MHz at ss and 4.60 MHz at ff after
       calibration; the pump's transfer leaves -7.7 % and +6.5 % beyond the
       VDD/R law (``icp-law-corners``).
   * - N4
     - The pump's servo is proportional; mismatch 4.7 to 29 %.
     - high
     - Integrating servo (a Miller capacitor on the source gate line is its
       dominant pole), replica switches scaled to code 32, cascode gates from
       replica devices, a rail-to-rail servo amplifier
       (``doc/notes/cp-integrating-servo.md``).
     - cp deck at code 32 over 0.20 V to VDD-0.20 V: ``cp.mismatch_window_pct``
       0.20, 0.76 and 0.10 % at tt, ss and ff, at vmid 0.017, 0.056 and
       0.006 %; ``cp.leak_hot_na`` 0.004 nA at tt 125 C (rows
       ``cp_mismatch_vmid``, ``cp_mismatch_window``, ``cp_leak_hot``); the
       servo settles a 10 mV step in 8.6, 12.0 and 5.5 ns with no overshoot.
       The pulsed bench ``benches/cp_pulse.sp`` behind the PFD gives a static
       offset of 0.49, 0.24 and 0.54 ps (row ``cp_static_offset``). Open: the
       seeds' worst (``stretch-cp_mismatch_seeds``) and the leak with the
       pump off while UP or DN is asserted (``cp-leak-driven``).
   * - N5
     - The DTC's t0 follows the unfiltered bias and VDD.
     - medium
     - ib_dtc behind the bias low-pass. The DAC's top from a threshold
       replica was tried three times and not kept: with 45 to 60 mV of
       headroom at ss 125 C it broke the code's settling
       (``doc/notes/dtc-t0-threshold-replica.md``).
     - The dtc deck prints t0's change: ``dtc.t0_ib_ps_pct`` 3.80 to 10.08
       ps/% and ``dtc.t0_vdd_ps_mv`` 0.38 to 0.97 ps/mV over the corners and
       temperature ends (check run of 13ec6b4; stretch rows
       ``dtc_t0_ib``, ``dtc_t0_vdd``); open as ``review-n5-dtc-t0``. DTC
       timing noise in the noise bench (``dtc-jitter-edge``).
   * - N6
     - Duty misses 53 % at tt and ff and stops at ss.
     - high
     - Equal-depth paths of three stages after one fixed input stage,
       four parallel driver units, and an always-on duty corrector (the two
       outputs averaged, their difference fed back to the input stage's
       bias): design, not trim (``doc/notes/obuf-duty-corrector.md``). The
       duty bench tunes on the ring's own node and starts its ff runs from
       fixed values.
     - Duty bench, 32 seeds at both window ends: 48.83 to 52.04 % at tt,
       48.36 to 51.36 % at ss, 48.94 to 52.28 % at ff (rows ``duty_low``,
       ``duty_high``, check run of 13ec6b4; ``tests/test_duty.py``). The
       obuf deck is retired (``doc/notes/obuf-deck-retired.md``).
   * - N7
     - The loop bench's ``sign_ok`` and ``locked`` are not evidence.
     - high
     - Paired +-20 ps transistor runs judged on their difference; start in
       lock within 0.02 %; absolute lock band and drift.
     - ``tests/test_edges.py`` and ``tests/test_loop_measures.py``: a
       wrong-sign loop, a drift with no loop and a right loop, both step
       directions; garbled logs fail; the restored case on a growing error
       passes. In the CI run of commit 0e7a40b the paired runs started within
       0.0024 % (tt) and 0.0036 % (ss), and ``sign_ok`` and ``count_ok`` are 1
       at both; ``locked`` is 1 at both from the absolute band and drift. ff
       has no figure (``loop-ss-ff``).
   * - N8
     - CI took 76 minutes with more runs to come.
     - high
     - The loop bench's runs side by side; faults at short benches.
     - Open. With every bench giving figures (the duty bench at ss and ff,
       the wire-load bench, the pulsed pump bench), CI took 60.6 minutes and
       427 core-minutes on the clean clone of commit 94197ab against 45; the
       loop bench (about 70 core-minutes a corner) and the model bench (about
       45) must cost less (``ci-time``, ``loop-run-time``). The earlier 42.0
       and 46.5 minutes came while the ff loop and the duty bench at ss and
       ff stopped early.
   * - N9
     - A 1 kHz bias low-pass makes the search 24 x too slow.
     - high
     - ``fast`` shorts the low-pass until before the first count.
     - ``bias.settle_fast_us`` (1.30 us worst, ss) and
       ``bias.release_step_pct`` (0.05 % worst, ff), rows
       ``bias_settle_fast`` and ``bias_release_step``; the plant's bias lag is
       in ``model.lock_us``.
   * - N10
     - Even from an ideal bias the 34 x header mirror gives 10 ps.
     - critical
     - Fixed header with an RC-filtered gate, a small tuning header, header
       current sized for its own noise.
     - ``model.noise_tuning_hz_rthz`` 38.0 to 39.8 Hz/rtHz at 1 MHz, headers
       the largest share (``doc/notes/noise-corners.md``).
   * - N11
     - 16 bands at an acceptable K_vco cannot cover the corners.
     - high
     - A 2-bit coarse range on the fixed header beside the 16 bands.
     - Rows ``osc_low_edge``, ``osc_high_edge``, ``band_overlap``,
       ``kvco_flatness`` and ``band_span_lock`` met at every corner and both
       temperature ends; K_vco's spread over corners 1.27 : 1. ``band_span``
       over all 64 settings is missed at ss (0.310 GHz) by settings no search
       chooses. Three attempts: a 1.5 x tuning header meets it but raises
       K_vco 40 % and spends the tt bandwidth's and the ss lock time's
       margins (``doc/notes/band-span-tuning-share.md``); it stands as out
       of reach (pending).
   * - N12
     - A 4-bit pump cannot hold the tt bandwidth inside 3.6 to 4.4 MHz.
     - high
     - 6-bit DAC with <= 4 % steps at the calibrated code; the logic holds
       the typical table.
     - ``model.bw_mhz`` 4.17 MHz at tt; logic bench ``calibration_fails``.
       A calibration error of -+5 % gives 3.79 and 4.21 MHz, just outside
       the aimed 3.8 to 4.2 (listed misses in ``tests/test_model.py``,
       ``model-gain-window``).
   * - N13
     - 80 cycles of the settling run take 31 minutes at tt and ff fails.
     - high
     - Finite-slope edges from real source impedances, breakpoints at them;
       ff's failure mended at its cause.
     - The time-step stops had causes in the decks and the divider: stack
       nodes with no wire load (a near-singular matrix), static levels from
       sources whose gate-current branches could not converge after a PWL
       corner, and dynamic start states (``doc/notes/loop-time-step.md``,
       ``doc/notes/loop-divider-operating-point.md``). The settling run runs
       at 3 ps and the all-transistor runs at 2 ps at tt and ss. Open: at ff,
       on the rebuilt blocks, the all-transistor operating point fails and
       the settling pre-run stops at 3.72 ns (``loop-ss-ff``), and the
       settling run costs 18.5 s a cycle at tt in the CI run of 94197ab
       against 10 (``loop-run-time``).
   * - N14
     - The range rows are measured with ``fast`` high while the loop runs
       with it low; the fixed header's leakage lifts the filtered gate line
       28 mV at ss 125 C and takes the top band's margin over 8.0 GHz from
       9.6 % to 1.6 %.
     - high
     - The line's filter moved a decade down in impedance (1.04 MOhm on
       240 pF) with a ``fast`` charger of ten unit branches, so the leakage
       drops about 3 mV; every deck that runs the tuning path runs it with
       ``fast`` low and the line started at its DC value
       (``doc/notes/bias-line-leakage-path.md``).
     - Row ``bias_line_shift``: 1.33, 2.95 and 0.56 mV at tt, ss and ff
       against 5; ``bias.settle_fast_us`` 1.30 us at ss, unchanged, so the
       sequencer's 3.3 us wait holds (bias deck at d0c037d). The vco deck
       with ``fast`` low reaches 8.659 GHz at ss 125 C, 8.2 % over 8.0 GHz
       (vco deck at ss, signoff sim of 491a0d5), and the range rows are met
       at tt, ss and ff at both temperature ends in that state. The loop,
       model, duty and dtc benches run the line as the loop does. The tuning path's noise was
       not rerun by the noise bench on the new line outside the model bench;
       the model bench prints ``noise_tuning_hz_rthz`` 36.2, 34.0 and 36.7
       Hz/rtHz at tt, ss and ff on it (check run of 3c50931). The wl2 bench
       keeps its landed decks (``wl2-landed-decks``).
   * - N15
     - One 512-cycle count per hold tap leaves the tap difference two counts
       off, so the calibrated gain can give 3.60 or 4.45 MHz at tt; the model
       floored every count.
     - high
     - Each hold-tap count runs 1792 cycles (``KVCO_WINDOW``); the model
       draws each count both ways and the model bench judges the bandwidth
       at the draw furthest from the design gain. Zeroing the counter on a
       divider edge was worked through and not built, since the REF-timed
       window keeps both roundings (``doc/notes/logic-calibration-count-resolution.md``).
     - Logic bench ``calibration_resolution``: worst -3.48, -3.36 and
       +4.30 % against the design product at the tt, ss and ff K_vco, and
       +10.2 to +11.6 % with 512 cycles (scratch copy); ``model.bw_mhz``
       4.18 MHz at tt, draws 4.02 and 4.18 MHz (check run of 3c50931);
       ``tests/test_model_logic.py``. Against the ideal count's code the
       error reaches 5.88 % at 2.52 GHz/V (``logic-calibration-ideal-code``).
   * - N16
     - The loop has no figure at ff: the all-transistor operating point fails
       and the settling pre-run stops.
     - high
     - Operating points from the line's own point and the bias block's nodes
       as ``.nodeset``, a second vntol where a point fails
       (``doc/notes/loop-ff-start.md``). The settling decks run at a charge
       tolerance of 1e-17 C at every corner and the all-transistor decks at
       1e-15 C at ff, since the sampler's sense-amplifier nodes hold well
       under 1 fC against the default 10 fC
       (``doc/notes/sampler-loop-charge-tolerance.md``,
       ``doc/notes/loop-charge-tolerance.md``).
     - Loop bench at ff: every loop row met with the all-transistor decks at
       1e-15 C and a PWL corner every picosecond from 60 to 200 ps after each
       reference rise, so no step straddles the sampler's clock or data edge
       (signoff sim of the bench committed as 729f29c, on 223ce2d: ``locked``
       1, mean -10.62 ps after 87.40 ps, ``step_err_pct`` 7.18,
       ``count_ok`` and ``sign_ok`` 1, pair 40.01 to 22.10 ps, 20.3 minutes
       and 49.5 core-minutes). The stop at 34.3 ns was the sampler's delayed
       reference rising 0.36 V in one 2 ps step, not the pump node KLU named
       (``doc/notes/loop-ff-sampler-clock.md``). The settling run ends with
       the 80-cycle model window and judges lock on cycles 65 to 80
       (``doc/notes/loop-settling-window.md``). ``tests/test_loop_measures.py``
       holds each deck's tolerance, the breakpoints' window and the lock
       window.
   * - N17
     - ``locked`` passes an error held flat at the step or grown past it.
     - high
     - The mean over the last 16 cycles must also lie within 20 % of the
       step.
     - ``tests/test_edges.py``: flat 87.5 ps and grown to 150 ps give 0, the
       landed -6.72 and -3.86 ps runs give 1, both step signs. Loop bench
       ``locked`` 1 at tt (mean -7.06 ps, run of 922f587) and ss (-4.50 ps,
       run of 7cb4685), on the blocks before the fixed header line's change.
   * - N18
     - The RTL's trim servo follows the residue's pattern and pulls LMS to
       +1.11 % at a = 1/64; the model's rule is another.
     - high
     - One rule, held in ``rtl/dtcpll_pkg.sv`` and read by the model: a
       sign balance for each half of the residue, a step only when both
       halves stand at the same end, so a gain error moves nothing
       (``doc/notes/logic-trim-servo-gradient.md``).
     - Logic bench ``lms`` at a = 1/64: -0.43 % (noise off) and -0.13 %
       (noise on) with the servo running, +1.24 % with the old rule (scratch
       copy); R3's three SSC periods met (g within 1.30 %);
       ``tests/test_model_logic.py``, ``tb/test_unit_trim.py``.
   * - N19
     - The spur and the gain error after LMS come from one seed on the first
       build's noise stand-ins.
     - medium
     - The sampled model takes the noise bench's DTC, sampler and ring
       figures; both figures are the worst of 8 fixed seeds.
     - ``model.spur_dbc`` -51.04, -48.21 and -51.69 dBc and
       ``model.dtc_gain_err_post_pct`` 0.50, 0.40 and 0.25 % at tt, ss and ff
       (check run of 13ec6b4); ``tests/test_model_spur.py``.
   * - N20
     - At the passive crossing the pump's PMOS stack lacks headroom at the
       window's top.
     - medium
     - Not in this round; listed (``crossings-run``).
     - Open.
   * - N21
     - Benches put ideal parts between blocks and light loads on outputs.
     - medium
     - The bias block in the vco, duty and dtc decks with ``fast`` low;
       ``clk`` into the divider's input buffer and obuf's input stage;
       ``divd`` into the sampler and a copy of the PFD's divd inverters;
       ``ib_dtc`` moved from the PTAT law to VDD/R, the law the DTC's start
       window was sized on (``doc/notes/dtc-bias-vdd-over-r.md``).
     - The vco deck meets the range rows at every corner and temperature end
       (``doc/notes/vco-deck-staircase.md``, tests in
       ``tests/test_wl2.py``); the dtc deck meets ``dtc_range``,
       ``dtc_settle`` and ``dtc_inl_bow`` at every corner and end, bow at
       most 0.43 ps and settle at most 0.7 ns (``tests/test_dtc_deck.py``,
       signoff sim of 07e0d24 to 1de02c7). The wl2 bench runs the bias
       block at ``fast`` low into the vco and dtc decks' own loads and meets
       every wl2 row at tt, ss and ff, the top band at ss 125 C 8.642 GHz
       with both loads doubled (``doc/notes/wl2-loop-state.md``,
       ``tests/test_wl2.py``, signoff sim of bb58d21). The obuf deck, which
       held the line with an ideal source and which no row read, is retired;
       the duty bench reads obuf's duty and skew in the loop's state
       (``doc/notes/obuf-deck-retired.md``). The model bench's DTC decks
       drive copies of the sampler's divd delay line and the PFD's divd
       inverters (``tests/test_model_bench.py``, model bench at 9575c1f and
       16a0130, ``doc/notes/model-bench-cut.md``); its ``.noise`` runs of the
       DTC keep 3 fF, since with the copies the operating point fails under
       the sparse solver, and they hold the ramp or sit in reset, where
       divd's load does not reach.
   * - N22
     - The ring's noise is better than a ring can be: the kit's cards carry
       no excess channel noise.
     - medium
     - The noise part prints the ring's figure of merit and reruns with
       NTNOI = 2 on every device, on a copy of the corner's model card.
     - ``model.noise_ring_fom_db`` 166.76, 165.73 and 167.82 dB;
       ``model.rj_excess_ps`` 1.474, 1.827 and 1.166 ps at tt, ss and ff, row
       ``random_jitter_excess`` (check run of 13ec6b4);
       ``tests/test_noise.py``.
   * - N23
     - The DTC's jitter is 3.94 ps an edge against its 0.3 ps budget.
     - high
     - Not in this round (``dtc-jitter-edge``).
     - Open.
   * - N24
     - The pump's replica is 2 units each way against 8 at code 32.
     - medium
     - Not in this round (``stretch-cp_mismatch_seeds``).
     - Open.
   * - N25
     - CI took 60.6 minutes and 427 core-minutes, and a loaded run failed on
       time-outs.
     - high
     - The loop's and the model's rows first, so their benches start at
       once; the loop bench's fits cut to what it uses; the model bench's
       sweeps cut to what the model reads; the vco deck one transient a
       setting; the duty bench started from the nominal ring's saved state
       with one worker; every command bench prints each figure as it has it
       and its core-minutes; CI prints each bench's wall time and
       core-minutes (``benches/run_times.py``); each bench's ``minutes`` at
       least twice its wall time in the check run.
     - The check run of 13ec6b4 (``.ci/run`` on a clean clone, empty HOME)
       took 39.1 minutes and 296 core-minutes and ended ``SIGNOFF OPEN``;
       every bench ended within half its ``minutes``, the nearest the loop
       at ff with 35.3 of 100 (README, ``doc/notes/ci-time.md``). The
       second round of cuts: the loop's settling run ends with its 80-cycle
       window and its ff decks run at 1e-15 C with breakpoints over the
       sampler's window (53.5 core-minutes at ff against 101.2), the model
       bench's sweeps cut to what the model reads (33 core-minutes against
       67), the duty bench's single band walk and vctrl search (29 against
       61), the block decks' runs stopped soon after their last edge.
       ``benches/run_times.py`` and its tests give each bench's wall time
       and core-minutes. The third round: the loop's ff decks and the duty
       decks at the default charge tolerance, the oscillator decks at
       1.5 ps, the loop fits stopped past their last rise
       (``doc/notes/ci-cut-plan.md``). The check run of d168b26, the first
       with the flow bench and the four faults, took 69.2 minutes and 338
       core-minutes with other runs sharing the machine; the loop's three
       corners end within 32 minutes, and the flow, started last in the
       locked order, and its fault set the end. Open: the budget of 45
       minutes and the aim of 240 core-minutes (``ci-time``, about 55
       minutes and 340 core-minutes unshared with the flow at six
       threads).
   * - N26
     - The fracpll cross-check ran on made-up loops, and the README named the
       wrong worst corner.
     - medium
     - The model bench runs the cross-check on its own loop and summed
       profile at each corner; the PFD's noise is listed as not measured.
     - Rows ``xcheck_margin``, ``xcheck_crossover``, ``xcheck_jitter``:
       0.080, 0.060 and 0.125 deg and 1.46, 1.50 and 1.57 % on rj at tt, ss
       and ff (check run of 13ec6b4); ``tests/test_model_crosscheck.py`` on
       the cases in ``tests/cases/`` (model bench at a74957c and c152d47).
   * - N27
     - One device a bit in the DTC's start DAC: mismatch spur -10.5 dBc.
     - high
     - Binary bits of 2-LSB units, degenerated 0.15 V
       (``doc/notes/dtc-dac-mismatch.md``).
     - ``fractional_spur_dtc_seeds`` met: -43.8, -36.9, -42.6 dBc (check
       run of 2db47e2).
   * - N28
     - Bias mismatch moves the header line 50 mV sigma, ib_dtc 31 to 45 %.
     - high
     - Unit devices; header diode in the reference branch; no PTAT
       difference (``doc/notes/bias-line-mismatch.md``).
     - ``bias_seeds`` met: 5.1 to 7.7 mV, 4.8 to 5.9 % (check run of
       41396ef).
   * - L1
     - Restore drives the TSPC and obuf from one node, so the divider's
       state-dependent load moves the output edges with the fractional
       pattern.
     - medium
     - The divider has its own input buffer (a 2-fin then a 4-fin
       inverter in ``blocks/mmd.sp``), and obuf one fixed input stage.
     - ``div.clk_spread_ps``, the spread of restore's clk delay over mixed
       moduli, fell from 0.33, 0.44 and 0.28 ps to 0.036, 0.061 and
       0.034 ps at tt, ss and ff (row ``div_clk_isolation``).
   * - L2
     - Off band capacitors' bottom plates float.
     - low
     - Each plate is held to vdd by a 1-fin PMOS while its band is off.
     - One-off decks at ss 125 C (``doc/notes/vco-band-bottom-hold.md``):
       with every band off the plate sits at 0.63 V mean, without the holds
       at 0.17 V and drifting; with every band on the holds move the
       frequency by 0.0015 %. No bench row.
   * - L3
     - The pump's dump follower slews on long one-sided pulses.
     - low
     - The follower runs at 8 times its first drive, about 40 uA standing
       and 80 uA peak.
     - Not simulated on long one-sided pulses (``cp-dump-follower``).
   * - L4
     - The PFD's gain near lock is not in the model.
     - medium
     - The model bench measures the gain at each corner and the model runs
       it; the calibration target divides by the typical 1.22.
     - ``pfd.gain_near_lock`` 1.31, 1.44 and 1.25 at tt, ss and ff. The PFD
       itself is not mended (``model-pfd-gain``).
   * - L5
     - The top band at ss 125 C leaves a margin that a drawn ring's wiring
       (0.45 to 0.8 of the schematic) would use up.
     - medium
     - Wire loads doubled in the ``wl2`` bench; the datasheet states the
       margin a drawn ring needs.
     - ``wl2.vco_fmax_ghz`` 8.75 GHz at ss (8.76 at ``wl=1``);
       ``wl2.vco_fmax_ss125_x08_ghz`` 7.01 GHz against 8.0, so a drawn ring
       needs 10.0 GHz on the schematic (``ring-drawn-margin``).
   * - L6
     - The TSPC's swallow flop lost its swallow with wire loads doubled:
       charge sharing lifted its internal node (found by the ``wl2`` bench).
     - high
     - The clock PMOS moved next to the node it guards, as in the other
       flop (``doc/notes/div-tspc-swallow-charge-sharing.md``).
     - ``wl2.stage1_fmax_ghz`` 20 GHz at ``wl=2`` at tt, ss and ff (0 before
       the fix).
   * - L7
     - The DTC's threshold replica with a falling ramp leaves about 45 mV of
       headroom at ss 125 C.
     - medium
     - Tried three times and not kept (N5).
     - ``doc/notes/dtc-t0-threshold-replica.md``; ``review-n5-dtc-t0``.
   * - L8
     - The paired runs' vctrl difference (about 0.1 mV) is below the
       default reltol times vctrl.
     - medium
     - The paired runs use reltol 1e-4.
     - ``loop.pair_vctrl_uv`` 1702 uV at tt after ten cycles.
   * - L9
     - The SSC centre (frequency word less half the depth) is not clamped, so
       a low frequency word wraps to a target of 8.12 GHz.
     - medium
     - The spread is cut to the frequency word and the cut is flagged with
       the registers (``doc/notes/logic-ssc-centre-wrap.md``).
     - Logic bench ``ssc_centre_clamp``: word 0x10614E aims at 7.8225 GHz
       with the flag set.
   * - L10
     - The ``dtc_range`` case runs with noise off and one seed.
     - low
     - The case runs with the plant's noise over fixed seeds.
     - Logic bench ``dtc_range``: 120 and 130 ps at seeds 6, 7 and 8, 165 ps
       at seed 6; only 120 ps raises the flag.
   * - L11
     - The paired runs print their own oscillator period but do not hold it.
     - low
     - Each paired run's period before its step must lie within 0.02 % of
       1/8.000 GHz, or the bench fails.
     - ``tests/test_loop_measures.py``; -0.0010 % at tt (run of 922f587) and
       0.0021 % at ss (run of 7cb4685).
   * - L12
     - The install step runs pip on the machine's Python, which a plain
       Debian Python refuses; only fracpll is pinned.
     - low
     - ``make setup`` installs the pinned packages in the project's own
       environment (``build/venv``), whose bin comes first on PATH.
     - A clean clone with an empty HOME ran ``make setup test`` and the logic
       bench through that environment.
