Crossings
=========

The corners of the configuration hold process, supply and temperature together. The crossings put
each block's shortest bench where two of them pull apart: slow transistors at 0 C, fast transistors
at 105 C on the lowest supply of 0.665 V, and the passives against the transistors. The corners
themselves give the capacitors the spread that slows each one further (``cap_scale`` 1.15 at ss,
0.85 at ff), so the crossings turn it round: 0.85 at ss and 1.15 at ff. Every figure below is
schematic.

The droop, mismatch and read-out runs below were made before the band bank became five binary
cells and the retimer gained its third flop, and have not been repeated on the present design.
The code-step bench runs at slow transistors and 0 C in the configuration itself.

Commands
--------

The droop and mismatch benches ran through ``make crossings`` with only those two benches::

    KAYRA_SLOTS=1 KAYRA_SLOT_FOLDER=$PWD/build/crossings/slots \
        make crossings CROSSING_BENCHES="--bench droop --bench mismatch"

which runs each bench as is and with the change, through ``benches/compare_runs.py``. The
read-out bench ran only with the change, its as-is figures taken from the whole CI run of commit
36af308, whose read-out blocks and ring are the ones here::

    KAYRA_SLOTS=3 KAYRA_SLOT_FOLDER=$PWD/build/xro/slots \
        build/venv/bin/python benches/compare_runs.py --corner ss --at temp=0 \
        --base-values CI_VALUES --bench readout --jobs 3

and the same with ``--corner ff --at temp=105 --at vdd=0.665``, ``--corner ss --at cap_scale=0.85``
and ``--corner ff --at cap_scale=1.15``. The mismatch bench's row is judged at tt only in the
configuration; here it ran at the crossing's corner with the same ten seeds.

Droop and mismatch
------------------

.. list-table::
   :header-rows: 1

   * - crossing
     - droop_stretch, as is
     - droop_stretch, crossed
     - phase_dnl, as is
     - phase_dnl, crossed
   * - ss, 0 C
     - 7.41%
     - 8.09%
     - 0.358 LSB
     - 0.326 LSB
   * - ff, 105 C, 0.665 V
     - 5.50%
     - 6.46%
     - 0.370 LSB
     - 0.397 LSB
   * - ss, cap_scale 0.85
     - 7.41%
     - 7.30%
     - 0.358 LSB
     - 0.365 LSB
   * - ff, cap_scale 1.15
     - 5.50%
     - 5.54%
     - 0.370 LSB
     - 0.365 LSB

Every crossing met both rows (droop_stretch at least 3%, phase_dnl at most 0.5 LSB). The worst
DNL came from seed 7 in every case. The as-is runs gave the figures of the whole CI run again,
to the last digit. Each crossed run took 2.4 to 4.9 CPU minutes.

Read-out
--------

.. list-table::
   :header-rows: 1

   * - crossing
     - readout_errors, as is
     - readout_errors, crossed
     - retimer tau
     - MTBF
     - CPU minutes
   * - ss, 0 C
     - 0 of 300
     - 0 of 300, every slice rerun at 2.9 ps (see below)
     - 2.285 ps
     - 6.9e11 years
     - 49.9
   * - ff, 105 C, 0.665 V
     - 0 of 300
     - 0 of 300
     - 2.143 ps
     - 7.5e16 years
     - 48.2
   * - ss, cap_scale 0.85
     - 0 of 300
     - 0 of 300
     - 2.813 ps
     - 2.7e6 years
     - 45.3
   * - ff, cap_scale 1.15
     - 0 of 300
     - 0 of 300
     - 1.637 ps
     - 2.3e28 years
     - 46.0

At ss and 0 C the read-out bench stopped: every slice of the walk ended with a time step too small
at node ref_in, at 0.54 to 17.6 ns into its run, at the walk's 3.5 ps maximum step. The same
first slice ran through its first 3 ns at 3.0 and 2.5 ps. The bench was mended: a slice that stops
so now runs once more at 0.85 times the step (2.9 ps), and says so. Run again after the mend, all
five slices stopped at 3.5 ps and ran through at 2.9 ps, and the crossing met readout_errors.

Every crossing met every row of the droop, mismatch and read-out benches.

Code step
---------

The code-step bench runs at ss, 0 C, 0.665 V with the slow corner's capacitors (``cap_scale``
1.15) in every ``signoff run``, as row band_hop_short_cold (at most 3%). In the whole CI run of
commit fea67a7 it read 2.023%, on the hop from band 7 to 8 with its re-centre, with fine steps at
most 0.116% and the held hops settled to 0.090% by their second period (schematic). The other three
crossings were not run with this bench.
