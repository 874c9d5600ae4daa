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
     - ``top`` figure capture_margin_ns at every corner, and the ``flow``
       bench's hold check (rows flow_slack_slow and flow_slack_fast), whose
       constraints hold WIN_H and WIN_L valid 4.8 ns after the edge and give
       BIT its clock-to-Q of 0.9 to 2.4 ns. BIT is registered on the slow
       falling edge by the decimator.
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
     - ``top`` figure edge_ps, and the model's probability of a one, which
       adds the sampler bench's asymmetry over the fast period (row
       model_p_one at every corner).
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
     - Stretch row min_entropy (``model`` bench) at every corner, labelled
       an estimate. It prints 0.14 to 0.22, because the slow ring is still a
       plain weak ring (open item slow_ring_noise).
   * - R9
     - Enable did not re-arm the calibration, so a stale code was kept.
     - high
     - Calibrator reset on RST_N and EN together, released through a
       two-stage synchroniser.
     - ``logic`` bench (EN toggle case, for the calibrator and the
       decimator, which share the reset) and ``startup`` bench.
   * - R10
     - A failed calibration still gave valid bits.
     - high
     - A window with no decision sets CAL_FAULT and is taken again. CAL_FAULT
       is set at a final code of 0 or 255.
     - ``logic`` bench around the model (end stops, window with no
       decision, dead monitor), which fails any RND_VALID before CAL_DONE or
       with CAL_FAULT set.
   * - R11
     - The firing point scales with threshold over supply and reaches the next
       slow edge at ss.
     - medium
     - Firing point placed with at least 10% of the slow period to spare, and
       the window fixed in fast periods.
     - ``top`` figure fire_margin_pct at every corner.

2 Second review
===============

A second reading of the plan found six more cases. Each was run as the
shortest simulation that would show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The sampler can favour ones by tens of picoseconds of aperture, which
       no row sees, because the monitor copies only the D stage's trip point.
     - high
     - The ``sampler`` bench sweeps the clock across rising and falling D
       edges and prints the signed aperture asymmetry.
     - ``sampler`` bench, which prints aperture_asym_ps. Its design runs
       (``signoff sim`` at each corner, schematic) read -8.9 ps at
       tt and up to 183 ps at the other corners, against the 3 ps budget, so
       the case is open (sampler_aperture). No row holds the calibrated duty
       plus the aperture yet.
   * - R13
     - The ripple bench recalibrated under the supply wave, so the search
       cancelled the shift that a held code would show.
     - high
     - After the quiet calibration the code is held and the wave switched on,
       then a second calibration runs under the wave. The larger shift is
       reported.
     - ``ripple`` bench (row supply_shift), figures shift_held_pct and
       shift_recal_pct.
   * - R14
     - Four equal units cannot both stay quiet inside the window at 60% duty
       and fire before the next slow edge.
     - medium
     - Unit 1 of each chain is its own cell (detector_first) with a charge
       time over 0.6 of the window, and units 2 to 4 are short.
     - ``window`` bench firing times, ``top`` figure fire_margin_pct. The
       mismatch half of the case is open: row balance_error fails.
   * - R15
     - A strong leg 64 makes the 63 to 64 step about 0.34%, which no row
       simulates under mismatch.
     - medium
     - Not built yet. A short bench over the major transitions with the
       fixed mismatch seeds is planned.
     - Listed as open (corrector_mismatch).
   * - R16
     - With RST_N high, EN rising starts the bias from zero, and four settling
       cycles can fix a wrong top bit.
     - high
     - Six settling cycles, and a whole calibration from EN rising at every
       corner.
     - Rows enable_function and enable_residual (``top`` bench at
       mode = 2).
   * - R17
     - The first random bit after an enable could be issued before jitter has
       accumulated.
     - medium
     - The decimator's counter starts at CAL_DONE, and the first RND_VALID
       comes 400 slow cycles later.
     - ``logic`` bench around the model (first bit after calibration and
       after enable, 400 slow edges after CAL_DONE, at three model
       corners).

3 Review of the first circuit
=============================

