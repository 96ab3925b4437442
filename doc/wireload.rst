Doubled wire loads
==================

Nothing analog is drawn on this kit, so every local net carries an estimated wire load, the
parameter ``wire_c`` (0.15 fF in each corner of the configuration). The study reruns the
transistor rows with it doubled to 0.3 fF and sets the figures side by side. Every figure below is
schematic.

The study was rerun on the present design (five binary band cells, the three-flop retimer) with
the benches as cut for CPU. Every row of the configuration held with the wires doubled.

Commands
--------

``make wireload`` runs each transistor bench of the configuration as is and with
``--at wire_c=3e-16`` through ``benches/compare_runs.py``. Here the as-is figures were taken from
the whole CI run of commit 8a8458b, whose circuits are those of this run, instead of being run
again (``--base-values``), and the six benches ran at once, each at its three corners, on the
shared slots of the 8-core machine::

    build/venv/bin/python benches/compare_runs.py --bench BENCH --at wire_c=3e-16 \
        --base-values CI_VALUES --out build/wireload/BENCH --jobs 8

on commit 22940b9 for every bench. The osc run at tt and 0 C stopped (see the design failures)
and was run again on commit 959ab73 with ``--bench osc --corner tt``, whose rerun of a stopped
part at half the step it needed. The benches of 22940b9 and 959ab73 differ only there.

Figures
-------

All figures are schematic. The as-is column is the CI run of commit 8a8458b, whose benches
preceded the cuts of the CPU budget, so small moves between the columns also carry those cuts
(the loop bench's plate start moved the transistor rows, and the droop deck's start moved the
least droop stretch by about 0.3 points, both in the design failures).

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - As is
     - wire_c doubled
     - Limit
   * - range_high (osc)
     - tt, ss, ff at 105 C
     - 8.346, 6.838, 9.82 GHz
     - 7.803, 6.326, 9.283 GHz
     - at least 5.0 GHz
   * - range_high (osc)
     - tt, ss, ff at 0 C
     - 9.37, 7.68, 11.00 GHz
     - 8.739, 7.082, 10.379 GHz
     - at least 5.0 GHz
   * - range_low (osc)
     - tt, ss, ff at 0 C
     - 1.519, 0.998, 2.286 GHz
     - 1.518, 0.996, 2.281 GHz
     - at most 2.5 GHz
   * - band_overlap (osc), least of both temperatures
     - tt, ss, ff
     - 48.7, 50.4, 46.1%
     - 39.0, 41.9, 34.3%
     - at least 30%
   * - fine carries at 105 C (osc, no row)
     - tt, ss, ff
     -
     - 0.953 to 1.015, 0.962 to 1.013, 0.943 to 1.007 mean steps
     - 0.5 to 1.5 (plan)
   * - fine_step_short (codestep)
     - tt, ss, ff
     - 0.104, 0.114, 0.070%
     - 0.107, 0.120, 0.072%
     - at most 3%
   * - band_hop_short (codestep)
     - tt, ss, ff
     - 1.622, 1.412, 1.406%
     - 2.370, 1.659, 1.770%
     - at most 3%
   * - hop_settle (codestep)
     - tt, ss, ff
     - 0.0040, 0.0016, 0.0044%
     - 0.0116, 0.0017, 0.0065%
     - at most 0.1%
   * - droop_stretch
     - tt, ss, ff
     - 6.536, 7.26, 5.153%
     - 6.334, 7.051, 5.175%
     - at least 3%
   * - phase_dnl (mismatch)
     - tt (ss, ff)
     - 0.341 LSB
     - 0.332 (0.339, 0.352) LSB
     - at most 0.5 LSB
   * - readout_errors
     - tt, ss, ff
     - 0, 0, 0
     - 0, 0, 0
     - 0
   * - retimer_mtbf
     - tt, ss, ff
     - 7.7e51, 5.4e25, 1.5e71 years
     - 7.4e36, 6.7e14, 2.0e56 years
     - at least 1e4 years
   * - lock_corners, count_errors, correction_sign
     - tt, ss, ff
     - 1, 0, 1 at each
     - 1, 0, 1 at each
     - at least 1; 0; at least 1
   * - model_agreement
     - tt, ss, ff
     - 7.1, 7.1, 7.1%
     - 7.7, 7.4, 7.4%
     - at most 20%
   * - transistor_fine_step
     - tt, ss, ff
     - 0.967, 0.912, 1.029
     - 1.014, 1.013, 1.003
     - 0.8 to 1.25
   * - transistor_free_offset
     - tt, ss, ff
     - 0.078, 0.092, 0.083%
     - 0.076, 0.081, 0.050%
     - within 0.1%
   * - transistor_agreement
     - tt, ss, ff
     - 14.8, 21.6, 7.4%
     - 13.3, 13.5, 7.6%
     - at most 20%

The fastest code loses about 7% with the wires doubled, because every band and fine cell carries
its own plate wire, and it still reaches 6.33 GHz at ss and 105 C against the 5.35 GHz the plan
asks for there. The least overlap falls by about 10 points at the band 15 to 16 carry and keeps 4
points of margin at ff. The retimer's regeneration constant grows from 2.86 to 3.41 ps at ss, and
its MTBF at 5.0 GHz stays above 1e14 years. The band hop at tt reads 2.37% against 3%, the
least margin in the study. The transistor agreement at ss, 21.6% in the as-is run, was the deck's
charged plates rather than the wires.

The CPU of the doubled runs was 33 to 36 minutes a corner for the loop bench, 22.9 to 24.3 for
the read-out bench, 15.4 to 17.2 for the code-step bench and 1.3 to 1.7 for droop and mismatch.
