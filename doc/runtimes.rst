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

The figures below come from single-bench runs at one corner with ``signoff sim`` while other
benches ran on the same machine, at a load of 5 to 8 (schematic, the model rows from the model on
schematic tables), after the changes that cut each bench's time. The whole CI run is in the next
section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU minutes
     - Share in the plan, all corners
   * - ``loop`` (coarse tuning 3.2, whole-top aim and local decks 6.4, delays 1.7, settling run
       11.5, transistor run 17.5 at tt)
     - tt, ss, ff
     - 40.4, 43.1, 36.2
     - 110
   * - ``readout`` (shapes 1.6, walk at 2.5 GHz 39.8, walk at 5.0 GHz 11.0, retimer 2.6 at tt)
     - tt, ss
     - 55.0, 54.6
     - 60
   * - ``model`` (table decks 9.0, ISF 1.9, cycle model 6.3 at tt)
     - tt, ss
     - 17.3, 19.5
     - 45
   * - ``logic`` (26 cocotb cases and the reset test)
     - none
     - 2.1
     - 15 with the flow

What was cut: the read-out bench takes its two codes from the corner's tuning line with one shape
run each instead of ten tuning transients, and a reference cycle holds four ring cycles and the
walk's stride instead of five or six; the model bench runs each table code in its own deck at that
code's step; the loop bench tunes coarsely on four codes and sets its code and K on two whole-top
decks, and its runs are shorter.

The read-out bench stays about 2.7 times its share. Its walk is 300 reference cycles of at least
4.25 ring cycles, about 425 ns of the read-out blocks on transistors (423 devices), and every time
point of it sits at the 3 ps maximum step with 3.8 Newton iterations a point, about 7 s of CPU a
simulated nanosecond at 5.0 GHz. Larger steps stopped the deck at the first REF edge (see the
design failures), and looser tolerances saved 2 to 4%. Reaching the share would take a device-step
about three times cheaper or fewer walk points, which the check does not allow. The model bench
is 10 to 30% over its share; about 70% of its cycle model's time is the bit-true controller.

Ring shortcut
-------------

Every ring deck settles for two cycles and then measures one cycle on each side of a reference
edge at a maximum step of a sixtieth of the period. ``make ring_check`` compares that with 2 ps runs
over two reference periods. At tt (schematic) the shortcut read the frequency 0.125% high at band 0,
fine 0, 0.120% low at band 16, fine 128 and 0.133% low at band 31, fine 255, for 145 s of CPU
against 702 s. The check has not been run at ss and ff.

Read-out shortcut
-----------------

``make readout_check`` compares the read-out bench's shortcuts with its former settings at tt
(schematic, a development header outside signoff, 29.5 CPU minutes). The code taken from the
tuning line gave the ring stand-in's edge within 0.31 ps, its tap delay within 0.07 ps and its tap
edge within 0.07 ps of the code from the ten-code fit. At four walk points a target, the reference
period of four ring cycles and the stride read the same F, the same m and the same phase error as
the former period of five or six cycles, with CKR within 0.033 ps. The check has not been run at ss
and ff.

Whole CI run
------------

One ``.ci/run`` in a clean clone with an empty HOME on this 8-core machine took 3381 s (56
minutes): about 3 minutes for the environment and 724 tests, 52.7 minutes for the spec check of
``signoff run`` and 135 s for the logic fault. Each bench's CPU minutes, as it printed them
(schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan
   * - ``loop``
     - 45.5
     - 45.1
     - 47.5
     - 138.2
     - 110
   * - ``readout``
     - 56.7
     - 60.4
     - 58.4
     - 175.4
     - 60
   * - ``model``
     - 23.6
     - 25.2
     - 20.9
     - 69.7
     - 45
   * - ``logic``
     - 2.3
     -
     -
     - 2.3
     - 15 with the flow

The run stays within the 60 minutes CI must keep to, but the shares of the plan are still missed
by the read-out bench (2.9 times), the model bench (1.5 times) and the loop bench (1.3 times);
this stands in ``signoff/pending`` as cpu_shares. In the loaded run the loop bench's settling run
took about 950 s of CPU a corner against 692 s alone, and the model bench's two cycle-model
workers a corner run beside the eight ngspice slots, so the load rose to about 11 while they ran.
The read-out slices, which take their slots first, held back the loop bench's tuning, and the loop
bench's transistor runs began about 35 minutes into the spec check. The run before it, with the
former benches, took 4558 s (76 minutes), with 270, 163 and 102 CPU minutes for the read-out, loop
and model benches.
