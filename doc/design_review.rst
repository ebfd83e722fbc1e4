Design review
=============

The plan went through two reviews before and during the first build. The
first round (R1 to R15) and the test or run that closes each of its findings
are in ``doc/review-first-round.md``. This page keeps the second round, five cases found
by reading the plan and the specification. Each was checked against the
design as built, with the shortest simulation that could show it where the
part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - S1
     - The jitter estimate counts ring, charge pump and filter noise only.
       vtoi mirrors a mostly fixed bias current up to the ring's several
       milliamperes, so its relative noise and the bias block's reach the
       output unfiltered by the ring, and may outweigh the ring's own.
     - high
     - Not built yet. The jitter model must take vtoi, bias and header noise
       through the simulated frequency sensitivity to each of their currents,
       and vtoi gets a phase-noise budget with the current it needs.
     - Pending (``review-s1-vtoi-noise``) until ``rj_ps`` exists.
   * - S2
     - The sampler's trim had only 3 ps left beside the SSC tracking error, and
       the charge pump's mismatch with a 10 mV sigma a device adds a static
       offset that no bench applied.
     - high
     - The trim is now 6 bits of 1 ps, +-32 ps. The cp deck runs 8 fixed
       mismatch seeds and prints the worst UP/DN mismatch. Passing that
       offset to the model with SSC on is not built yet.
     - ``cp.mismatch_seed_max_pct``, ``sampler.trim_range_ps``; the model
       part pending (``review-s2-offset-model``).
   * - S3
     - Lock stays asserted while the loop slips a cycle every thousand: each
       512-cycle count reads 511 or 512 and the trim stays in range.
     - medium
     - Not built yet. Loss of lock must follow the difference between the
       div and REF counts accumulated since lock, asserting when it exceeds 1.
     - Pending (``review-s3-slip-lol``) until the lock detector exists.
   * - S4
     - The K_vco calibration needs vctrl held at vmid -+ 50 mV, but no port
       could move the held voltage.
     - high
     - ``lf`` has ``hold_hi`` and ``hold_lo``, which select taps at
       VDD/2 -+ VDD/14 (50 mV at 0.7 V) for the hold buffer. The plant of the
       model must move the held voltage only through them (not built yet).
     - ``hold.step_hi_mv`` and ``hold.step_lo_mv`` (rows ``hold_step_hi`` and
       ``hold_step_lo``); the model part pending (``review-s4-plant-port``).
   * - S5
     - The model agreement figure, normalised by the step over a window of at
       least 2/BW, passes a loop gain wrong by a factor of two.
     - medium
     - Not built yet. The window is fixed at 2/BW after the step and the rms
       difference is divided by the rms of the transistor response in that
       window.
     - Pending with ``dtcpll:spec:model_agreement`` and
       ``review-s5-agreement-norm``.
