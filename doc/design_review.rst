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
     - ``test_loop_known_answers`` and ``test_phase_error_offset_and_limits`` (e80 is +4 or -4 in
       lock, never 0); row jitter of the model bench at ss.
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
     - ``test_every_flop_is_on_the_rising_edge_of_ckr`` on the synthesised netlist (the wdclk
       watchdog is its one named exception). The flow's slack rows wait for the flow script,
       listed in ``signoff/pending``.
   * - DR5
     - A level-triggered adaptive hold never releases after a mode switch in a droop, a lasting
       supply step or an FCW write.
     - serious
     - The hold triggers on a sudden rise of the 8-cycle averaged frequency error, lasts at most
       2 us, and FCW writes re-lock through PLL mode.
     - Logic bench cases ``hold_adaptive_entered_in_droop``, ``hold_lasting_supply_step`` and
       ``hold_fcw_write_adaptive``.
   * - DR6
     - Adaptive mode below its hold threshold is a type-I phase loop that makes up 79% of the
       cycles lost in a 12 mV droop.
     - serious
     - Adaptive mode has its own small gain (time constant near 100 us), and the hold keeps
       droops out of the integrator.
     - Row adaptive_makeup of the model bench, and the logic bench's adaptive droop cases.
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
     - Integrator clamp in the RTL; logic bench cases ``pll_droop_ss_20`` and
       ``pll_droop_saturating`` (the ss table's fastest code stays above 5 GHz in the droop, so the
       second case uses a table that tops out at 5.15 GHz).
   * - DR11
     - With REF lost, the logic freezes with lock asserted.
     - moderate
     - A watchdog clocked by the ring over 32 drops lock.
     - Logic bench case ``ref_lost``; ``test_calibration_modes_and_watchdog``.
   * - DR12
     - A 2-code re-centre error after a band hop at FCW 20, ss, gives up to 0.45 UI.
     - moderate
     - K and H over 256-cycle windows, H from periods.
     - Rows hop_ramp_phase, hop_ramp_lock_loss and hop_ramp_hops of the model bench; the logic
       bench case ``drift_hop_ramp``.
   * - DR13
     - Truncating the integrator to 8 bits adds 1.6 to 2.0 ps of jitter.
     - moderate
     - A first-order sigma-delta on the fine code's least bit.
     - RTL test of the sigma-delta average; the model bench prints the jitter with the
       sigma-delta held off beside the row. With the in-lock gains scaled by 6/16 on the earlier
       ring the whole CI run gave 3.25 ps with it held off against 3.52 ps with it at ss. With the
       present ring and 5/16 the whole CI run of commit f6295a1 gave 10.63 ps held off against
       2.32 ps with it at ss (model), so the sigma-delta again carries the jitter row; why the
       earlier run read otherwise was not looked into.
   * - DR14
     - A fine range of 1.6 band units leaves about 32% overlap at ff once wire load compresses
       the fine cells.
     - moderate
     - Fine range of at least 1.7 band units.
     - Row band_overlap at both temperatures, which waits for the ``osc`` bench (listed in
       ``signoff/pending``); ring decks outside signoff gave a fine range of 2.26 to 2.71 band
       units, and the ``osc`` bench at tt an overlap of at least 57.9%.

Second review
-------------

