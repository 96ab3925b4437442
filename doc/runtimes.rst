Simulation cost
===============

CPU time decides how the transistor rows are run, so every bench prints its own CPU minutes,
taken from the kernel's figures for its processes and their ngspice children. ngspice's own
"Total analysis time" and ``rusage totaltime`` are elapsed time on this build and are not used.

Whole top
---------

The whole transistor top holds 1064 devices: the ring (245), the counter and read-out register
(322), five samplers (150), the retimer (42), the divider (35), the output buffer (8), the receiver
(4) and 43 kit buffers on the code lines (258, six transistors each). The count was taken from the
flattened netlists of ``spice/`` and the kit's cell netlist. The ring also holds 435 capacitors and
215 plate-holding resistors.

At 20 to 30 us of CPU a BSIM-CMG device-step on a quiet machine, settling from a phase error and
then a command-word step at the 10 MHz setting would take the whole top past 30 minutes a corner,
so the ``loop`` bench uses the two-run form at every corner: a settling run with a behavioural ring
and behavioural dividers fitted to their transistor benches at that corner, and eleven reference
cycles of the whole transistor top started in lock.


Sharing the cores
-----------------

``signoff run`` starts the bench commands eight at a time, in the order of the rows. Each ngspice
run takes a slot under ``build/slots`` (taken with ``flock``), shared by every bench, in four
priorities. There is one slot for each core the process may run on (its CPU affinity), so a
machine with 2 cores runs two at once; ``KAYRA_SLOTS`` sets another count for a run by hand, and a
count that is not a whole number of at least 1 stops the run. Every Python worker that computes
takes a slot from the same files, so the model bench's cycle-model cases no longer run beside a
full set of ngspice runs. In an earlier CI run they took none, and eight ngspice runs at 50 to
69% of a core each ran beside four model workers.

The loop bench's tuning and start decks take their slots first, because its two longest runs wait
on them. The short decks of every bench come next, and the model's cycle cases, of a minute or
less of CPU each, go with them: the droop and mismatch benches must end within their 30 minutes,
and the read-out walk waits on its short decks. The loop's settling and transistor runs, the
longest single runs at 17 to 23 CPU minutes, follow, and the read-out walk comes last, its slices
of about six minutes filling the cores to the end. The cycle cases first took their slots with the
long runs, and on a machine shared with other work, where short decks kept arriving, they waited
over 20 minutes without one. In the CI run before
this order the long runs came second and the short decks last; there the model bench's table
decks waited behind the walk and finished last, and in another CI run the mismatch bench had not
finished within its 30 minutes. Each run is single-threaded.

Bench CPU time
--------------

The figures below come from single-bench runs at one corner with ``signoff sim`` while other
benches ran on the same machine, at a load of 5 to 8 (schematic, the model rows from the model on
schematic tables). The whole CI run is in the last section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU minutes
     - Share in the plan, all corners
   * - ``loop`` (coarse tuning 3.4, whole-top aim and local decks 5.8, delays 1.4, settling run
       13.1, transistor run 14.1 at tt)
     - tt
     - 37.8
     - 110
   * - ``readout`` (shapes 2.7, walk at 2.5 GHz 35.2, walk at 5.0 GHz 9.2, retimer 2.6 at tt)
     - tt, ss
     - 49.7, 53.9
     - 60
   * - ``droop`` (three codes in three transients)
     - tt, ss, ff
     - 3.3, 4.9, 2.7
     - 25 with power and mismatch
   * - ``mismatch`` (ten seeds, sampler searches and ring decks)
     - tt
     - 2.6
     - 25 with power and droop
   * - ``osc`` (64 codes in five transients, each code once in whichever REF state it fits;
       carries at 105 C), run outside signoff
     - tt, ss, ff at 0 and 105 C
     - 8.7, 13.1; 10.4, 14.5; 7.8, 10.4 (65.0 in all)
     - 40
   * - ``codestep`` (a calibration transient and pilot and rest walks a band set, about three
       periods a step), run outside signoff
     - tt, ss, ff
     - 13.8, 16.4, 12.6 (42.9 in all)
     - 20
   * - ``model`` (table decks 4.3, noise decks 1.6, cycle model 8.0 at tt), before the cuts
       below 19.86 and 22.29
     - tt, ss
     - 13.90, 14.52
     - 28
   * - ``logic`` (27 cocotb cases and the reset test)
     - none
     - 1.8
     - 15 with the flow