The first whole circuit was reviewed by reading its netlists and benches and
by short runs of its own benches at the corners and at three crossings. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The sampler's aperture asymmetry reads -8.9 ps at tt and up to 183 ps
       at the other corners, which moves the probability of a one by up to
       3.6% while residual_error reads met.
     - high
     - A regenerative sampler clocked by CLK alone whose decision is
       symmetric in D.
     - Row sampler_asymmetry (``sampler`` bench) at every corner. Open:
       3.90 ps at sf and at most 1.55 ps elsewhere in the CI run of commit
       252b577 (12:47 UTC), which moves the probability of a one by 0.10%.
       The model adds the asymmetry over the fast period to the probability
       of a one (row model_p_one at every corner).
   * - R19
     - An off corrector leg floats, so the duty settles over about 40 ns
       after a code change and depends on the path (code 127 reads 52.76%
       from below and 53.15% from above).
     - high
     - Every leg conducts in every cycle, steered into the ramp path or a
       dump node, with decoupled leg biases.
     - Rows corrector_step (``corrector`` bench) and corrector_settling
       (``corrector_settle`` bench). Both open in the CI run of commit
       252b577: largest step 0.36% to 1.20%, settling 6.11 to 11.20 ns.
   * - R20
     - Corrector legs in weak inversion give a leg 7 error of about 2.4%
       under mismatch, and legs of different widths shift apart at sf and fs.
     - high
     - Legs at an overdrive of at least 0.2 V from repeated unit instances.
     - Row corrector_mismatch (``corrector_mismatch`` bench, 30 samples).
       Open: 0.861% worst of the 28 samples read in the CI run of commit
       252b577.
   * - R21
     - The two first units' own starvers and sense devices give a balance
       point sigma of about 0.65%, so balance_error reads 1.33%.
     - high
     - One starver steered between the two first units inside the window,
       and the remaining terms budgeted in the design notes.
     - Row balance_error (``balance`` bench, 30 samples). Open: 0.814%
       worst of 30 in the CI run of commit 252b577, against 1.33% before the
       shared starver.
   * - R22
     - The chains fire after the next slow edge at fs, so windows give no
       decision and function fails.
     - high
     - A shorter fixed part of the slow cycle and a narrower slow-ring spread.
     - Row fire_margin on the ``top`` figure fire_margin_pct at every corner,
       met in the CI run of commit 252b577 (16.4% at fs to 28.2% at ss), and
       the crossing runs of the crossings table. The slow ring's spread is not
       narrowed yet.
   * - R23
     - The balance bench assumed the monitor's gain and accepted a request
       after the next slow edge.
     - medium
     - Two input duties bracket the flip point at each start phase, and the
       flip point is interpolated. A late request fails the run.
     - ``balance`` bench (rows balance_error, balance_nominal,
       monitor_balance).
   * - R24
     - A calibration under the supply wave at ss ends 0.49% of duty away from
       a quiet one, while the held code moves by 0.0001%.
     - medium
     - Partly fixed. The corrector's two ramp stages are copies, which
       cancelled the duty's supply sensitivity at tt and ss in the first
       steered design (0.007% and 0.019% per 100 mV) but not after its bias
       change (0.31% per 100 mV at tt). No filtered supply is built. The
       row is met at tt (0.227%) and ss (0.020%) in the CI run of commit
       252b577.
     - Row supply_shift (``ripple`` bench) at tt and ss, with a calibration
       under the wave from reset.
   * - R25
     - The ripple bench at ss took about 25 minutes, most of the CI time.
     - medium
     - The ripple bench runs its two calibrations as two simulations side by
       side, the corrector benches were shortened, and the whole-circuit rows
       start first. The ripple bench at ss still takes about 14 minutes beside
       the other runs, so the case is open.
     - README table of the CI time and its longest runs. The clean-clone CI of
       commit 252b577 took 34.6 minutes.
   * - R28
     - With the drawn monitor the macro takes 672 uW at tt; the window
       counter runs from FAST after CAL_DONE.
     - medium
     - CAL_DONE holds the monitor: splitter's second stage and counter
       clock stopped, counter set.
     - Row power_drawn (``top`` bench, drawn monitor).
   * - R34
     - At ss, 1.98 V and 125 C a chain fires before DONE, and the
       calibration settles at 51.65%.
     - high
     - First nodes of the ring's MIM units, a stronger finish cut after
       firing.
     - Row residual_slow_hot (``top`` bench).
   * - R35
     - With the drawn monitor the requests come up to 47 ns into a 49 ns
       slow period at sf, so the calibration never ends.
     - high
     - Finish source and short units sized for the drawn wiring.
     - Rows calibration_drawn, cal_fault_drawn and fire_margin_drawn
       (``top`` bench).