These cases were found later by reading the plan and the specification. Each was worked with the
shortest calculation that shows it.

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
     - The model bench's bandwidth and margin rows, which include the quantiser's gain at the
       model's own in-lock wander. A fixed in-lock scale (``lock_gain``) missed bandwidth_high
       after three attempts, because the wander that sets the detector's gain differs 3 to 4
       times between ss and ff; the loop-gain control of R20 replaced it, and the rows are now
       taken after its scale converges and checked by a swept modulation at FCW 10 and 20 (see
       the attempts on unmet rows).
   * - R2-2
     - K grows with FCW squared, so gains normalised at FCW 16 give 1.6 MHz at FCW 10 and
       5.5 MHz at FCW 20 in the z-domain loop, and a write from 10 to 20 multiplies the
       bandwidth by 4.
     - serious
     - Every accepted FCW write re-runs the band search, the K measurement, the gain
       normalisation and the R alignment before the phase loop closes.
     - Logic bench cases ``fcw_step`` (10 to 20 and 20 to 10 on the ss and ff tables, with K,
       the gains and the bandwidth checked after).
   * - R2-3
     - Cycles lost in a long droop enter the adaptive integrator once the 2 us hold ends, and are
       repaid after recovery with a 100 us time constant, outside the 5 us window of the row.
     - serious
     - Steps are detected across the full eight-cycle average, the integrator is saved at droop
       onset and restored on recovery, and a 10 us droop case measures make-up to 500 us.
     - Row adaptive_makeup and the project's own row adaptive_makeup_long (10 us droop, make-up
       measured to 500 us) of the model bench.
   * - R2-4
     - Ten evenly spaced code-step times at 5 GHz are 20 ps apart, the spacing of the node
       transitions, so every step has the same offset from its nearest transition.
     - moderate
     - Eleven evenly spaced step times per oscillator period.
     - The ``codestep`` bench walks each step across eleven points of one period, each at its own
       measured phase, and fails when two measured step phases lie more than 2/11 of a cycle
       apart. Run outside signoff (schematic) it gave fine_short_pct 0.137, 0.122 and 0.157% and
       hop_short_pct 0.626, 0.442 and 0.546% at tt, ss and ff. At 12.6 to 16.4 CPU minutes a
       corner it stays out of the configuration, so fine_step_short and band_hop_short stay in
       ``signoff/pending``.

Review of the first loop
------------------------

