Design review
=============

The plan was reviewed before any design work, and reviewed again later by reading the plan and the
specification. Each finding below holds a failing case that was worked by hand or in a short cycle
model, the fix taken into the plan, and the test, run or pending row that covers it. No requirement
was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Lock inside a quantiser level lets the phase wander over the whole 0.1 UI level (6.7 ps rms
       at ss, FCW 16, 3.5 MHz).
     - serious
     - A constant -0.05 UI in e puts lock on a level boundary, where the quantiser acts as a
       bang-bang detector.
     - RTL case "e80 with R on V" in ``test_loop_known_answers`` (e = -4/80 UI on an exact
       phase) and ``test_phase_error_offset_and_limits``. The jitter row of the model, pending.
   * - DR2
     - At FCW 20, ss, the ripple count is read 85 ps after the toggle of q while four stages need
       120 ps, so the count slips by 16 or 32.
     - serious
     - r[3:0] is captured on the first falling edge of t0 after CKR at which q is high, and the
       logic forms C = 2r - q.
     - ``readout`` bench at 5.0 GHz (row readout_errors), ``test_count_at_ckr`` and
       ``test_readout_known_answers``.
   * - DR3
     - At 5 GHz P is clean only 50 to 60 ps after the toggle of t0, so trusting it from F = 3
       gives a count error every cycle.
     - serious
     - P decides m only for F = 4 to 8.
     - ``readout`` bench, REF walked across a ring period in 2 ps steps at 2.5 and 5.0 GHz
       (row readout_errors); ``test_retimer_delay_rule`` on both sides of each boundary.
   * - DR4
     - Capturing analog outputs on the falling edge of CKR leaves the filter a half cycle.
     - serious
     - Every analog output is registered in the counter cell, and the logic has only full-cycle
       rising-edge paths on CKR.
     - ``test_every_flop_is_on_the_rising_edge_of_ckr`` on the synthesised netlist. Flow slack
       rows, pending.
   * - DR5
     - A level-triggered adaptive hold never releases after a mode switch in a droop, a lasting
       supply step or an FCW write.
     - serious
     - The hold triggers on a sudden rise of the 8-cycle averaged frequency error, lasts at most
       2 us, and FCW writes re-lock through PLL mode.
     - Logic bench cases, pending (adaptive mode is not built yet).
   * - DR6
     - Adaptive mode below its hold threshold is a type-I phase loop that makes up 79% of the
       cycles lost in a 12 mV droop.
     - serious
     - Adaptive mode has its own small gain (time constant near 100 us), and the hold keeps
       droops out of the integrator.
     - Row adaptive_makeup, pending.
   * - DR7
     - The whole transistor top costs 33 to 262 minutes a corner.
     - serious
     - The first ring deck measures the cost per step, and the two-run form is used where the
       whole top passes 30 minutes.
     - Measured cost and loop form in the run-time notes; ``loop`` bench uses the two-run form.
   * - DR8
     - Block benches were budgeted 2 to 8 times low.
     - serious
     - Rings start from initial conditions, benches measure few cycles and step codes in one
       transient.
     - CI run time, recorded in the run-time notes.
   * - DR9
     - Retimer MTBF runs from 10 hours to 1000 years for a regeneration constant of 6 to 4 ps.
     - moderate
     - Lock sits on the F = 1|2 boundary, far from the retimer's decision; the constant is
       measured and a third flop added if MTBF falls under 1e4 years.
     - ``readout`` bench prints the regeneration constant and the MTBF.
   * - DR10
     - At FCW 20, ss, the fastest code falls below 5.0 GHz in a 35 mV droop and the integrator
       winds up.
     - moderate
     - Fastest code at least 5.35 GHz, integrator clamp at saturation, loss of lock in such a
       droop documented.
     - Ring range target; integrator clamp in the RTL; logic bench case, pending.
   * - DR11
     - With REF lost, the logic freezes with lock asserted.
     - moderate
     - A watchdog clocked by the ring over 32 drops lock.
     - Logic bench and Icarus cases, pending (watchdog not built yet).
   * - DR12
     - A 2-code re-centre error after a band hop at FCW 20, ss, gives up to 0.45 UI.
     - moderate
     - K and H over 256-cycle windows, H from periods.
     - Rows hop_ramp_*, pending.
   * - DR13
     - Truncating the integrator to 8 bits adds 1.6 to 2.0 ps of jitter.
     - moderate
     - A first-order sigma-delta on the fine code's least bit.
     - RTL test of the sigma-delta average. Jitter row with the sigma-delta off as a recorded
       comparison, pending.
   * - DR14
     - A fine range of 1.6 band units leaves about 32% overlap at ff once wire load compresses
       the fine cells.
     - moderate
     - Fine range of at least 1.7 band units.
     - Row band_overlap at both temperatures, pending (``osc`` bench not built yet).

Second review
-------------

These cases were found later by reading the plan and the specification. Each was worked with the
shortest calculation that shows it. None of the parts they touch is built yet, so each rule is
written into the description of its part in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Locked on the F = 1|2 boundary with 3.1 ps rms (0.0124 UI) at FCW 16, the quantiser's
       average small-signal gain is 0.1 / (sqrt(2 pi) x 0.0124) = 3.2. In the z-domain loop
       (``kayra.model.zdomain``) that takes the 3.5 MHz setting to a 14.5 MHz closed-loop
       bandwidth, which the bandwidth rows would not see with a quantiser gain of 1.
     - serious
     - Bandwidth and margin figures include the quantiser's gain at the simulated jitter, checked
       with about 1 ps of phase modulation in lock, and the in-lock gains are set from it.
     - Pending rows bandwidth_high, phase_margin and quantiser_gain.
   * - R2-2
     - K grows with FCW squared, so gains normalised at FCW 16 give 1.6 MHz at FCW 10 and
       5.5 MHz at FCW 20 in the z-domain loop, and a write from 10 to 20 multiplies the
       bandwidth by 4.
     - serious
     - Every accepted FCW write re-runs the band search, the K measurement, the gain
       normalisation and the R alignment before the phase loop closes.
     - Pending row fcw_write_recalibration, and the logic bench's FCW-change cases.
   * - R2-3
     - Cycles lost in a long droop enter the adaptive integrator once the 2 us hold ends, and are
       repaid after recovery with a 100 us time constant, outside the 5 us window of the row.
     - serious
     - Steps are detected across the full eight-cycle average, the integrator is saved at droop
       onset and restored on recovery, and a 10 us droop case measures make-up to 500 us.
     - Pending rows adaptive_mode and adaptive_makeup.
   * - R2-4
     - Ten evenly spaced code-step times at 5 GHz are 20 ps apart, the spacing of the node
       transitions, so every step has the same offset from its nearest transition.
     - moderate
     - Eleven evenly spaced step times per oscillator period.
     - Pending rows fine_step_short and band_hop_short (``codestep`` bench not built yet).
