Doubled wire loads
==================

Nothing analog is drawn on this kit, so every local net carries an estimated wire load, the
parameter ``wire_c`` (0.15 fF in each corner of the configuration). The study reruns the
transistor rows with it doubled to 0.3 fF and sets the figures side by side. Every figure below is
schematic.

Commands
--------

``make wireload`` runs each transistor bench of the configuration as is and with
``--at wire_c=3e-16`` through ``benches/compare_runs.py``. Here the as-is figures were taken from
whole CI runs instead of being run again (``--base-values``), and the benches ran a few at a
time beside other work::

    KAYRA_SLOTS=2 KAYRA_SLOT_FOLDER=$PWD/build/wl/slots build/venv/bin/python \
        benches/compare_runs.py --at wire_c=3e-16 --base-values CI_VALUES \
        --bench droop --bench mismatch --jobs 2

and the same with ``--bench readout --corner C`` a corner at a time. The droop, mismatch and
read-out figures as is come from the whole CI run of commit 36af308, whose ring and read-out blocks
are the ones here. The osc and codestep benches are outside the configuration; they ran directly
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
     - tt
     - 0 of 300
     - 0 of 300 (retimer tau 2.313 ps, MTBF 6.6e11 years)
     - 0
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

Every row held with the wires doubled except range_high at ss and 105 C, which fell to
4.771 GHz against at least 5.0 GHz: the fastest code lost 17% at tt, because each band and fine
cell carries its own plate wire, so doubling ``wire_c`` doubles the load that every off cell leaves
on the node. The slowest code hardly moved, since there the switched capacitors dominate. The
carries were not measured with the wires doubled by the osc bench: its carry schedule, placed
from the as-is tuning line, found no repeated edge in its first window on the slower ring, and
the run printed that failure. The ring decks of the fourth carry attempt gave 0.987 to 1.095 mean
steps at tt with the wires doubled.
