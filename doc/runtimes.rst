Simulation cost
===============

CPU time decides how the transistor rows are run, so every bench prints its own CPU minutes,
taken from the kernel's figures for its processes and their ngspice children. ngspice's own
"Total analysis time" and ``rusage totaltime`` are elapsed time on this build and are not used.

Whole top
---------

The whole transistor top holds 1042 devices: the ring (235), the counter and read-out register
(322), five samplers (140), the retimer (42), the divider (33), the output buffer (8), the receiver
(4) and 43 kit buffers on the code lines (258, six transistors each). The count was taken from the
flattened netlists of ``spice/`` and the kit's cell netlist.

At 20 to 30 us of CPU a BSIM-CMG device-step on a quiet machine, settling from a phase error and
then a command-word step at the 10 MHz setting would take the whole top past 30 minutes a corner,
so the ``loop`` bench uses the two-run form at every corner: a settling run with a behavioural ring
and behavioural dividers fitted to their transistor benches at that corner, and eleven reference
cycles of the whole transistor top started in lock.

The first cost deck (``benches/cost.sp``, the ring alone for 2 ns at tt) gave 4.8 s of elapsed
analysis time a simulated nanosecond with other runs sharing the machine. That figure is elapsed
time, not CPU time.

Sharing the cores
-----------------

``signoff run`` starts every bench at every corner at once. Each ngspice run takes one of eight
slots under ``build/slots`` (taken with ``flock``), shared by every bench, and the transistor runs
of the loop bench take theirs first. Each run is single-threaded.

Bench CPU time
--------------

The figures below come from single-bench runs at one corner with ``signoff sim`` while the other
benches were being built on the same machine (schematic, the model rows from the model on
schematic tables). The whole CI run is in the next section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU minutes
     - Share in the plan, all corners
   * - ``loop`` (tuning, delays, settling run 19.4, transistor run 23.4)
     - tt
     - 62.6
     - 110
   * - ``loop`` (settling run 18.0, transistor run 20.6)
     - ff
     - 54.1
     -
   * - ``model`` (ring transients 21.9 at ss, noise 3.9, cycle model about 11.7)
     - tt, ss, ff
     - 36.7, 37.7, 28.7
     - 45
   * - ``logic`` (26 cocotb cases and the reset test)
     - none
     - 2.6
     - 15 with the flow
   * - ``readout`` (two 2.5 GHz slices of sixteen)
     - tt
     - 6.8 and 6.4 each
     - 60

The loop and model benches are each about 1.7 and 2.4 times their shares, and the read-out bench
at that slice cost needs about 70 CPU minutes a corner against 20. The ring transients of the
tuning and the tables cost 50 to 65 s a code since every ring deck carries the real samplers and
measures one cycle on each side of a reference edge.

Ring shortcut
-------------

Every ring deck settles for two cycles and then measures one cycle on each side of a reference
edge at a maximum step of a sixtieth of the period. ``make ring_check`` compares that with 2 ps runs
over two reference periods. At tt (schematic) the shortcut read the frequency 0.125% high at band 0,
fine 0, 0.120% low at band 16, fine 128 and 0.133% low at band 31, fine 255, for 145 s of CPU
against 702 s. The check has not been run at ss and ff.

Whole CI run
------------

One ``.ci/run`` in a clean clone with an empty HOME on this 8-core machine took 4558 s (76 minutes):
about 4 minutes for the environment and 602 tests, 72 minutes for the spec check of ``signoff run``
and 134 s for the logic fault. Each bench's CPU minutes, as it
printed them (schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan
   * - ``loop``
     - 57.4
     - 50.1
     - 55.6
     - 163.1
     - 110
   * - ``readout``
     - 92.4
     - 90.1
     - 87.9
     - 270.4
     - 60
   * - ``model``
     - 34.5
     - 39.8
     - 27.8
     - 102.1
     - 45
   * - ``logic``
     - 2.1
     -
     -
     - 2.1
     - 15 with the flow

The run took far longer than the 60 minutes CI must stay within, and the shares of the plan are
missed by the read-out bench (4.5 times), the model bench (2.3 times) and the loop bench (1.5
times). The eight shared slots kept the machine at a load near 8, and the transistor runs of the
loop bench started as soon as their tuning had run. The read-out walk (sixteen slices of the
read-out blocks on transistors a corner, about 6 CPU minutes each) and the ring transients with the
real sampler load (50 to 65 s a code) are the parts to shorten. This stands in ``signoff/pending``
as ci_time.
