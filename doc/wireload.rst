Doubled wire loads
==================

Nothing analog is drawn on this kit, so every local net carries an estimated wire load, the
parameter ``wire_c`` (0.15 fF in each corner of the configuration). The study reruns the
transistor rows with it doubled to 0.3 fF and sets the figures side by side. Every figure below is
schematic.

The runs below were made before the band bank became five binary cells and the retimer gained its
third flop, and have not been repeated on the present design. On the present design two benches
were run with the wires doubled (``signoff sim`` outside CI, schematic): the osc bench at ss and
105 C put the fastest code at 6.33 GHz (5.35 GHz planned, 5.0 GHz in the specification) with the
least band overlap at 41.6% and the fine carries at 0.969 to 1.044 mean steps, and the read-out
bench at ss gave no count error, a regeneration constant of 3.414 ps and an MTBF of 6.7e14 years.

Commands
--------

``make wireload`` runs each transistor bench of the configuration as is and with
``--at wire_c=3e-16`` through ``benches/compare_runs.py``. Here the as-is figures were taken from
whole CI runs instead of being run again (``--base-values``), and the benches ran a few at a
time beside other work::

    KAYRA_SLOTS=2 KAYRA_SLOT_FOLDER=$PWD/build/wl/slots build/venv/bin/python \
        benches/compare_runs.py --at wire_c=3e-16 --base-values CI_VALUES \
        --bench droop --bench mismatch --jobs 2

and the same with ``--bench readout --corner tt`` (as-is rows from the whole CI run of commit
36af308) and, with those of commit f6295a1, ``--bench readout --corner ss,ff --jobs 3`` and
``--bench loop --jobs 5``. The droop and mismatch figures as is come from the run of commit
36af308, whose ring and read-out blocks are the ones here, the loop's from that of f6295a1. The osc and codestep benches are outside the configuration; they ran directly
with a header whose ``wire_c`` is 0.3 fF::

    SIGNOFF_HEADER=tt_105_wire2.sp SIGNOFF_CORNER=tt SIGNOFF_TEMP=105 KAYRA_KIT_CELLS=build/ring/kit \
        build/venv/bin/python benches/osc.py

Figures
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - As is
     - wire_c doubled
     - Limit
   * - droop_stretch
     - tt, ss, ff
     - 6.15, 7.41, 5.50%
     - 6.93, 7.60, 5.64%
     - at least 3%
   * - phase_dnl
     - tt (ss, ff)
     - 0.357 LSB (0.358, 0.370 from the crossings' as-is runs)
     - 0.348 LSB (0.349, 0.359)
     - at most 0.5 LSB
   * - readout_errors
     - tt, ss, ff
     - 0, 0, 0 of 300
     - 0, 0, 0 of 300
     - 0
   * - retimer tau and MTBF at 5.0 GHz (no row)
     - tt, ss, ff
     - 2.007, 2.797, 1.624 ps; 2.8e18, 1.95e6, 7.4e28 years
     - 2.313, 3.530, 1.843 ps; 6.6e11, **0.89**, 5.1e21 years
     -
   * - lock_corners, model_agreement
     - tt, ss, ff
     - 1, 1, 1; 7.7, 7.1, 7.7%
     - 1, 1, 1; 7.7, 7.1, 7.4%
     - at least 1; at most 20%
   * - count_errors, correction_sign
     - tt, ss, ff
     - 0, 0, 0 of 11; 1, 1, 1
     - 0, 0, 0 of 11; 1, 1, 1
     - 0; at least 1
   * - range_high (osc)
     - tt at 0 and 105 C; ss at 105 C
     - 8.078, 7.234; 5.816 GHz
     - 6.725, 6.052; **4.771 GHz**
     - at least 5.0 GHz
   * - range_low (osc)
     - tt at 0 and 105 C; ss at 105 C
     - 1.526, 1.408; 0.929 GHz
     - 1.525, 1.406; 0.928 GHz
     - at most 2.5 GHz
   * - band_overlap (osc)
     - tt at 0 and 105 C; ss at 105 C
     - 54.5, 54.3; 55.0%
     - 52.8, 52.5; 53.2%
     - at least 30%
   * - fine_step_short, band_hop_short (codestep)
     - tt
     - 0.137, 0.626%
     - 0.185, 0.661%
     - at most 3%

Every row of the configuration held with the wires doubled, and so did the rows of the osc and
codestep benches except range_high at ss and 105 C. At ff every slice of the read-out walk stopped
with a time step too small at its 3.4 ps step and ran through at 2.8 ps, the bench's second try;
at ss the walk ran through at 3.5 ps. The retimer's first flop regenerates more slowly with the heavier wires, and at ss its
MTBF at 5.0 GHz fell from 1.95e6 years to 0.89 years. No row of the specification judges it, but
a retimer that fails about once a year at the slow corner is not acceptable in a product; its
first flop needs more drive against its load.

range_high at ss and 105 C fell to
4.771 GHz against at least 5.0 GHz: the fastest code lost 17% at tt, because each band and fine
cell carries its own plate wire, so doubling ``wire_c`` doubles the load that every off cell leaves
on the node. The slowest code hardly moved, since there the switched capacitors dominate. The
carries were not measured with the wires doubled by the osc bench: its carry schedule, placed
from the as-is tuning line, found no repeated edge in its first window on the slower ring, and
the run printed that failure. The ring decks of the fourth carry attempt gave 0.987 to 1.095 mean
steps at tt with the wires doubled.
