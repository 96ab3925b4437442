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

The first cost deck (``benches/cost.sp``, the ring alone for 2 ns at tt) gave 4.8 s of elapsed
analysis time a simulated nanosecond with other runs sharing the machine. That figure is elapsed
time, not CPU time.

Sharing the cores
-----------------

``signoff run`` starts the bench commands eight at a time, in the order of the rows. Each ngspice
run takes one of eight slots under ``build/slots`` (taken with ``flock``), shared by every bench,
in four priorities. The loop bench's tuning and start decks take theirs first, because its two
longest runs wait on them. The short decks of every bench come next: the droop and mismatch
benches must end within their 30 minutes, and the read-out walk and the model's cycle runs wait on
their short decks. The loop's settling and transistor runs, the longest single runs at 17 to 23
CPU minutes, follow with the read-out walk's two transients, one a target. Until the walk was cut
to the phases where the rule can change it came last, its slices of about six minutes filling the
cores to the end. In the CI run before this order the long runs came second and the short decks
last; there the model bench's table decks waited behind the walk and finished last, and in
another CI run the mismatch bench had not finished within its 30 minutes. Each run is
single-threaded.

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
   * - ``readout`` with the whole walk (shapes 2.7, walk at 2.5 GHz 35.2, walk at 5.0 GHz 9.2,
       retimer 2.6 at tt)
     - tt, ss
     - 49.7, 53.9
     - 40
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
   * - ``logic`` (27 cocotb cases and the reset test)
     - none
     - 1.8
     - 15 with the flow

The read-out bench with the whole walk was about four times its share of 40 CPU minutes for all
three corners. Its walk was 300 reference cycles of at least 4.25 ring cycles, about 320 ns of the
read-out blocks on transistors (553 devices), at a step held near twice the retimer's regeneration
constant (see the design failures). The walk is now cut to the phases where the rule can change
(see the read-out walk below), 54 of 200 points at 2.5 GHz and 47 of 100 at 5.0 GHz at tt, in one
transient a target. ``signoff sim signoff/kayra.toml readout`` with the cut walk and the three-flop
retimer (schematic, beside other benches on the shared slots, at a load of about 8) took:

.. list-table::
   :header-rows: 1

   * - Run
     - Walk at 2.5 GHz
     - Walk at 5.0 GHz
     - Pilots
     - Shapes
     - Retimer and the rest
     - CPU minutes
   * - tt
     - 11.8
     - 6.5
     - 1.6
     - 2.6
     - 6.2
     - 28.7
   * - ss
     - 12.3
     - 5.5
     - 1.8
     - 3.1
     - 5.3
     - 28.1
   * - ss, wire_c doubled
     - 11.6
     - 5.7
     - 1.6
     - 5.1
     - 5.6
     - 29.6

At tt the 5.0 GHz walk stopped once with a time step too small at 3.5 ps and ran through at
2.9 ps; the first attempt's CPU is in the last column. These runs measured both ring shapes in one
transient, which the check below then showed to cost more than one transient a target (105.6
against 163.2 CPU seconds at tt), so the bench now runs them apart. ff was not run. The bench is about half its
former cost, but three corners at about 28.5 minutes each come to about 86 CPU minutes, 2.1 times
the share of 40. The walks alone take about 18 minutes a corner, more than the 13.3 a corner of
the share, and the retimer's 50 runs and the shapes take about 8 more. Reaching the share would
need the windows narrower than 10 ps, a walk at one target, or a device-step about half as costly
as at this load; none of these was tried. The oscillator bench is about 1.6 times its share. Each code is measured once, over about one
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
3 ps at four walk points a target at tt (schematic), no F or m changed, the phase errors moved by
at most 0.0003 UI and CKR by at most 0.113 ps, for 12 to 14% less CPU. The period and step
comparisons came from earlier parts of the check, which compared settings the walk no longer uses.

Read-out walk
-------------

The walk keeps its grid (the ring period over its point count, 2 ps at 2.5 and 5.0 GHz) only
within 10 ps of the five phases where the count or the retimer's rule can change: the rise of t0,
the toggle of q, the retimer's decision near the fall of t0, and the sampler boundaries 3|4 and
8|9. Each gap between those windows keeps one point. Elsewhere a sampler boundary moves F by a
tenth and nothing else, and the count follows CKR, which moves only in whole t0 falls. A pilot of
four reference cycles on the walk's own deck measures the receiver delay, the phase of t0 and the
delay from t0 to q, and the retimer's bisection gives its decision point, so the windows are placed
at the corner. Every walked point is still decoded and judged against the waveform. REF is a PWL
source held high for 2.125 ring cycles; each cycle it moves on by four ring cycles and 0.25 to
1.25 more, to the next point it can reach, and each target is one transient with one warm-up cycle
and its first edge at 0.25 ns. The bench prints, for each window, where the change it was placed
for was seen on the waveform. In the runs at tt, ss and ss with doubled wires every change fell
inside the walk's windows, but the parity's change (the q toggle) was seen 2.4 to 8.7 ps after its
window's centre and the 8|9 boundary 5.5 to 8.7 ps before it, so at ss with doubled wires those
two windows keep only 1.3 ps of margin. The samplers and the parity flop decide a few picoseconds
away from the REF crossing the pilot measures, and centring those windows on their own decision
delays would restore the margin. At 5.0 GHz with doubled wires the 3|4 and retimer windows
overlap, and the 3|4 change fell among the points labelled for the retimer.

``benches/readout_check.py --part walk --part shapes --max-step 3.5e-12`` compared the shortcuts
with the former settings once at tt (schematic, a development header outside signoff, the walk's
step fixed at the 3.5 ps it takes at tt):

.. list-table::
   :header-rows: 1

   * - Shortcut
     - Against
     - Difference
     - CPU
   * - PWL REF at the least advance, one warm-up cycle, first edge at 0.25 ns (four points of
       the former walk a target)
     - the former slice, a PULSE REF of four cycles and the stride, two warm-up cycles, first
       edge at 0.5 ns
     - no F or m changed; phase errors within 0.0001 UI at 2.5 GHz and 0.0002 UI at 5.0 GHz,
       CKR within 0.117 and 0.136 ps
     - 197.5 against 242.6 s at 2.5 GHz, 106.4 against 144.7 s at 5.0 GHz
   * - both targets' ring shapes in one transient
     - one transient a target
     - frequency 0.110% and 0.075% higher, node edge 0.25 and 0.00 ps shorter, tap delay within
       0.01 ps, tap edge 0.93 ps shorter and 0.02 ps longer, at 2.5 and 5.0 GHz
     - 163.2 s shared against 105.6 s for both alone

Sharing the shapes' transient was not taken: the whole transient then steps at a sixtieth of the
faster code's period, so it cost 1.5 times as much, and the bench measures each target's code in
its own transient, side by side. The cut itself was not compared with a whole 2 ps walk, which costs about 45 CPU minutes at tt; the
whole walks of the CI run of commit f6295a1 found no error at any of the 300 points at tt, ss and
ff.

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
