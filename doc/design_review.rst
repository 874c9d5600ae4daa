.. ============================================================================
.. design_review.rst  review findings of the mikro-toss plan
.. ============================================================================

=====================================
mikro-toss design review findings
=====================================

1 Findings
==========

The plan was reviewed twice by reading and hand calculation, each time against
the specification alone. Every finding below was worked as a concrete failing
case. The table gives the case, its severity, the fix in the design and the
bench or row of this repository that covers it. A finding that no run covers
yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Chains gated from reset release flip anywhere from 48.2% to 51.8% with
       the fast phase at the start of integration, and the phase repeats
       between windows.
     - high
     - Integration over a window of N whole fast periods opened and closed on
       fast rising edges, then an ungated finish.
     - ``balance`` bench at eight start phases (rows balance_error,
       balance_nominal).
   * - R2
     - Chain and arbiter reset at the slow edge races the calibrator's capture
       of WIN_H and WIN_L.
     - high
     - Reset starts from the slow edge synchronised into the fast domain, at
       least 3 ns later.
     - ``top`` figure capture_margin_ns at every corner. The flow's hold check
       is not built yet.
   * - R3
     - A falling stage matched to code 128 leaves the range at +4.7% and
       -11.4%, failing corrector_high.
     - high
     - Falling stage matched to the middle of the rising-delay range, near
       code 75.
     - ``corrector`` bench (rows corrector_low, corrector_high,
       corrector_step).
   * - R4
     - Trip points of the splitter and the sampler move apart at the cross
       corners, and slow edges turn that into duty error.
     - high
     - Corrector edges under 40 ps, and the splitter's input stage copies the
       sampler's D stage.
     - ``top`` figure edge_ps. The model's aperture term is not built yet.
   * - R5
     - An N-type unit starved from VBN stops near 0.1 V and never fires.
     - medium
     - P-type units starved from VBP, one inverter ending each chain.
     - ``balance`` and ``top`` benches.
   * - R6
     - Chain mismatch of about 0.53% worst of 30 left no room in the budget.
     - medium
     - Mismatch has its own budget column, and the first unit's devices are
       large.
     - Row balance_error with 30 fixed-seed samples.
   * - R7
     - The CI time left out faults and the drawn monitor.
     - medium
     - Faults aim at nominal rows, each balance sample is one ngspice run.
     - README records the measured CI time.
   * - R8
     - The entropy budget could not reach 0.99 with a plain weak ring.
     - medium
     - Budget per corner with a noisy starving current in the slow ring.
     - Not covered yet. The min_entropy stretch row waits for the model.
   * - R9
     - Enable did not re-arm the calibration, so a stale code was kept.
     - high
     - Calibrator reset on RST_N and EN together, released through a
       two-stage synchroniser.
     - ``logic`` bench (EN toggle case) and ``startup`` bench.
   * - R10
     - A failed calibration still gave valid bits.
     - high
     - A window with no decision sets CAL_FAULT and is taken again. CAL_FAULT
       is set at a final code of 0 or 255.
     - ``logic`` bench (end stops, window with no decision, dead monitor).
   * - R11
     - The firing point scales with threshold over supply and reaches the next
       slow edge at ss.
     - medium
     - Firing point placed with at least 10% of the slow period to spare, and
       the window fixed in fast periods.
     - ``top`` figure fire_margin_pct at every corner.