These findings came from reading the netlists, RTL, benches and the logs and waveforms of a whole
CI run of the first transistor loop, with short decks and cycle models to show each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The aligning edge set R so that e in lock equalled the preset modulo a level, so the 0.4 UI
       preset and the default 0 both put lock inside a quantiser level (e80 was 0 in 98.5% of
       35,000 cycles, 6.7 ps rms at ss). The RTL test expected e80 = 0 there.
     - serious
     - R is aligned on the F = 1|2 boundary nearest V + 0.05 UI + preset, whatever F is on the
       aligning edge; the preset is whole UI and tenths.
     - ``test_loop_known_answers`` (alignment from each of the ten F values, e80 is +4 or -4 in
       lock and never 0), ``test_alignment_puts_lock_on_the_one_two_boundary``; jitter row of the
       model.
   * - R2
     - ``correction_ok`` read the first move of the RTL's fine code, so a reversed bank still
       scored 1.
     - serious
     - The figure comes from the phase error measured on the transistor waveform, which must fall
       by at least 0.1 UI over the judged cycles.
     - ``test_correction_growing_error_scores_zero``, ``test_correction_known_fall``,
       ``test_waveform_errors_see_a_growing_error_as_no_correction``; row correction_sign.
   * - R3
     - The behavioural dividers used fixed delays far from the transistors', and the ten
       transistor cycles spent four cycles on reset and alignment outside the lock band.
     - serious
     - Divider and flop delays measured on transistors at the corner; the transistor run starts in
       lock through the preset start and judges the aligning cycle and ten RUN cycles; each run
       prints its figures when it ends.
     - ``test_divider_delays_known_values`` and the loop bench at every corner (rows lock_corners,
       count_errors, correction_sign).
   * - R4
     - The slowest code runs at 2.577 GHz at ff, 0 C, above the 2.5 GHz of the range row.
     - serious
     - A larger band unit and a fine bank scaled to keep 1.7 band units.
     - The ``osc`` bench (every band at fine 0 and 255 at 0 and 105 C), built and run at tt;
       it stays out of the configuration until it fits its CPU share, so rows range_low,
       range_high and band_overlap stay in ``signoff/pending``. Ring decks outside signoff gave
       2.298 GHz at band 31, fine 255 at ff, 0 C and 5.820 GHz at band 0, fine 0 at ss, 105 C.
   * - R5
     - The ff transistor run stopped 27 ps into a reference edge: Newton failed where 50 ohm drove
       a bare gate of 0.35 fF.
     - serious
     - The reference is a pin with 50 fF of pad and ESD capacitance, and every stimulus reaches a
       gate through a source impedance and a load.
     - ``test_reference_pin_has_pad_capacitance``; loop bench at ff (rows lock_corners,
       count_errors, correction_sign). The ``codestep`` bench drives the code lines through the
       kit buffers from sources with an impedance and a load, with time points through each
       switch; the ``droop`` bench starts the whole top from its pin with the pad.
   * - R6
     - Ring inverters, the sampler's threshold reference and the div2 keepers use l=40n, a length
       the kit does not model.
     - serious
     - A long device is two stacked 20 nm gates.
     - The ring inverters, the sampler's threshold reference and the div2 keepers are two
       stacked 20 nm gates. Covered by the ``droop`` bench at every corner (row droop_stretch)
       and the ``osc`` bench, which waits for its CPU share (see R4).
   * - R7
     - The watchdog's flag reached lock through two CKR flops, which never clock once CKR stops.
     - serious
     - The flag in the wdclk domain clears lock directly and holds a loss-of-lock flag; only its
       release crosses into CKR; the sequencer aligns R again when CKR returns.
     - ``test_calibration_modes_and_watchdog``, ``test_lock_drops_while_ckr_is_stopped``, logic
       bench case ``ref_lost``.
   * - R8
     - The adaptive gain for a 100 us time constant fell below one LSB, and a 10 mV droop did not
       trip the hold, so 11.4% was made up at ss, FCW 20.
     - serious
     - The adaptive gain and integrator carry 32 fractional bits, the hold compares across the
       full 8-cycle average, and the integrator is saved at the onset and restored on recovery.
     - Logic bench cases ``adaptive_droop_10``, ``_20``, ``_35`` and the three hold cases; row
       adaptive_makeup.
   * - R9
     - About 60 ngspice processes shared the 8 cores, which doubled the cost of a device-step;
       CI would pass 2 hours.
     - serious
     - Every ngspice run takes one of eight slots shared by all benches, the long transistor runs
       first, ring transients are short, and each bench prints its CPU minutes from the process.
     - Slot tests in ``tests/test_benches.py``; CI time and per-bench CPU minutes in the run-time
       notes. The whole CI run with the droop and mismatch benches took 60.3 minutes, past the
       60 it must stay within; the read-out, model and loop benches stay over their shares and the
       osc and code-step benches are held out, listed in ``signoff/pending`` as cpu_shares.
   * - R10
     - The binary fine cells were sized against a fixed wire, so the step at a carry ran from
       0.06 to 1.99 LSB over the corners.
     - serious
     - Fine-bank weights scale with their own parasitics.
     - Every fine cell is n copies of one unit whose capacitor, switch, plate wire and holding
       resistor scale together. ``carry_steps`` in ``kayra/osc.py`` with its tests, printed by the
       ``osc`` bench. The fifth attempt, with each carry pair measured clear of the samplers'
       decisions, gave 0.959 to 1.086 mean steps at tt, ss and ff (105 C, osc bench run outside the
       configuration, schematic), inside 0.5 to 1.5; the doubled wires were last measured at tt
       (0.987 to 1.095, ring decks), see the attempts on unmet rows.
   * - R11
     - The tuning decks loaded each ring node with a 2-fin gate, where the next stage is the
       sampler's 8-fin input.
     - moderate
     - The real sampler, clocked at 250 MHz, on each node of every ring deck.
     - The ring decks of ``kayra/osc.py`` and the ``droop``, ``mismatch``, ``codestep`` and
       ``osc`` benches, which all load each node with the real sampler clocked at 250 MHz; the
       loop bench prints its own frequency against the tuning's.
   * - R12
     - The sigma-delta line of the jitter budget was 0.4 ps where a cycle model gives 1.13 ps.
     - moderate
     - The budget carries 1.1 ps for it.
     - The model bench prints the jitter with the sigma-delta on and off.
   * - R13
     - A write from FCW 10 to 20 must move the band by up to 12.6 band units.
     - moderate
     - An accepted write reruns the search, K and H, the gains and the alignment.
     - Logic bench cases ``fcw_step`` (10 to 20 and 20 to 10 on the ss and ff tables).
   * - R14
     - The run-time notes called elapsed time CPU time, counted 780 devices in the top, and the
       README gave two values for the retimer at ss.
     - moderate
     - CPU time from the process, the device count from the flattened netlist, one value a figure.
     - The run-time notes and the README.
   * - R15
     - The tt settling run corrected 0.4 UI slowly and peaked at 1.5 UI, and the ff transistor
       ring ran 0.26% slower than its tuning.
     - serious
     - Each run prints its own K and frequency at the preset code beside the values it was set
       from; the local fit no longer puts the period 0.64 ps long; the model starts from the
       measured frequency. The decks that set the preset code and K run the transistor run's own
       top, over whole reference periods, because the tuning deck lacked the loads on t0 and on
       REF and the ring runs about 0.9% slower while REF is high; the offset fell from -0.17 to
       -0.32% to +0.012 to +0.014% (loop bench at tt, ss and ff).
     - Loop bench figures at every corner; rows model_agreement and correction_sign, which held
       at tt, ss and ff in the whole CI run of commit f6295a1, and the rows transistor_fine_step
       and transistor_free_offset of the project's own.