The read-out bench stays about 2.5 times its share. Its walk is 300 reference cycles of at least
4.25 ring cycles, about 320 ns of the read-out blocks on transistors (553 devices), and its step
is held near twice the retimer's regeneration constant (see the design failures), so reaching the
share would take a device-step about three times cheaper or fewer walk points, which the check
does not allow. The oscillator bench is about 1.6 times its share. Each code is measured once, over about one
cycle in whichever REF phase it fits, and the step between the REF states, measured in every
transient at its first code and at the range ends, brings each to its mean over a reference
period. About 57% of the time points of its slow transients still sit at the REF edges and the
samplers' decisions, whatever the band. The code-step bench is about twice its share: each band
set walks its steps across the cycle in a few transients of about three periods a step at a
sixtieth of the period, and the hop walks take about 60% of it. Both stay out of the
configuration, since the whole CI run without them already takes about 55 of its 60 minutes, and
run from ``make osc`` and ``make codestep`` outside signoff.

Ring shortcut
-------------

The oscillator bench measures each code over about one cycle inside one REF phase after two
settling cycles, at a maximum step of a sixtieth of the fastest period in its transient, with the
code lines driven from sources through 2 kohm. ``make ring_check`` compares that with 2 ps runs
over two whole reference periods with the lines behind the kit buffers. On the ring with stacked
inverters and held plates (schematic, each corner's own temperature):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0, fine 0
     - Band 16, fine 128
     - Band 31, fine 255
     - CPU, shortcut and 2 ps
   * - tt
     - +0.023%
     - -0.094%
     - -0.138%
     - 39.4 s, 589 s
   * - ss
     - -0.030%
     - -0.133%
     - -0.154%
     - 56.5 s, 633 s
   * - ff
     - +0.120%
     - -0.062%
     - -0.111%
     - 39.3 s, 586 s

The ring ran 0.70 to 1.09% slower with REF high than low at band 0 and 0.13 to 0.19% at band 31.
These figures include the settling of the band plates through their holding resistors, about
7 ns, since each transient starts with the plates unsettled.

Read-out shortcut
-----------------

``make readout_check`` compares the read-out bench's shortcuts with its former settings at tt
(schematic, a development header outside signoff, 29.5 CPU minutes). The code taken from the
tuning line gave the ring stand-in's edge within 0.31 ps, its tap delay within 0.07 ps and its tap
edge within 0.07 ps of the code from the ten-code fit. At four walk points a target, the reference
period of four ring cycles and the stride read the same F, the same m and the same phase error as
the former period of five or six cycles, with CKR within 0.033 ps. The check has not been run at ss
and ff.

The walk's maximum step is the smaller of 3.5 ps and 1.85 times the retimer's regeneration
constant, measured first at the corner (3.5 ps at tt and ss, 3.0 ps at ff). Against the former
3 ps at four walk points a target at tt (``benches/readout_check.py --part step``, schematic), no F
or m changed, the phase errors moved by at most 0.0003 UI and CKR by at most 0.113 ps, for 12 to
14% less CPU.

Model bench
-----------

The model bench spends its CPU in three parts: eleven ring transients for the table (five codes at
each temperature end and three at a supply 35 mV low), the noise decks (one ISF transient and
thirteen short .noise and DC decks) and the cycle model. The ring decks now hold the code lines
from sources through 2 kohm, as the osc bench does, since no line switches in them. Each table
code is measured inside a REF phase, clear of the edges, once with REF low and once with REF high,
and the table takes the mean of the two.

We checked both cuts once against the former decks (kit buffers on the lines, each code measured
across a REF edge) with ``signoff sim signoff/kayra.toml model`` at tt before and after the change
(schematic). The ten table codes moved by -0.001 to -0.089% and the three codes at low supply by
+0.001 to -0.041%, and the supply sensitivity by -0.48%. The same runs at ss gave -0.076 to
+0.034%, -0.065 to +0.010% and -0.17%. The ISF deck with source-held lines, run once at the
former run's code (band 6, fine 172) with its header and netlist, gave the period within
0.001%, the white-noise period variance 0.28% lower and the flicker coefficient 0.41% lower. In
the run after the change the noise code moved to fine 171 with the table, and there the flicker
coefficient came out 17% lower (6.48e-13 against 7.82e-13), so at tt it is set more by the code
than by the drive. At ss the code stayed at band 2, fine 96, and the white-noise period jitter
rose by 0.8% and the flicker coefficient fell by 4.3%. The ISF fit's residual is 235 fs at tt
against 34 fs at ss.

Three other cuts were looked at and not made:

- The table's five codes fit four coefficients, and the worst fit error was already 1.32 to 1.46%
  of the period in these runs, so no code can go. The three low-supply codes gave 1.99, 2.31 and
  2.30 per volt at tt, so one code alone would move the sensitivity by up to 10%.
- The ISF transient already has 20 kicks, the fewest the model takes, and with a 235 fs fit
  residual at tt we did not shorten its lead-in either.
- The noise sources feed every corner's bandwidth rows through the in-lock wander, so they are
  measured at every corner. Only the jitter cases run at ss alone, as before.

The cycle model steps the bit-true controller in Python, about 3.75 million reference cycles at
tt and ff and 4.2 million at ss, where the jitter cases add about 0.5 million. The temperature
ramps take 3.1 million of them: six runs (from calibration and from a fine code near the end, at
three command words) of 1 ms up and 1 ms down, which the ramp rows fix. The adaptive droop of
10 us, judged over 500 us at three command words, takes 0.4 million.

The bench's CPU minutes in those runs, as it printed them, and their parts:

.. list-table::
   :header-rows: 1

   * - Run
     - Table decks
     - Noise decks
     - Cycle model
     - cpu_minutes
   * - tt, former decks
     - 10.7
     - 2.9
     - 6.3
     - 19.86
   * - tt, after the cuts
     - 4.3
     - 1.6
     - 8.0
     - 13.90
   * - ss, former decks
     - 11.0
     - 3.2
     - 8.1
     - 22.29
   * - ss, after the cuts
     - 4.2
     - 1.7
     - 8.6
     - 14.52

The simulations fell to about 0.43 of their former CPU. The cycle model was not cut. It took 6.3
to 8.6 minutes a corner, 100 to 130 us a cycle on this machine at a load of 8 to 9. Three corners
at these figures, with ff taken as tt, come to about 42 CPU minutes against the share of 28. The
simulations alone are about 18 of them, so the share holds only if the cycle model takes about
3.4 minutes a corner, less than the ramp runs alone take (5 to 6.5 minutes a corner). That needs a
faster controller copy or fewer ramp runs, and neither was made here.

The rows moved as follows between the runs with the former decks and after the cuts (model, on
the schematic tables of each run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, former and after
     - ss, former and after
   * - bw_min_mhz
     - 8.458, 8.217
     - 3.722, 3.561
   * - bw_max_mhz
     - 16.910, 16.711
     - 7.124, 7.396
   * - pm_min_deg
     - 63.69, 63.82
     - 70.41, 70.15
   * - bw_check_pct
     - -16.5, -24.1
     - -0.4, 3.1
   * - lock_time_us
     - 6.18, 6.20
     - 6.53, 6.52
   * - ramp_phase_ui, ramp_lol
     - 0.019, 0.019; 0, 0
     - 0.123, 0.107; 0, 0
   * - hop_ramp_phase_ui, hop_ramp_lol, hop_ramp_hops
     - 0.087, 0.086; 0, 0; 2, 2
     - 0.133, 0.145; 0, 0; 1, 1
   * - adaptive_makeup_pct, adaptive_makeup_long_pct
     - 0.01, 0.01; 0.00, 0.00
     - 0.01, 0.01; 0.00, 0.00
   * - jitter_ps
     -
     - 2.323, 1.778
   * - spur_dbc
     - -115.54, -119.94
     - -108.99, -106.21

Each command word's bandwidth moved by up to 21% (ss, FCW 19, 4.52 to 3.56 MHz) although its K
moved by under 0.1%, because the in-lock wander behind the quantiser's gain is taken from one
8192-cycle run. The jitter moved most: with no device noise the model gave 2.207 ps before and
0.829 ps after at ss, so the figure follows the noiseless limit cycle more than the tables (see
the design failures).

Whole CI run
------------

One ``.ci/run`` of commit f6295a1 in a clean clone with an empty HOME on this 8-core machine took
3611 s (60.2 minutes), 11 s past the 60 minutes it must stay within: set-up and tests about 70 s,
the specification rows 3395 s and the two faults 137 s. Each bench's CPU minutes, as it printed
them (schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Share in the plan, all corners
   * - ``loop``
     - 49.7
     - 49.6
     - 52.1
     - 110
   * - ``readout``
     - 53.9
     - 56.6
     - 61.1
     - 60
   * - ``model``
     - 22.1
     - 23.3
     - 23.8
     - 45
   * - ``droop``
     - 3.0
     - 4.4
     - 2.7
     - 25 with power and mismatch
   * - ``mismatch``
     - 2.8
     -
     -
     - 25 with power and droop
   * - ``logic``
     - 2.6
     -
     -
     - 15 with the flow

The benches used 407.6 CPU minutes, 51 minutes of the eight cores, so the run is bound by CPU
rather than by the order of the slots: with the short decks ahead of the long runs the droop and
mismatch benches ended within five minutes and the model bench before the loop's long runs, but
the specification rows took as long as in the run before, 56.6 minutes. The read-out walk, whose
slices of about ten minutes started last, ended the run. The read-out bench alone is 2.8 times
its share and the loop bench 1.4 times, and the osc and codestep benches would add about 108 CPU
minutes more, so the plan's shares cannot all hold in one 60-minute run of this design. This
stands in ``signoff/pending`` as cpu_shares. After this run the walk's slices were halved in
length (55 ns of simulated time, seven at 2.5 GHz and two at 5.0 GHz), so that the last ones end
closer together; ``signoff sim signoff/kayra.toml readout --corner tt`` with them, beside the
wire-load runs, gave the same 300 cycles with no error and a worst phase error of 0.074 UI, at
59.5 CPU minutes, about 370 s a slice. The whole CI run was not repeated with them.
