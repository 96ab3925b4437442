Simulation cost
===============

We measured the cost of ngspice on ASAP7 before sizing any bench, because it decides how the
transistor rows can be run.

Ring deck
---------

The deck ``benches/cost.sp`` runs the first-cut ring (235 BSIM-CMG devices, band 16, fine 128)
for 2 ns at tt with trap integration and a 1 ps maximum step, through
``signoff sim signoff/kayra.toml cost --corner tt`` (schematic). One run on this 8-core machine,
with other simulations sharing it, gave:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Time points (1 ps maximum step)
     - 2013
   * - Newton iterations
     - 5801 (2.9 a step)
   * - CPU time of the transient
     - 9.7 s (14.3 s in a second run on a busier machine)
   * - Cost per device-iteration
     - 7.1 us
   * - Cost per device-step
     - 20 us (30 us on the busier machine)
   * - Cost per simulated nanosecond, ring alone
     - 4.8 s

An earlier hand run of a bare five-inverter ring (10 devices) gave 28 us per device-step, because
of the fixed cost of each step.

Closed loop on transistors
--------------------------

The whole top holds about 780 devices: the ring (235), 43 kit buffers on the code lines (258), the
counter and read-out register, five samplers, the divider, the retimer, the receiver and the output
buffer. At 20 us per device-step that is 16 ms a step. Settling from a 0.4 UI error and then a
command-word step to 16.25 at the 10 MHz setting takes about 0.3 us, with 20 reference cycles
of lock to show, so the whole top needs at least 300,000 steps at 1 ps. That is about 80 minutes a
corner, and twice that with a margin for the step count, so it passes 30 minutes.

The ``loop`` bench therefore uses the two-run form of the specification at every corner:

- a settling run with a behavioural ring and behavioural dividers, fitted to the ring's own bench
  at that corner, with the receiver, the five samplers and the retimer on transistors and the RTL
  in ``d_cosim``. It gives ``locked``.
- ten reference cycles of the whole transistor top, started from the codes for 4.0 GHz with a
  0.4 UI preset phase error. It gives ``count_errors`` and ``correction_ok``.

Each figure names its run in the bench's log.

Bench run times
---------------

The benches were first run at tt with ``signoff sim``, the loop and read-out benches side by side on
the 8 cores (schematic):

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time
   * - ``loop``: ten tuning codes, one transient each, side by side
     - about 3 minutes
   * - ``loop``: settling run, 92 reference cycles at a 3 ps maximum step
     - 17 minutes
   * - ``loop``: whole transistor top, ten reference cycles at a 3 ps maximum step
     - 22 minutes, beside the settling run
   * - ``loop`` in all
     - 26 minutes
   * - ``readout``: tuning, 16 slices of the REF walk on 8 workers, retimer regeneration
     - 16 minutes

The whole top costs about 30 s of CPU a simulated nanosecond, and the settling run about 2 s. The
read-out slices cost about 5.5 s a nanosecond at a 3 ps maximum step, 40% less than at 2 ps. Each
bench starts its simulations side by side, so a whole sign-off run, with both benches at three
corners, keeps all 8 cores busy for most of its length.

A whole ``.ci/run`` in a clean clone on this 8-core machine took 3313 s (55 minutes): about 3
minutes for the environment and the tests, and 54 minutes for ``signoff run``. In that run the
loop bench's settling and transistor runs took 1996 s and 2549 s at tt and 2030 s and 1904 s at
ss, side by side with the read-out benches. That is more than the 30 minutes CI aims at, and well
inside its 120-minute limit. The read-out slices and the transistor runs are the parts to shorten.