Review of the corners
---------------------

These findings came from reading the netlists, RTL, model and benches with the logs of a whole CI
run, with short decks, model runs and logic cases to show each case. The findings on the logic and
the model (R18 to R23, R27) were taken with the logic and model repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With wire_c doubled the fastest code ran at 4.770 GHz at ss, 105 C, because each of the 31
       unit band cells is its own plate net and an off cell leaves most of its plate wire on the
       node.
     - serious
     - Five binary band cells of 1, 2, 4, 8 and 16 units, each one plate net.
     - Rows range_low, range_high and band_overlap of the ``osc`` bench at every corner and both
       temperature ends, in the configuration (fastest code 6.838 GHz at ss, 105 C in the CI run of
       commit d59b7fc); with the wires doubled a single run gave 6.33 GHz there, and ``make
       wireload`` was not rerun on the binary bank.
   * - R17
     - The retimer's MTBF at ss, 105 C, 5.0 GHz fell to 0.89 years with doubled wires.
     - serious
     - A third flop on the next falling edge of t0, with m0 one larger (2). Doubling the master's
       fins reached only 1.02e4 years, at the limit.
     - Row retimer_mtbf of the project's own (``readout`` bench, at least 1e4 years at every
       corner). At ss with doubled wires the bench gave 3.414 ps and 6.7e14 years (schematic,
       ``signoff sim``, outside CI).
   * - R18
     - The model's oscillator table missed codes between its fitted bands by 3.2% at tt, and the
       fit returned past its tolerance.
     - serious
     - A table with each measured band's own line (bands 0 to 4, 7, 8, 16 and 31 at fine 0 and
       255, at both temperature ends), interpolated between measured bands at each band's load
       in unit cells; a period fit that raises past its tolerance; K and H taken per band from
       the table.
     - ``test_convex_periods_fail_the_fit`` in ``tests/test_osc.py``; the model bench's check
       between bands, which fails the bench past 1% (five codes between the table's bands at
       the corner and both temperature ends): -0.54% at band 5, fine 77, 25 C at tt, -0.19% at
       the same code, 0 C at ss and -0.11% at band 15, fine 30, 0 C at ff in the whole CI run of
       commit 6ca52fe (schematic); the check's own tests in ``tests/test_model_bench.py``.
   * - R19
     - One H measured at the chosen band re-centres a hop at the fast end 6.4 codes wrong.
     - serious
     - H kept for each of the 31 band boundaries; the four around the chosen band measured at
       start-up, a boundary met beyond them taking its neighbour's H, and each boundary's H
       corrected after a hop across it by the integrator's move over 256 edges less that over
       the next 256. Hops act on the integrator's code, at most once in 64 edges.
     - Logic-bench cases ``hop_carries`` and ``hop_carries_deep``; ``drift_hop_ramp``; unit
       tests ``test_calibration_measures_four_boundaries_each_to_a_code`` and
       ``test_hop_correction_takes_up_a_wrong_h``; rows hop_ramp_phase and hop_ramp_lol of the
       model bench on tables with each band's own line, which peaked at 0.125, 0.414 and 0.107
       UI at tt, ss and ff with no loss of lock in the whole CI run of commit 6ca52fe (model).
       In the logic bench run on the merged tree (model, not schematic) the 20 mV ramp of
       ``hop_carries`` hopped once (8|9, re-centred -0.07 codes) where two hops are asked, and
       the 35 mV ramp of ``hop_carries_deep`` hopped 9 to 8 and 8 to 7, re-centred -0.10 and
       +1.06 codes against 1, and -0.04 and -0.07 codes after the correction windows; both
       misses stay listed (logic_failures in ``signoff/pending``).
   * - R20
     - Every attempt on the bandwidth used one fixed in-lock scale, while the detector gain spans
       3.4 to 16.4.
     - serious
     - Automatic loop-gain control in PLL-mode lock: a square-wave probe of 64 reference cycles
       added ahead of the quantiser as one-edge fine-code pulses of 2A/K through the
       sigma-delta, correlated with the PI correction, and a sign-sign LMS on the in-lock scale
       ``lock_scale``.
     - Rows bandwidth_low, bandwidth_high and phase_margin of the model bench at every corner
       and FCW, taken after the in-lock scale converges, with the converged scale of each FCW
       printed; logic-bench cases ``gain_converge_ss_10``, ``_ss_20``, ``_ff_10`` and
       ``_ff_20`` (RTL equal to the Python copy on every edge); ``tests/test_logic_gain.py``
       and the gain-control cases of ``tests/test_controller.py``. Attempt 4 on bandwidth_high
       in the attempts notes.
   * - R21
     - The bandwidth figure rested on a linearised detector gain, and the noise draws used the
       4 GHz period at every FCW.
     - serious
     - Noise draws in the period of each FCW's own code; the figure from the calibrated loop
       with the scale the LMS reached, checked by a swept modulation at a third of the in-lock
       wander at FCW 10 and 20; the cocotb bandwidth check on the in-lock gains after the
       Python copy's LMS converges.
     - ``tests/test_model_noise.py`` (ring wander per cycle at FCW 10 and 20 against its
       scaling with the period); the swept check of the model bench at FCW 10 and 20 printed
       beside the figure (``bw_check_pct`` and its lines); the cocotb ``bandwidth_check`` of
       the cold-lock and FCW-step cases, which misses at tt, FCW 15 with 1.84 MHz in the plant
       without device noise (a listed miss, logic_failures in ``signoff/pending``).
   * - R22
     - A reference lost during pull-in left the loop at the fastest code for good.
     - serious
     - From the first CKR edge after REF returns until the watchdog's release, P, I, the
       sigma-delta, hops, the loop-gain control and the sequencer are frozen; on release R is
       aligned
       again if lock was asserted at the stop and the search runs again otherwise; a fine code
       or e saturated for 256 edges outside lock restarts the search.
     - Logic-bench cases ``ref_lost_in_pull_in`` (REF stopped for 3 us at 30 points after an
       FCW write 13 to 17 in a 20 mV droop in adaptive mode on the ff table) and
       ``start_at_fastest_code``; ``test_codes_hold_from_the_first_edge_after_ref_returns``,
       ``test_a_stop_before_lock_starts_the_search_again`` and
       ``test_a_loop_stuck_at_the_rail_searches_again_after_256_edges``.
   * - R23
     - A supply step inside the calibration windows left K up to 61% wrong.
     - serious
     - The droop detector watches every 16-cycle calibration sub-window; a droop pauses the
       measurement and drops the round it fell in, and a lasting step or one found in the first
       round restarts the window.
     - Logic-bench cases ``calibration_in_droop_ss_9mv``, ``_ss_20mv``, ``_ff_9mv`` and
       ``_ff_20mv`` (FCW written 0.1 to 1.9 us into droops of 2 us, K within 5% of the
       table's); ``test_supply_step_pauses_the_calibration``.
   * - R24
     - range_low, range_high, band_overlap, fine_step_short and band_hop_short were judged by
       nothing in CI.
     - serious
     - The ``osc`` and ``codestep`` benches in the configuration within the CPU budget.
     - The five rows in ``signoff run`` at every corner of their rows.
   * - R25
     - Nothing judged how the ring settles after a code change, and the agreement row is circular
       for the ring.
     - serious
     - One hop of each band set held for 30 ns in ``codestep``; the model compared with the
       whole-top transistor run; the transistor run's fine step and free-running offset held as
       rows.
     - Rows hop_settle, transistor_fine_step, transistor_free_offset and transistor_agreement of
       the project's own.
   * - R26
     - The benches took 284 CPU minutes (392 with osc and codestep), about 200 minutes on 2 cores,
       with the slot count fixed at 8 and the model's workers outside the slots.
     - serious
     - Slots from the process's CPU affinity, every computing worker in a slot, the measured
       cuts, and 200 CPU minutes for every bench and fault.
     - The CPU minutes of each bench in the run-time notes, and the CI time. Slots and workers
       are done and tested. The CI run of commit d59b7fc took about 370 CPU minutes; after the
       cuts recorded in the attempts on the CPU budget the benches are still over 200, so
       cpu_shares stays in ``signoff/pending``.
   * - R27
     - A 20 mV droop stretches the period 4 to 6% less than a linear sensitivity says.
     - moderate
     - The droop stretch taken at 20 and 35 mV at three codes, with a linear and a square term
       through both depths.
     - ``test_droop_terms_pass_through_both_depths`` and
       ``test_droop_stretch_follows_both_depths_and_the_code`` in
       ``tests/test_model_plant.py``; at ss, 105 C, band 16, fine 0 the model bench measured
       4.506% at 20 mV and 8.320% at 35 mV, a ratio of 0.542, and the table gives 2.170% at 10
       mV (``signoff sim`` of the model bench, schematic).
   * - R28
     - The off-plate note named the wrong mechanism: the off switch's channel conducts near
       -0.3 V.
     - moderate
     - Each band switch takes its line through a gate opened by a window of its stage, open only
       while the stage's node is low, so a cell engages with its plate at 0 V and is released with
       no charge. A pMOS across each capacitor, the first choice, let the 16-unit cell pull a high
       node past the next stage's threshold and shortened one period by 8.6% on the hop 15 to 16
       at tt (short decks, schematic).
     - Row hop_settle of the ``codestep`` bench; row band_hop_short.
   * - R29
     - The sampler fault moved phase_dnl from 0.357 to 0.522 against 0.5, through one seed.
     - moderate
     - The input device of the sense amplifier drawn in the regular-threshold flavour. The
       mismatch bench's trip search reaches 100 mV from either rail, so the far trips are measured.
     - Fault sampler_input_flavour: dnl_lsb 0.744 over the ten seeds and 0.517 with no mismatch,
       against 0.356 and 0.100 without it (``signoff sim`` of the mismatch bench at tt on a copy,
       schematic, outside CI), and 0.794 after the mismatch bench's cuts (the same, commit
       b75dd43). The circuit fault on a model row is still open (``faults`` in
       ``signoff/pending``).
   * - R30
     - Loose ends: the walk's rounded step, an unused cost deck, a parser of signoff's verdicts,
       unnamed runs in the README, stale lines on R15 and lock_gain.
     - moderate
     - The walk step is the period over the point count, the cost deck is removed, the
       wire-load comparison prints signoff's own table as it is, and the records are corrected.
     - ``benches/readout.py``, ``benches/compare_runs.py``, the README, this table and the
       logic notes.

