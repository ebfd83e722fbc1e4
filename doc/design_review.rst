Design review
=============

This is the project's one review table. The plan was reviewed three times:
before any circuit existed (R1 to R15), by reading the plan and the
specification again during the first build (S1 to S5), and after the first
build landed, on its netlists, benches and CI run (N1 to N13). Each row gives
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
       count 512. Slack on ``div`` in the flow is later work (pending
       ``review-r1-div-counter``).
   * - R2
     - The sign of edge k may be read at the wrong REF edge, which reverses
       LMS at a = 0.47 to 0.6 while a = 1/64 hides it.
     - high
     - The sampler latches its decision; the sign is captured on REF's
       falling edge; ``SIGN_DEPTH`` and ``LAUNCH_DEPTH`` are stated once in
       ``rtl/dtcpll_pkg.sv`` and read by the model.
     - Logic bench ``lms`` at a = 0.536 and 1/64 with the sign 0.02 and
       0.95 ns after REF: g within 1.2 % of ideal (figures in
       ``doc/logic.md``). The ten-cycle transistor run with g 20 % high is
       not built (pending ``review-r2-lms-pipeline``).
   * - R3
     - SSC's ramp tracking error and the offsets pin the sign; "64 equal
       signs" trips loss of lock within a microsecond of SSC on.
     - high
     - Lock and loss of lock by count and the trim in range; a 6-bit REF
       trim on the sampler servoed to zero mean sign.
     - Logic bench ``ssc_low_gain``: three SSC periods on a low-gain plant
       with +-15 ps offsets, jitter on and off: ``lol`` low, g within 1.4 %.
       The plant is built from typical scaled down, not from the ss corner's
       figures (pending ``review-r3-trim-servo``).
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
       ``divider_count``); duty rows as in ``signoff/pending``.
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
     - Rows ``pfd_reset_pulse``, ``cp_mismatch_vmid``,
       ``cp_mismatch_window``; the figures not yet met are in
       ``signoff/pending`` with the pump's servo (N4).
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
     - ``dtc.settle_ns`` (row ``dtc_settle``); open at ss 125 C, see
       ``signoff/pending``.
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
     - ``cp.mismatch_seed_max_pct`` (reported, 7.94 % at ff); the model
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
     - Integrating servo, replica switches at the operating code.
     - Pending for the next build (rows ``cp_mismatch_vmid``,
       ``cp_mismatch_window`` in ``signoff/pending``).
   * - N5
     - The DTC's t0 follows the unfiltered bias and VDD.
     - medium
     - ib_dtc behind the bias low-pass now; the DAC's top from a threshold
       replica is later work.
     - DTC timing noise in the noise bench; t0 sensitivity to ib and VDD
       pending for the next build (``review-n5-dtc-t0``).
   * - N6
     - Duty misses 53 % at tt and ff and stops at ss.
     - high
     - Equal-depth paths, a duty corrector if needed.
     - Pending for the next build (rows ``duty_low``, ``duty_high``).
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
     - With the whole loop bench, CI took 42.0 minutes on the clean clone of
       commit 479ec4f and 46.5 on that of 0e7a40b, against 45; the margin is
       small and the aim of 30 is not met (``ci-time``, ``loop-run-time``).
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
       over all 64 settings is missed at ss (0.30 GHz) by settings no search
       chooses, and listed.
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
       at 3 ps and the all-transistor runs at 2 ps at tt and ss. Open: at ff
       the settling run (3 ps) and the +20 ps paired run (2 ps) stop about
       51.5 ps after a reference edge (``loop-ss-ff``), and the settling run
       costs 14.0 s a cycle at tt in CI against 10 (``loop-run-time``).
