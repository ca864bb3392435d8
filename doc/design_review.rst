Design review
=============

This table keeps every finding against the oscillator plan, with the case that
fails, its severity, the fix and what covers it. Findings R1 to R12 come from
the first review of the plan, which is kept beside the locked specification.
Findings S1 to S4 come from a second review of the plan and the specification.
Findings T1 to T5 come from the review of the revised top level, read after
the core amplifier landed. Findings T6 to T9 come from the review of the
injection target and the top-level budget, and T10 to T12 from the review of
feed-through cancellation. U1 comes from a run of the built cells together at
ff_hot. Where a later finding replaced the fix of an earlier one, the earlier
row gives the fix that the design has now and names the later finding. Where
the covering test or run belongs to a cell that is not built yet, the row
names that cell, and the cell's row in ``signoff/pending`` stays open until it
is built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Lock judged at each reversal. A perfect detector reverses three ring
       periods after f_01, so each reversal lies 2034 ppm to 4068 ppm from
       f_01, outside a 2000 ppm band, and a working loop fails.
     - high
     - Lock is judged on the midpoints of successive reversals, within
       1000 ppm of f_01, and S4 narrows this to pairs of fine reversals. The
       overshoot is printed, not judged.
     - ``lock_shift`` bench and a unit test of the lock measure with
       reversals placed by hand, both with ``xo_top``.
   * - R2
     - A current source above a self-biased inverter leaves 5 mV to 82 mV
       across the source at ss_cold against a Vdsat of 120 mV to 143 mV. The
       current collapses and gm falls under the 0.56 mS needed.
     - high
     - ``xo_amp`` uses an NMOS transconductor with a PMOS source whose gate is
       AC-coupled to ``xi``. Every current source keeps Vds at least 50 mV
       above Vdsat at ss_cold.
     - Operating-point test of ``xo_amp`` at three corners
       (``tests/test_amp_op.py``), the amplifier's negative-resistance bench
       (``benches/amp_negres.sp``), and later ``negres`` on ``xo_top``.
   * - R3
     - A trapezoidal step of 1 ns shifts the simulated resonance by about
       -4810 ppm, larger than the lock band.
     - high
     - Every bench that judges a frequency against f_01 carries a passive copy
       of the crystal and CL2 and takes f_01 from it in the same run.
     - ``tests/test_trap_shift.py`` compares the copy's shift with
       -(omega h)^2/12 at 1 ns and 0.2 ns.
   * - R4
     - ``vctrl`` has no floor, so a missed first crossing stops the ring
       before the timeout, and ``ready`` never rises.
     - high
     - Clamp on ``vctrl`` with a ring floor of at least 15 MHz and a
       no-crystal run in which ``ready`` must rise. The timeout of 1024 ring
       periods that this row first named is gone. Since T1, T3 and T9 the
       clamp flag starts the adapt timer, and ``ready`` follows when it ends.
     - ``xo_vco`` (clamp, floor current, rows vco_floor, vco_clamp_frequency,
       vco_clamp_supply and vco_precharge, and the clamp time that
       ``benches/vco_clamp.sp`` prints), ``xo_fsm``, and the no-crystal run
       of row ``hadris:crossings``.
   * - R5
     - The ring trim was calibrated at the precharge level, so at ff_hot with
       the ring 20% fast its floor stays above f_01.
     - high
     - The trim is calibrated where the unshifted ring runs at f_01.
       Precharge at least 50.4 MHz and floor at most 30.4 MHz at every corner.
     - ``xo_vco`` corner table in ``doc/xo_vco.md``, the trim search
       ``benches/vco_trim.sp`` with rows vco_trim_fast and vco_trim_slow, and
       the ``lock_shift`` bench.
   * - R6
     - Lock over mismatch samples printed only 0 or 1, so nothing showed that
       mismatch acts.
     - high
     - The mismatch row moves to the detection unit with an analog figure,
       ``detect.offset_ppm``.
     - ``detect`` bench on ``xo_zpd``, row detect_mismatch, which spreads
       by 375 ppm over five samples at tt and stays open, since its mean
       lies about 13 000 ppm below f_01 (``doc/xo_zpd.md``).
   * - R7
     - The first plan's runs came to about 3.5 h on two cores.
     - high
     - Budget in time steps, at most 250 devices in ``xo_top`` and 150 us of
       top-level transient in one run. S3 shows that the listed runs exceed
       this budget.
     - CI time and the cost per time step, recorded in ``doc/ci.md`` by each
       issue.
   * - R8
     - A plain starved ring spreads 2.87 times over corners, so at ff_hot the
       sweep passes the timeout.
     - high
     - PTAT or resistor-defined V-to-I with a spread under 1.5 times, coarse
       rate 2 MHz/us to 4 MHz/us, injection buffer of at most 150 ohm.
     - ``xo_vco`` corner table (precharge spread 1.36 after extraction),
       rows vco_coarse_rate and vco_buffer_resistance, ``startup`` bench.
   * - R9
     - A self-biased squarer draws 3.3 to 3.8 times its typical current at
       ff_hot, so the total passes 200 uA.
     - medium
     - The squarer's first stage is starved from a PTAT mirror, and the budget
       is given per consumer and corner.
     - Rows clk_idd_typical, clk_idd_cold and clk_idd_hot hold ``xo_clk``,
       starved from the ``ib_clk`` copy of ``xo_bias``, to 15 uA, 10 uA and
       20 uA, and rows bias_ib_amp, bias_ib_ring and bias_ib_sweep hold the
       bias's other outputs within 20% of their budget's figure. The
       ``steady`` bench at three corners is still to come.
   * - R10
     - A 5 us run cannot settle the steady amplitude, and a 90% crossing can
       come before ``ready``.
     - medium
     - I_ss is bracketed by short runs above and below it, and start-up ends
       when the motional current holds 0.9 I_ss for 50 periods after
       ``ready``.
     - ``startup`` bench and a unit test of the hold measure, with ``xo_top``.
   * - R11
     - The injection run had no stop time, a sentinel plain time made the
       ratio pass, and a guard region recorded by the ring generator vanished
       with its ring.
     - medium
     - A missing crossing fails its measure, and the guarded regions are a
       fixed table (``src/hadris/cells/guards.toml``) that the generators
       only read. The stop at 60 us that this row first named is gone. Since
       T2 the injection run stops at the 50-period hold or at 0.2 T_plain
       plus 50 periods.
     - Fault ``guard_ring`` (``tests/faults/guard_ring_removed.patch``), the
       guard check's tests with a gap and a wrong tap
       (``tests/test_guard_check.py``), and later fault ``amp_size``.
   * - R12
     - The pending pattern for the typical supply row also matched the corner
       row.
     - medium
     - The rows are named idd_typical and idd_corners.
     - The locked pending list.
   * - S1
     - With the mirror's reference device on a fixed gate, the mean PMOS
       current in oscillation rises with the swing on its AC-coupled gate.
       In the amplifier with the crystal at tt, with ``MR`` made a plain
       diode, the mean supply current reached 319 uA against 92 uA at the
       operating point, with 1.26 V peak to peak on ``xo``, and was still
       growing.
     - high
     - The reference device ``MR`` shares the AC-coupled gate ``pg`` with the
       source ``MP``. Its drain ``ib`` is filtered by ``CF``, and ``MRB``
       closes the DC loop from ``ib`` to ``pg`` within about a microsecond,
       so that the mean current stays at the reference times the mirror
       ratio. The same run then gave 94.2 uA with a settled amplitude.
     - ``python3 -m hadris.bench amp_swing tt`` and its ``--variant diode``
       comparison, reported in ``doc/xo_amp.md``, and later the ``steady``
       bench.
   * - S2
     - ``steady`` measures the supply current only with ``aid`` low, so start-up
       circuits left running after an aided start are never seen.
     - high
     - Not built yet. ``steady`` must also measure at I_ss with ``aid`` high
       after an aided start has raised ``ready``, and print the larger of the
       two readings as ``idd_ua``.
     - ``steady`` bench with ``xo_top``. The rows idd_typical and idd_corners
       in ``signoff/pending`` carry the rule.
   * - S3
     - The listed top-level runs add up to 237 us, not 150 us, and 22
       flip-flops of about 22 devices each exceed the 250-device budget of
       ``xo_top``, so CI would take about 80 minutes on two cores.
     - high
     - Not built yet. ``xo_fsm`` shares one counter between adapt and
       timeout, each run stops once its figure is decided, and the budget is
       set again from counted cells before ``xo_fsm`` is drawn.
     - ``xo_fsm`` and ``xo_top``. The rows ``hadris:cell:xo_fsm`` and
       ``hadris:cell:xo_top`` in ``signoff/pending`` carry the rule.
   * - S4
     - The first reversal ends the coarse sweep. At 2 MHz/us it lies 4070 ppm
       below f_01 and the first fine reversal 2035 ppm above, so their
       midpoint lies at -1017 ppm and a correct lock fails.
     - high
     - Not built yet. The lock measure judges midpoints only for pairs in
       which both reversals end a fine sweep, and requires at least two such
       pairs, with the 1000 ppm limit kept.
     - ``lock_shift`` bench and the unit test of the lock measure, with
       ``xo_top``. The rows lock_fast and lock_slow in ``signoff/pending``
       carry the rule.

   * - T1
     - A timeout on counter bit 10 needs 11 ripple stages of about 22
       MOSFETs, 242 against the state machine's 200. A switching ring costs
       about 55 us per MOSFET a step, so the top level would cost about
       13 ms a step, not 8 ms.
     - high
     - The timeout follows the clamp flag of the sweep, so one 128-period
       counter serves adapt and timeout. The counter may use dynamic
       flip-flops, while the state and ``ready`` stay static. ``xo_top`` has
       at most 400 MOSFETs, budgeted at 16 ms a step.
     - ``xo_fsm``, counted before it is drawn, and the cost per step with
       switching logic and the CI time under ``taskset -c 0,1`` in
       ``doc/ci.md``. Today ``doc/ci.md`` holds only the cost of the
       amplifier's step, 17 us per MOSFET. The rows ``hadris:cell:xo_fsm``
       and ``hadris:cell:xo_top`` in ``signoff/pending`` stay open.
   * - T2
     - The injection run stopped at 60 us while the row allows about 70 us
       at tt and 84 us at ss_cold, so a design with a ratio of 0.16 at
       ss_cold would fail its measure.
     - high
     - The injection run stops at the 50-period hold or at 0.2 T_plain plus
       50 periods, with T_plain from the plain run of the same deck.
     - ``startup`` bench on ``xo_top`` and a unit test of its stop rule. The
       row ``xo:spec:startup_ratio`` stays open. The plain start of the
       extracted ``xo_amp`` (``make plain-start``, reported in
       ``doc/xo_amp.md``) measures how far the 5 us extrapolation of T_plain
       falls short of the true plain time.
   * - T3
     - With the precharge bounded only from below, a 70 MHz precharge at
       2 MHz/us with the ring 20% fast needs 1140 periods of coarse sweep,
       so a 1024-period timeout sets ``ready`` at 44 MHz with no detection.
     - high
     - The timeout follows the clamp flag. The coarse sweep takes at most
       10 us with the nominal ring and 15 us with the ring 20% fast, at every
       corner.
     - The ring's corner table with ``xo_vco``, the timeout case of
       ``xo_fsm``, and the no-crystal run of row ``hadris:crossings``.
   * - T4
     - The detector reports phase polarity and the crystal keeps its phase
       for about 95 us, so the loop is a delayed relay on a double
       integrator. A rough envelope model put the reversals 19 000 ppm to
       23 000 ppm out and left 17 uA to 102 uA at ``ready``.
     - high
     - A start-up loop study, checked against a transistor-level run,
       chooses the rates, confirmation, adapt length and any hold before
       ``xo_fsm`` is drawn. Lock is judged on weighted cycle centres within
       1000 ppm for two successive cycles, and the motional current at
       ``ready`` is printed.
     - The loop model ``hadris.loop`` with its check against ngspice and its
       first look in ``doc/startup_loop.md``, the lock measure's unit tests
       with reversals placed by hand, and the ``lock_shift`` bench with
       ``xo_top``. The closed-loop study is not built yet, and the rows
       lock_fast and lock_slow stay open.
   * - T5
     - A first detection at a count whose bit 7 is high could set ``ready``
       at once, before the clear has rippled through.
     - medium
     - The counter is held clear until the first detection or the clamp
       flag, and ``ready`` is set by the rising edge of its overflow.
     - The bench of ``xo_fsm`` with first detections at several counts. The
       row ``hadris:cell:xo_fsm`` stays open.
   * - T6
     - The trim search in ``lock_shift`` makes 25 runs of 0.3 us with the
       ring running, about 11 minutes a corner at the top level's cost per
       step, more than the time left for everything else in CI.
     - high
     - The lock runs take a fixed trim current from the cell's own trim
       search at that corner, raised by 10%, and one short run at forced
       ``vctrl`` checks that the ring is at least 1.2 and at most 0.8 times
       as fast.
     - Rows vco_trim_fast and vco_trim_slow on ``xo_vco``, whose search
       ``benches/vco_trim.sp`` now stops at the first point within its
       tolerance, and the ``lock_shift`` bench with ``xo_top``. The rows
       lock_fast and lock_slow stay open.
   * - T7
     - A loop that never detects keeps every run at its longest. The sweep
       reaches the clamp 15 us to 20 us after ``en`` and the adapt length
       adds more, which takes CI past 100 minutes while the rows are
       pending.
     - high
     - Every ring run has a fixed stop, and an undecided run is not locked.
       The aided run stops at ``ready`` when the growth from there could no
       longer meet 0.2 T_plain.
     - The ``lock_shift`` and ``startup`` benches with ``xo_top``, and the
       unit test of the stop rule in ``tests/test_lock.py``. The time at which ``clamp`` rises is now
       measured by ``benches/vco_clamp.sp`` and given in ``doc/xo_vco.md``.
   * - T8
     - At trtol=7 each ring period scatters by 7670 ppm rms, as large as the
       delay difference on which the detector decides and the 1000 ppm lock
       band.
     - high
     - The loop study runs its closed-loop case at trtol=1, 3 and 7 and takes
       the loosest setting that agrees with trtol=1. Reversal frequencies are
       edge counts over whole periods. The ring's decks and ``detect`` keep
       trtol=1 wherever they measure a frequency.
     - The loop study's closed-loop case and the lock measure's tests, not
       built yet. The discharge run of ``benches/vco_clamp.sp`` steps at
       trtol=7, since it measures a time and a level and no period, and
       ``doc/xo_vco_benches.md`` compares it with trtol=1.
   * - T9
     - An injection of 12 us to 15 us after the first detection is 460 to
       576 ring periods, a counter of about 100 MOSFETs, which takes the
       state machine past its budget.
     - medium
     - The adapt length is a timer, a PTAT current into a MIM with a
       comparator, started by the first detection or the clamp flag.
       ``xo_fsm`` has at most 120 MOSFETs and ``xo_top`` at most 320.
     - The count table before ``xo_fsm`` is drawn and the timer's length at
       three corners. The row ``hadris:cell:xo_fsm`` stays open.
   * - T10
     - A fixed C_c cannot serve all corners, since the MIM moves by about
       10% while C_0 does not, and the amplifier adds 0.15 pF to 0.21 pF of
       coupling from ``xo`` to ``xi``.
     - high
     - The cancellation is trimmed at every start in a calibration state CAL
       and held over the null of its in-phase part. The loop model's first
       look puts the working band at 2.5% to 5% over that null at all three
       corners, 0.76 to 0.93 times the feed-through.
     - The loop model's first look at three corners in
       ``doc/startup_loop.md``. The closed-loop study and ``detect`` are not
       built yet.
   * - T11
     - The ``detect`` figure as first defined is set by the chirp's lag, the
       sampling phase and the residual, not by mismatch.
     - high
     - Each chirp starts at least 60 000 ppm from f_01, the detection is the
       first change that the confirmation accepts, and the deck prints the
       figure with mismatch off beside it.
     - The ``detect`` bench, which prints both detections, their mean and
       the same with the transistors' mismatch off, and row
       detect_mismatch, which stays open.
   * - T12
     - During injection the twin holds the far end of C_c at a low
       impedance, so a passive copy without C_c reads f_01 50 ppm to 54 ppm
       high.
     - medium
     - Equation (5) and every passive copy used during injection include
       C_c.
     - The passive copy's test, ``detect`` and ``lock_shift``, none built
       yet.
   * - U1
     - At ff_hot the mean current of MP grows with the swing, so the
       amplitude does not settle and the built cells pass 200 uA.
     - high
     - None yet. Row idd_corners stays in ``signoff/pending``.
     - The ``steady`` bench with ``xo_top``, not built.

Second review, case by case
---------------------------

S1 was shown by simulation of the amplifier with the crystal at tt, and the
fix is built into ``xo_amp``. S2, S3 and S4 concern parts that are not built.
Their figures were checked by arithmetic only. For S3 the runs add up to
3 x 8 + 3 x (8 + 5 + 35) + 3 x (2 + 16) + 3 x 5 = 237 us of simulated time,
and for S4 three ring periods at 38.4 MHz are 78 ns, which at 2 MHz/us is
0.156 MHz or 4070 ppm.