Review of the changed plan
--------------------------

These findings came from hand sums and a small cycle model of the changed plan. Those on the loop-gain
control and calibration (R31 to R34, R37, R38) were taken with the logic and model repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - A scale on every quantiser level slows every real error, so a hop peaked at 1.70 UI.
     - serious
     - The scale on the two quantiser levels around the lock point only, with e -
       sign(e)·0.05·(1 - scale) beyond, so KP and KI stay the normal setting's for a real
       error.
     - Rows ramp_phase, hop_ramp_phase and hop_ramp_lol of the model bench with the loop-gain
       control running; ``test_in_lock_scale_maps_the_error`` and
       ``test_mapped_error_known_answer``.
   * - R32
     - A target on the correlation of e cannot hold the loop gain.
     - serious
     - The probe's sign correlated with the loop's own correction in UI (the PI output), with
       the target 0.88 normalised to 4A a period.
     - Rows bandwidth_low and bandwidth_high after convergence at every corner and FCW; the
       ``gain_converge`` logic-bench cases on the ss and ff tables.
   * - R33
     - One H a direction misses across binary band carries by about 23 codes.
     - serious
     - H for each band boundary, measured around the chosen band and corrected after each hop.
     - Logic-bench cases ``hop_carries`` and ``hop_carries_deep`` (a 1-bit and a 4-bit carry,
       see R19); ``test_boundary_check_catches_swapped_boundaries``.
   * - R34
     - Restarting only the disturbed K window spoils the pair.
     - serious
     - Fine 64, fine 192 and the four neighbouring bands interleaved round by round in one
       window, 256 cycles each, so K and H see the same supply; a step drops the round or
       restarts the window.
     - Logic-bench cases ``calibration_in_droop_*`` (9 and 20 mV on the ss and ff tables);
       ``test_without_the_detector_the_step_corrupts_h``.
   * - R35
     - The CPU table had no margin and did not price its faults.
     - serious
     - Faults priced by the benches they rerun, each share from a measured short deck.
     - The CPU minutes of each bench and fault in the run-time notes and the attempts on the CPU
       budget; the shares are not met (cpu_shares in ``signoff/pending``).
   * - R36
     - On the hop 15 to 16 the band bank can pass through band 0 if the four small cells release
       first.
     - moderate
     - Each band buffer sized to its cell so that the engaging edge leads.
     - Row band_hop_short of the ``codestep`` bench at the 15 to 16 hop.
   * - R37
     - The probe would walk the scale in adaptive mode.
     - moderate
     - The probe and its LMS run only in PLL-mode lock on the normal setting, and the scale is
       frozen elsewhere, in a droop hold and while the loop is frozen after a lost reference.
     - Logic-bench case ``adaptive_droop_35mv`` (the scale steps in PLL-mode lock, then no step
       and no probe cycle in adaptive mode through the droop); the adaptive rows of the model
       bench.
   * - R38
     - At a 128-cycle probe period the correlation peaks at the design point.
     - moderate
     - A 64-cycle probe period with the target 0.88.
     - The model bench's swept check at FCW 10 and 20 with the fitted margin, the converged
       scales it prints, and the jitter row with the probe running, with its breakdown and the
       probe held off.
   * - R39
     - The loop bench's windows were fixed in nanoseconds, so at FCW 12 its start deck found three
       t0 edges where it needs four.
     - moderate
     - Windows in ring periods and reference cycles of the FCW the bench runs.
     - ``make loop_fcw`` runs the loop bench at FCW 10 and 20 at tt.
   * - R40
     - Fine lines reach every stage at once, band cells a cycle later, so the hop 7 to 8 cut a
       period 4.27% at ss, 0 C.
     - serious
     - Fine cells take the band cells' window.
     - Row band_hop_short_cold; code-step hops at 160 phases.
