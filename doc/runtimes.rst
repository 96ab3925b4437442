Simulation cost
===============

CPU time decides how the transistor rows are run, so every bench prints its own CPU minutes,
taken from the kernel's figures for its processes and their ngspice children. ngspice's own
"Total analysis time" and ``rusage totaltime`` are elapsed time on this build and are not used.

Whole top
---------

The whole transistor top holds 1072 devices: the ring with its five binary band cells and their
windows (205), the counter and read-out register (322), five samplers (150), the three-flop
retimer (60), the divider (35), the output buffer (8), the receiver (4) and 17 kit buffers on the
code lines (288, the band drivers sized to their cells). The count was taken from the flattened
netlists of ``spice/`` and the kit's cell netlist.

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
longest single runs at 15 to 17 CPU minutes, follow with the read-out walk's two transients, one a
target. The cycle cases first took their slots with the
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
   * - ``loop`` (tuning, delay and start decks, settling run about 15 to 16 and the transistor
       run at 2 ps about 14; every whole-top deck starts each off plate at its node; see the loop
       bench below)
     - tt, ss
     - 37.24, 35.36 (both with the transistor run at 2.5 ps, since given up; about 38 a corner
       at 2 ps)
     - 60
   * - ``readout`` (walks at 2.5 and 5.0 GHz about 20, pilots with their decision probes 2.4 to
       3.0, shapes 0.9 to 1.1, retimer and the rest 2.9 to 3.5; see the read-out walk below)
     - tt, ss with wire_c doubled, ff
     - 26.30, 27.86, 26.48
     - 40
   * - ``droop`` (three codes in three transients, REF and the code lines held; see the droop
       bench below)
     - tt, ss, ff
     - 1.48, 1.64, 1.28 (3.35 at tt with the former decks)
     - 8 with power and mismatch
   * - ``mismatch`` (ten seeds, seven-step sampler searches and ring decks of two settling cycles)
     - tt
     - 1.78
     - 8 with power and droop
   * - ``model`` with the band-line table and the loop-gain control (table and check walks 4.8,
       noise decks 3.6 with two nudged bias points, cycle model 3.7 at tt); with the former table
       and a fixed in-lock scale 7.72 at ss (table decks 2.8, noise decks 1.9, cycle model 3.0;
       see the model bench and the band-line table below)
     - tt
     - 12.15
     - 28
   * - ``osc`` (64 codes in five to eight transients with REF held, the REF step at the range
       ends; seven fine carries at 105 C; see the cut walk below)
     - tt, ss and ff at 0 and 105 C
     - 3.79, 5.43; 3.39, 5.21; 4.13, 5.05
     - 22
   * - ``codestep`` (a calibration transient, pilot and rest walks and a 30 ns held hop a band
       set, REF held, about three periods a step, the samplers without their output side)
     - ss, ff
     - 18.69, 20.95
     - 18
   * - ``logic`` (38 cocotb cases and the reset test; ``ref_lost_in_pull_in`` 104 s, the four
       ``gain_converge`` cases 18 to 21 s each, the four ``calibration_in_droop`` cases 16 to 20 s
       each); 27 cases took 1.8 before the loop-gain control, the per-boundary H, the lost
       reference and the calibration in droops
     - none
     - 7.77 (8.89 in an earlier run of the same cases but one)
     - 10 with the flow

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
as at this load; none of these was tried.

The oscillator and code-step benches now run under signoff at every corner of their rows, with REF
held still at the pin while a ring code is measured. Their figures above are from ``signoff sim``
runs on the ring with 31 unit band cells on thermometer lines, at a load of about 8 on the eight
cores, where a time point of a ring deck cost 15 to 23 ms of CPU against about 13 ms on a quieter
machine. Against the benches as they were, run the same day at the same load:

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - ``osc`` at tt, 0 C
     - 9.34 CPU minutes
     - 5.32 CPU minutes (17 474 time points)
   * - ``osc`` at ss, 105 C, with carries
     - 14.5 CPU minutes (recorded earlier)
     - 7.02 CPU minutes (23 802 time points, 5 346 of them carries)
   * - ``codestep`` at tt
     - 14.03 CPU minutes (51 947 time points)
     - 18.93 CPU minutes (54 719 time points)

The oscillator bench measures each code over about 1.2 estimated cycles, one cycle after its
switch, in whichever REF state REF is held in. REF toggles once at each range end, which gives the
period step between the REF states (1.29 and 1.38 ps at tt, 0 C), and every code measured in one
state takes its mean over a reference period from that step, interpolated in period. The bands are
split into transients no wider than 1.5 times in period, each at a fiftieth of its fastest
estimated period after two start-up cycles, and the longest are submitted first. The cuts against
the former walk and their effect on the figures are in the ring shortcut section below. The fine
carries are measured at 105 C only, with three of the seven carries into the alike 32-unit
thermometer cells, and keep the former settings (a sixtieth of the period, four start-up cycles,
guide points through every switch), because with the cuts they moved by up to 0.095 mean steps
(see the design failures). The band steps come from the overlap codes themselves at no cost. In
the ss run above the carries 1 to 2 and 3 to 4 read high (see the design failures); with the mean
step's pair moved to the end of each carry transient they were rerun alone, in 1.47 CPU minutes.

The six runs of the cut walk, each a ``signoff sim`` of commit 5e1b66b at a load of about 8
(schematic), against the same runs in the whole CI run of commit d59b7fc (the run of commit
8a8458b was within a few percent of it):

.. list-table::
   :header-rows: 1

   * - Run
     - CI run of d59b7fc
     - Cut walk
     - Time points, walk and carries
     - f_high, f_low (GHz), least overlap (%)
   * - tt, 0 C
     - 5.3 CPU minutes
     - 3.79 CPU minutes
     - 13 223
     - 9.3593, 1.5183, 48.86
   * - tt, 105 C
     - 6.8
     - 5.43
     - 13 233 and 5 214
     - 8.3366, 1.4002, 48.60
   * - ss, 0 C
     - 5.8
     - 3.39
     - 13 972
     - 7.6672, 0.9975, 50.94
   * - ss, 105 C
     - 7.1
     - 5.21
     - 13 908 and 5 366
     - 6.8296, 0.9252, 50.57
   * - ff, 0 C
     - 5.2
     - 4.13
     - 12 599
     - 10.9892, 2.2841, 46.36
   * - ff, 105 C
     - 6.7
     - 5.05
     - 12 583 and 5 116
     - 9.8131, 2.0965, 46.14

The six runs took 27.0 CPU minutes against 36.9, still 1.2 times the share of 22. A time point
cost 15 to 20 ms of CPU across these runs, so the CPU figures move by a quarter with the load and
the time points compare the walks better. The walk itself now stands at about 13 000 time points a
run, of which about 23% are the extra steps after the guide corners through the line switches and
the two REF toggles, and the carries take about 5 200 more at 105 C, over a quarter of those
runs. The rest of the share would need cuts that move the figures: a REF-state step taken at one
range end moved the fastest code by 0.04% (worked out from the waveforms of the walk check below),
the settling and windows are bounded by the released plates (see the design failures), and the
carries moved with every cut tried.

The code-step bench holds REF low through every walk, so the samplers load every period alike and
no REF load is fitted. This took the walks from 51 947 to about 36 600 time points at tt. The
held hop of each band set (30 ns at a sixtieth of the period, 18 084 time points at tt, of which
13 024 for the fastest set) adds about half of that back, so the bench stays over its share at
about 55 to 60 CPU minutes for its three corners at this load, against 42.9 before the held
hops. The walks stay in a pilot and a rest transient each, because the rest are placed from the
periods and segments the pilot measures, and the pilot's two points are two of the eleven. A held
hop at a thirtieth of the period did not start, and the design failures say why and why the
bench keeps a sixtieth. The cuts made since are in the code-step section below.

Ring shortcut
-------------

The oscillator bench holds REF still at the pin while it measures a code, starts measuring one
period after the code's lines switch, and steps at a fraction of the fastest period in its
transient, with the code lines driven from sources through 2 kohm. ``make ring_check`` compares
it with 2 ps runs over two whole reference periods, with REF running and the lines behind the kit
buffers. Each shortcut code follows the code the bench measures before it, so band 16, fine 0
follows the release of every fine line. It was run once at tt and 0 C with the signoff header
(schematic), with the former walk at a sixtieth of the period:

.. list-table::
   :header-rows: 1

   * - Code
     - 2 ps, REF running
     - REF held, two settling cycles
     - REF held, one settling cycle
   * - Band 0, fine 0
     - 8.0800 GHz
     - -0.017%
     - -0.015%
   * - Band 16, fine 0, after band 15, fine 255
     - 2.6962 GHz
     -
     - -0.151%
   * - Band 16, fine 128
     - 2.5582 GHz
     - -0.138%
     - -0.141%
   * - Band 31, fine 255
     - 1.5275 GHz
     - -0.141%
     - -0.142%

The three shortcut runs took 1.0 CPU minutes and the three 2 ps runs 12.5; the fourth 2 ps run
(band 16, fine 0) took 4.0. The former shortcut, with REF running and each code fitted into one
REF phase, read +0.023%, -0.094% and -0.138% at tt, 25 C on the same three codes, and within
0.154% at ss and ff. The single settling cycle rests on a development walk at tt, 0 C (REF held,
each code held 2 to 15 ns, a sixtieth of the fastest period): cycles that started one period
after a fine release at band 0 or a band release at band 15 were within 0.03% of the settled
period, and only the first cycle after a switch moved by more (up to 10%).

The oscillator bench's walk was cut in four ways (commit 5e1b66b): a fiftieth of each part's fastest
estimated period in place of a sixtieth, two start-up cycles in place of four, windows of 1.15
cycles with a margin of 1.05 on the rough line in place of 1.2 cycles and 1.15, and REF toggled at
the range ends only, where the middle part's first code was toggled too. Code switches also take no
guide points where the step is 3 ps or less, because the deck that a switch stopped at a 7 ps step
had passed at 3 ps. ``ring_check.py --part walk`` runs the whole walk at one corner with the former
settings, with the new ones, with each cut undone alone, and settled: three periods of settling,
windows of two cycles and a 120th of the period, to show how far each stands from a walk that has
converged. It was run once at tt and 0 C with the signoff header of that corner (schematic, commit
5e1b66b, ranges and gaps as means over a reference period). The 2 ps comparison above was not rerun
with the cut walk.

.. list-table::
   :header-rows: 1

   * - Walk
     - Time points
     - f_high (GHz)
     - f_low (GHz)
     - Least overlap (%)
     - Most overlap (%)
     - Largest change of a code from the former walk
     - Largest change from the settled walk
   * - Former walk
     - 17 474
     - 9.3698
     - 1.5189
     - 48.92
     - 65.61
     -
     - -0.196% (band 0, fine 0)
   * - Walk now
     - 13 223
     - 9.3593
     - 1.5183
     - 48.86
     - 65.67
     - -0.112% (band 0, fine 0)
     - -0.308% (band 0, fine 0)
   * - Walk now, a sixtieth of the period
     - 15 026
     - 9.3693
     - 1.5189
     - 49.01
     - 65.68
     - +0.031% (band 10, fine 0)
     - -0.202% (band 0, fine 0)
   * - Walk now, four start-up cycles
     - 13 876
     - 9.3587
     - 1.5183
     - 48.96
     - 65.69
     - -0.118% (band 0, fine 0)
     - -0.314% (band 0, fine 0)
   * - Walk now, former windows
     - 13 935
     - 9.3583
     - 1.5182
     - 48.68
     - 65.71
     - -0.123% (band 0, fine 0)
     - -0.319% (band 0, fine 0)
   * - Walk now, guide points at every switch
     - 13 308
     - 9.3596
     - 1.5183
     - 48.86
     - 65.65
     - -0.109% (band 0, fine 0)
     - -0.305% (band 0, fine 0)
   * - Walk now, REF step in the middle part too
     - 13 729
     - 9.3593
     - 1.5183
     - 48.86
     - 65.67
     - -0.112% (band 0, fine 0)
     - -0.308% (band 0, fine 0)
   * - Settled walk
     - 60 392
     - 9.3882
     - 1.5200
     - 48.20
     - 65.46
     - +0.197% (band 0, fine 0)
     -

The former walk read most codes 0.1 to 0.2% slow against the settled walk and the least overlap 0.72
points high, so the step count and the settling after a released band line already set its accuracy.
The cut walk moves the fastest code by a further 0.11% (0.31% against the settled walk) and the
slowest by 0.04%, almost all of it from the fiftieth of the period, and moves the least overlap by
0.06 points. Each figure reads slow, which puts range_high on the safe side and range_low (1.52 GHz
against at most 2.5) on the other. The overlap moves less than the former walk stood from the
settled one. The walk takes 24% fewer time points. Of the former walk's time points, the step saves
10%, the start-up cycles and the windows 4% each, the middle toggle 3% and the switches at small
steps 0.5%. The three walks took 4.27, 4.05 and 12.70 CPU minutes at a load of about 8 with other
runs of the same check beside them, so the time points compare them better than the CPU.

Two more cuts were tried and dropped (see the design failures): REF held high from the
operating point, which would have saved the 500 ps of decisions after each rising toggle but
moved the REF-state step by 0.1 ps and a code held high by 0.21%, and each code's settling held
to 300 ps, which read band 16, fine 0 after the carry 0.08% short. The same cuts on the carry
transients moved the carries by up to 0.095 mean steps, so those keep the former settings.

The code-step bench's held hop was compared once at tt on the fastest band set (band 1, fine 15
to band 0, fine 97), where the bench steps at 2.36 ps: at 2 ps the settled period was 142.441 ps
and the second period after the hop -0.047% from it, against 142.524 ps and -0.046% in the bench.
The 2 ps run came from ``benches/ring_check.py --part hold``, whose run at a thirtieth of the period
stopped (see the design failures), so that check was stopped and its 2 ps record judged with the
bench's own measure. The code-step walks with REF held were not compared with 2 ps runs. The check
builds its decks with the bench's own code, so both of its runs now leave out the samplers' output
side as the bench does (see the code-step section).

Code-step bench
---------------

The code-step bench now judges every step on the rising edges of all five taps, so each step
lands a fifth of the cycle apart on them, and 32 points a walk give 160 phases. Each of the three
band sets (hops 0|1, 7|8 and 15|16) runs a calibration transient, a pilot hop walk of two points,
60 decks of one hop each and the 30 ns held hop; the two sets with fine steps add a pilot fine
walk, four fine decks of seven or eight points and single fine steps into any hole over 1/128 of
the cycle. Its CPU in the whole CI run of commit fea67a7 is in the last section. The rest of this
section measured the former bench, at eleven points of p0's cycle and two band sets.

The former bench ran twelve transients a corner, all at a sixtieth of the shortest period in
each: for each band set a calibration transient, a pilot and a rest transient for the fine walk
and for the hop walk, and the 30 ns held hop. Each time point costs about four Newton iterations
over about 390 devices (fastest set) to 520 (middle set), of which the ring holds 205, the five
samplers 150 and the kit buffers of the switching lines 30 to 160. The CI run of commit 8a8458b
spent its CPU as follows (schematic, CPU seconds with time points in parentheses):

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - Calibration, two transients
     - 100 (3 364)
     - 271 (3 689)
     - 77 (3 316)
   * - Pilot walks, four transients
     - 181 (8 274)
     - 172 (8 599)
     - 181 (8 105)
   * - Rest walks, four transients
     - 590 (26 758)
     - 618 (28 443)
     - 611 (26 460)
   * - Held hops, two transients
     - 375 (20 030)
     - 237 (14 511)
     - 588 (25 867)
   * - ``cpu_minutes``
     - 20.78
     - 21.64
     - 24.27

Three cuts were made:

- While REF is held low, the sense amplifier's drains and its nodes sa and sb stay precharged, so
  the sampler's output side (the two buffers on sa and sb, the latch and the output stage, 15 of
  its 30 devices) never moves. Every code-step deck now uses a copy of the sampler without it
  (``sampler_held``), made from the netlist under test, which takes 75 devices out of each deck.
  The copy is refused if a device of the output side reaches the rest of the sampler other than
  by a gate on sa or sb.
- The calibration windows are 1.25 times the rough line's periods rather than 1.6. The rough line
  is 3 to 16% slow against the ring at every corner (CI run of commit 8a8458b), and the calibration
  periods settle from the second period after each switch, so the mean of the last two periods
  still comes four or more periods after the switch. H moved from 124.30 to 124.70 fine codes for
  the middle set at tt (so from 124 to 125 once rounded) and from 77.58 to 77.65 for the fastest
  set, within the 0.05 ps scatter of the last two periods.
- The calibration measures settled periods only, so all its lines are now held through the
  buffer's 2 kohm from their sources, as the osc bench drives them, rather than through the kit
  buffers. On the same windows at each corner (signoff headers, outside signoff) its periods moved
  by at most 0.074 ps (0.011%, middle set at ss) and H by 0.28 fine codes for the middle set at tt
  (124.42 against 124.70) and 0.03 or less elsewhere, and each deck took 18 to 20 CPU seconds
  against 27 to 171. With the buffers, the middle set's deck at ss takes 18 Newton iterations a
  time point through the switch of every band line (230 CPU seconds in the CI run).

The calibration moves the walks' change times by a few picoseconds, and with it the middle set's
rest hop walk at ff stopped through a fine move (see the design failures). A deck that stops with
a time step too small now runs once more with guide corners twice as close, which carried that
walk through; the bench prints each deck that did.

``benches/codestep.py --against-whole-samplers`` runs the bench and then every deck again with
the whole samplers and the same change times, scaled by the ratio of the held hops' settled
periods, and judges both alike. It was run once at tt with the signoff tt header and netlist,
outside signoff (schematic, commit 8522338). Every one of the 88 steps landed at the same phase
within 0.001 of a period, and its figure moved by at most 0.0007% (middle hop walk) and 0.0002%
(fastest set). The held hops settled at the same period to 0.001 ps, with the second period at
-0.0059% against -0.0058% (middle) and +0.0034% against +0.0033% (fastest). The rows read the
same: fine_short_pct 0.1022, hop_short_pct 1.7138 and hop_settle_pct 0.0059 against 0.0058.
In an earlier check of a 4 ns held hop of the fastest set, the sampler without its output side
gave edges identical to 0.0001 ps, while leaving out the sense amplifier's latch and reset as
well moved them by up to 0.009 ps, so those stayed in.

The bench with the first two cuts (commit 8522338), each run beside the other helpers' runs at a
load of 8.5 to 10, and with all three (``signoff sim``; tt and ss on commit 73ee66d, whose decks
are those of the bench now because none stopped, ff on commit 95d8f04) at a lower load
(schematic, CPU seconds):

.. list-table::
   :header-rows: 1

   * - Run
     - Calibration
     - Pilots
     - Rests
     - Held hops
     - ``cpu_minutes``
     - Rows: fine, hop, settle
   * - tt, two cuts, the comparison run above
     - 80
     - 185
     - 533
     - 374
     - 19.53
     - 0.102, 1.714, 0.0059
   * - ss, two cuts
     - 198
     - 161
     - 520
     - 243
     - 18.69
     - 0.106, 1.412, 0.0053
   * - ff, two cuts
     - 74
     - 163
     - 533
     - 487
     - 20.95
     - 0.078, 1.392, 0.0036
   * - tt, three cuts, load falling from 9 to under 1
     - 35
     - 124
     - 416
     - 250
     - 13.75
     - 0.103, 1.721, 0.0070
   * - ss, three cuts, load falling from 9 to under 1
     - 35
     - 133
     - 437
     - 206
     - 13.51
     - 0.114, 1.427, 0.0048
   * - ff, three cuts, load rising from 2.5 to 8, with the rest hop walk run twice (74 s stopped)
     - 23
     - 123
     - 457
     - 325
     - 15.45
     - 0.068, 1.389, 0.0039

The same decks with the whole samplers took 22.12 CPU minutes at tt right after the first tt run,
against 18.19 for that run without its calibration (18% less with the held samplers), and two pairs
of a 3 ns held hop run side by side took 27.6 and 27.1 CPU seconds with the whole samplers against
22.4 and 23.4 (16% less). The load moves the figures by about a third (the held hops at tt took 250
CPU seconds at the lower load against 374), so the runs at 8.5 to 10 compare best with the CI run
at about 8: the first two cuts took 6 to 14% off it, and the calibration without buffers takes
another 0.7 to 2.7 CPU minutes off a corner. Every run met its rows, and they moved within the
bench's own spread: at ss the fastest held hop's second period read 0.0053% against 0.0002% in the CI run, with
the same codes and the hop 0.11 ps later, because the periods of that hold scatter by 0.005% (one
standard deviation) from period to period at a sixtieth. hop_short_pct at tt read 1.714 and 1.721
against 1.622 in the CI run, its worst point (middle set, 15->16) landing at 0.328 and 0.327 of the
cycle against 0.329, where the figure changes by about 0.05% for each thousandth of a period.

At a load of about 8 the three corners would take about 55 CPU minutes against 67 in the CI run of
commit 8a8458b, three times the share of 18. The share cannot be reached at a sixtieth of the
period. The two held hops alone are 14 500 to 25 900 time points a corner (the fastest set's 30 ns
is 241 periods at tt and 301 at ff) and took 4.0 to 8.1 CPU minutes a corner at that load, and the
walks' 88 judged steps and 44 moves need three periods each. A coarser step moved the figures
themselves (see the design failures).

Looked at and not taken:

- A thirtieth of the period, with breakpoints through the ring's start, and a 45th and a 40th
  (see the design failures).
- Guide corners 7.5 ps apart through the middle set's changes in place of 5 ps gave about 5% fewer
  Newton iterations in its walks (compared in the same way at tt, with the held samplers and the
  7.5 ps corners against the whole samplers and 5 ps). The periods that hold a hop moved by up to
  0.06%, and twice in the rest hop walk at tt a band line reached the edge of its switching window, so the hop took
  effect a window later in one run than in the other and the ring moved by 5.8 and then 22.8 ps.
  The later steps then landed at other phases.
- The spare period after each unjudged move of the hop walk. In the CI run of commit 8a8458b the
  first period after a move's holding period departed from its code's settled period by -0.73 to
  +0.94%, and the next one by at most 0.031%, so it stays.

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

Two more parts compare the cuts of the shape runs and the retimer search, each run once at tt
(schematic): ``benches/readout_check.py --part shapes`` with the header and cells of a
``signoff sim`` run of the read-out bench, and ``--part retimer`` with a development header. The
retimer part ran its former settings and the new grid with one warm-up edge; the new grid with two
edges, which the part now runs as the bench's setting, ran alone with the same header and code.

.. list-table::
   :header-rows: 1

   * - Shortcut
     - Against
     - Difference
     - CPU
   * - shape run with the code lines held from sources through 2 kohm, REF held low, and a
       window of the start-up and settling cycles and four more at 1.3 times the rough line
     - kit buffers on the lines, REF running at 250 MHz with an edge in the window, the window
       at 1.6 times the rough line
     - frequency 0.10% and 0.23% higher, node edge within 0.013 ps, tap delay within 0.006 ps,
       tap edge 0.11 and 0.08 ps longer, at band 16, fine 91 and band 3, fine 164
     - 24.9 against 77.0 s for both codes
   * - retimer search with a coarse grid of 10 ps (41 runs)
     - the former grid of 5 ps (50 runs)
     - none: tau 1.9580 ps, setup 25.64 ps, decision point 25.26 ps before the clock and MTBF
       7.73e51 years in both, since the bisection's first step lands on the former grid
     - 197.9 against 274.5 s
   * - the same with one warm-up clock edge in place of two
     - the former grid of 5 ps
     - tau 4.4% higher (2.043 ps), aperture 0.42 times, MTBF 2.4 decades lower, setup and
       decision point unchanged
     - 175.6 against 274.5 s

One warm-up edge saved only 11% beside the grid, and it moved tau by 4.4%, so the search keeps two.
The shapes' frequency moves with the REF state the ring is measured in (the oscillator bench
measures a step of about 0.3% between the states), and the stand-in takes only the edge, tap delay
and tap edge from the run, so the walk is unchanged by it. The 5.0 GHz code of the rough line runs
12% fast at tt in both runs, so that target measures a corrected code in a second run, as before.

Read-out walk
-------------

The walk keeps its grid (the ring period over its point count, 2 ps at 2.5 and 5.0 GHz) only
within 10 ps of the six places where the count or the retimer's rule can change: the rise of t0,
the parity flop's turn on a rising q and on a falling q, the retimer's decision near the fall of
t0, and the sampler boundaries 3|4 and 8|9. Each gap between those windows keeps one point.
Elsewhere a sampler boundary moves F by a tenth and nothing else, and the count follows CKR, which
moves only in whole t0 falls. Every walked point is still decoded and judged against the waveform.
REF is a PWL source held high for 2.125 ring cycles; each cycle it moves on by four ring cycles
and 0.25 to 1.25 more, to the next point it can reach, and each target is one transient with one
warm-up cycle and its first edge at 0.25 ns.

The windows are placed at the corner by a pilot of two short runs of the walk's own deck, in which
REF is high for 150 ps from edges at least 300 ps apart and the counter runs out of step. The
first run, three REF edges over five ring cycles, measures the receiver delay, the phase of t0 and
the delays from t0 to q's rise and to its fall. The second puts REF five times, 4 ps apart, around
each of the four decisions the walk must straddle, on the ring cycles where q rises or falls, and
reads which value the parity flop and the samplers took. Each window is centred midway between the
two probes either side of its turn. A decision whose probes all took one value is probed again
beyond them, up to three runs, and a probe that took the new value before the old one stops the
bench. The retimer's bisection gives its decision point. The bench prints, for each window, where
the change it was placed for was seen on the waveform.

Before the probes the pilot measured only the REF crossing at the receiver and q's median delay,
and the q and 8|9 windows sat on those. The parity's change was then seen 2.4 to 8.7 ps after its
window's centre and the 8|9 change 5.5 to 8.7 ps before it (tt, ss and ss with doubled wires), so
at ss with doubled wires those windows kept only 1.3 ps of margin. The probes show why. At tt q
rises about 6 ps sooner after t0 than it falls, the parity flop turns before q's rise and after
its fall, and the samplers take a node several picoseconds before it crosses mid-supply. The q
window therefore held two turns, 12 to 16 ps apart at tt. ``signoff sim signoff/kayra.toml readout --corner tt``
(schematic, on commit 8de76f0, 26.30 CPU minutes) placed and saw:

.. list-table::
   :header-rows: 1

   * - Window
     - Turn, 2.5 GHz
     - Seen from centre, 2.5 GHz
     - Turn, 5.0 GHz
     - Seen from centre, 5.0 GHz
   * - t0 rise
     - 0 ps after the t0 rise
     - -1.0 ps
     - 0 ps
     - -1.0 ps
   * - q rise
     - 12.1 ps after the t0 rise (q rises at 18.1 ps)
     - 1.9 ps
     - 15.4 ps (q at 17.4 ps)
     - 0.6 ps
   * - q fall
     - 28.3 ps after the t0 rise (q falls at 24.3 ps)
     - -0.3 ps
     - 27.1 ps (q at 23.1 ps)
     - -3.1 ps
   * - retimer
     - 25.3 ps before the t0 fall, from the bisection
     - 0.3 ps
     - 25.3 ps before
     - 0.3 ps
   * - 3|4
     - 3.9 ps before the node crossing
     - 1.8 ps
     - 4.0 ps before
     - 0.7 ps
   * - 8|9
     - 8.3 ps before the node crossing
     - 2.2 ps
     - 4.3 ps before
     - -1.0 ps

Every change now falls within 3.1 ps of its window's centre, which leaves at least 6.9 ps of the
10 ps at tt. With q's median toggle at 19.2 ps as the one window's centre, as before, the turn on
q's fall would have stood 9.1 ps from it at 2.5 GHz, 0.9 ps inside. The two q windows overlap
each other and the t0 window, so the walk grew from 54 to 59 points at 2.5 GHz and from 47 to 52
at 5.0 GHz. The same run found no count error at any of the 111 points (worst phase error
0.080 UI). The retimer search in that run took one warm-up clock edge, which was then put back to
two (see the read-out shortcut), so its tau (2.043 ps) and MTBF are not the bench's. The walk's
step stays at its 3.5 ps cap with either tau.

The same run at ss with ``--at wire_c=3e-16`` (27.86 CPU minutes) saw every change but one within
2.2 ps of its window's centre, so at least 7.8 ps of margin, and no count error at 116 points
(worst phase error 0.110 UI). There q rose 27.4 ps and fell 40.2 ps after t0 at 2.5 GHz, and the parity flop
turned 17.4 and 44.2 ps after the t0 rise, 26.8 ps apart. The former single window on q's median
toggle would have left the turn on q's fall 16.8 ps from its centre, outside it, with only the
gap's one point beside it (see the design failures). The samplers turned 8.0 to 8.2 ps before their
node crossings at both targets. At 5.0 GHz the 3|4 and retimer windows lie 3 ps apart, and the
3|4 change, the one left, fell among the points labelled for the retimer, so that run printed none
for it. The bench now counts every walked point within 10 ps of a window's centre for that window,
whatever its label.

At ff (26.48 CPU minutes, on commit 2293d02, with two warm-up edges in the retimer search) every
change fell within 3.7 ps of its window's centre, and no count error was found at 107 points (worst
phase error 0.070 UI). q rose 14.9 and fell 19.6 ps after t0 at 2.5 GHz, and the parity flop
turned 8.9 and 23.7 ps after the t0 rise. The retimer's tau was 1.622 ps, so the walk stepped at
3.0 ps, and its MTBF was 3.86e71 years.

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

Read-out bench cost
-------------------

``signoff sim signoff/kayra.toml readout`` with the cuts and probes above (schematic, beside other
benches on the shared slots at a load of about 8, on commit 8de76f0 at tt and ss and on commit
2293d02 at ff) took, by part, from the CPU of each ngspice process (the retimer and the rest as the
remainder of the bench's own figure):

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
     - 13.3 (59 points)
     - 6.8 (52 points)
     - 2.4
     - 0.9
     - 2.9
     - 26.30
   * - ss, wire_c doubled
     - 13.9 (64 points)
     - 6.5 (52 points)
     - 2.8
     - 1.1
     - 3.5
     - 27.86
   * - ff
     - 12.8 (56 points, 3.0 ps step)
     - 6.4 (51 points)
     - 3.0
     - 1.0
     - 3.4
     - 26.48

Against the former runs (28.7 and 29.6) the shapes fell from 2.6 and 5.1 minutes to 0.9 and 1.1,
and the retimer search by 28% (the check above), but the pilot's probes added about a minute and
the two q windows 5 to 10 points a target, so the bench is not within its share of 13.3 minutes a
corner. The tt and ss runs searched the retimer with one warm-up edge. With two, as the bench now
does and as the ff run did, the check above puts the search about 0.4 minutes higher at tt. The
three corners come to about 80 CPU minutes against the share of 40.

The walks take 20 of the 26 minutes and sit at their floor for the rule the architecture's
Verification section sets. Every point needs a reference cycle of at least 4.25 ring cycles,
since CKR must stay high and low for two cycles each for the counter's one-shot, and the greedy
order averages 4.39. The transient then runs at its maximum step throughout. An eight-point deck
at 5.0 GHz (tt, a development header, at a load of about 5) took 2686 time points over 8.88 ns at
the 3.5 ps cap, 6% above the cap's count, at about four Newton iterations a point. At 3.5 ps and this load a point costs 25 to 28 ms of CPU, so
the walk costs 7 to 8.5 CPU seconds a simulated nanosecond, over 110 ns at 2.5 GHz and 48 ns at
5.0 GHz at tt. A 4 ps cap on the same deck took 13% fewer points and 9% fewer iterations, but a
5 ps cap stopped 34 ps into the run at ``ref_in`` and the former notes record 4 ps stopping the
walk at tt, so the cap stays. A perfect visiting order would save at most 3%. Reaching 13.3
minutes a corner needs fewer walked points, which the Verification section fixes at 2 ps within
10 ps of each phase where the rule can change, or a cheaper device-step; neither is in the
bench's hands.

Model bench
-----------

The model bench spends its CPU in three parts: the ring walks for the table and its check between
bands (see the band-line table below), the noise decks (one ISF transient and thirteen short
.noise and DC decks) and the cycle model. Until the band-line table the table came from eleven
ring transients (five codes at each temperature end and three at a supply 35 mV low), and the
figures below up to that section are of those decks. They held the code lines from sources
through 2 kohm, as the osc bench does, since no line switches in them. Each table code was
measured inside a REF phase, clear of the edges, once with REF low and once with REF high, and the
table took the mean of the two.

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

The simulations fell to about 0.43 of their former CPU. The cycle model was cut afterwards (see
the cycle model below).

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

The cycle model steps the bit-true copy of the controller once a reference cycle, about 3.75
million cycles at tt and ff and 4.25 million at ss. In the whole CI run of commit 8a8458b it took
7.9, 8.5 and 7.7 CPU minutes at tt, ss and ff, about 120 us a cycle, against 5.0, 5.3 and 6.0 for
the simulations. Profiled on a locked temperature ramp, about two thirds of each cycle went to the
controller, and most of that to terms that are idle in lock: the calibration's products and
divisions, the restart checks, a fresh copy of every register and a snapshot of some thirty
fields that the cycle model reads ten of. The cuts:

- In ACQUIRE, PLL and ADAPTIVE, on an edge with no register write and no lost reference, the
  controller takes a tracking path that updates its registers in place and leaves the idle terms
  out. Every other edge takes the general path as before. The registers are held in a plain
  class rather than a namespace, whose attributes are read about 2.5 times slower.
- The cycle model reads the ten fields it records straight from the controller and takes a
  snapshot only when its caller reads the state.
- The plant looks its read-out word up in a table made once by the encoder, and keeps each
  code's period at the two temperature ends, so a step of the ramp blends two stored numbers.

A cycle of a locked ramp at ss fell from about 212,000 to 72,000 instructions (counted with
callgrind over 4000 cycles, which a loaded machine times too unevenly to compare). The copy stays bit-true: the RTL comparisons of the controller and the logic bench pass
unchanged, and a test runs the tracking path against the general path edge for edge through a
cold start, a ramp with a band hop, adaptive holds (one timed out), the fast setting, command
word writes and a lost reference. Nothing a row fixes was shortened, so the ramp runs keep 1 ms
up and 1 ms down.

We compared the rows once with the former copy at ss, on the table and noise sources saved by the
whole CI run of commit 8a8458b (``python3 benches/model_bench.py --table``, which reruns the model
rows alone from a saved table): every figure and every printed line of the cycle model cases was
the same as in that run, to the last digit. The cycle model cases then took 148 s of CPU at a load
of 8 to 9. The same rerun at tt, on that run's tt table, also matched every line, in 140 s. A ``signoff sim signoff/kayra.toml model --corner ss`` on commit 2620a7d (schematic, at
a load of 8 to 9 beside other benches) again printed every line of that run's log unchanged:

.. list-table::
   :header-rows: 1

   * - Run at ss
     - Table decks
     - Noise decks
     - Cycle model
     - cpu_minutes
   * - whole CI run of commit 8a8458b
     - 3.4
     - 1.9
     - 8.5
     - 13.81
   * - signoff sim after the cut
     - 2.8
     - 1.9
     - 3.0
     - 7.72

With the simulations of that CI run, the bench comes to about 7.3, 7.7 and 8.4 CPU minutes at tt,
ss and ff, 23.4 for the three corners against the share of 28. The table decks' time varies
with what else the slots hold (3.4 against 2.8 minutes at ss for the same decks).

With the loop-gain control the cycle model runs each command word's bandwidth case from reset
until the in-lock scale converges and then 16 decisions more, about 80 to 100 decisions of 1024
cycles, so the eleven cases take about 0.9 million cycles a corner where the former one-shot
cases took 0.17 million. The swept check adds six points of 33 000 cycles at FCW 10 and 20, and
the jitter breakdown at ss is forked from the settled FCW 16 case rather than run from reset
seven times. The controller's probe, correlation and LMS raised the cost of a locked cycle from
28.8 to about 37 us (measured on one process on this machine), and the cycle model now steps long
stretches in one loop with its lookups hoisted, which gives the same record to the last bit and
saves about 3 us a cycle (34.2 us). Each noise record builds its draws when they are taken, which
cut the set-up of a record of 358 000 cycles from 1.05 to 0.22 s of CPU. Each run below is ``python3 benches/model_bench.py --table``
on the tables and noise sources of the whole CI run of commit 3923fa0 (model rows from the
model, on schematic tables), at a load of 5 to 7 beside other work:

.. list-table::
   :header-rows: 1

   * - Cycle model, CPU minutes as printed
     - tt
     - ss
     - ff
     - All corners
   * - before the loop-gain control, noise drawn at each command word's own period
     - 1.77
     - 2.43
     - 1.95
     - 6.15
   * - with the loop-gain control and its convergence runs
     - 3.51
     - 4.09
     - 3.42
     - 11.02

The table and noise decks took about 17 CPU minutes for the three corners in the CI run of
commit 3923fa0, so the bench would come to about 28, at its share of 28, with no margin for the
5 to 50% by which a bench's CPU has moved between CI runs here. The ramps, whose
length the rows fix, take about 3.1 million of the 4.9 to 5.5 million cycles a corner. The CI
run itself was not repeated.

The planted ring fault (the inverter's NMOS pair at 20 fins for 48) reruns the model bench at ss.
A ``signoff sim signoff/kayra.toml model --corner ss`` of a copy of commit d667ae6 with the fault
applied (schematic, at a load of about 8) took 8.65 CPU minutes: 4.8 in the table decks, 1.4 in
the noise decks and 2.5 in the cycle model. The ring is 1.3 to 1.6 times slower than its rough
line, so eight of the eleven table decks ran twice, the second time on a line stretched to the
ring, and the deck at band 31, fine 255 and 0 C, which stopped at its start, ran both times at
half the step. With the logic and sampler faults (about 6) the faults come
to about 14.7 CPU minutes against their share of 14. An earlier run of the same kind with the
pair at 24 fins took 10.42, 6.1 of them in the table decks.

Band-line table
---------------

The model's table holds, at 0 and 105 C, the period line over the fine code of bands 0 to 4, 7,
8, 16 and 31 (fine 0 and 255), and interpolates between them at each band's load in unit cells,
the band code less the residue times its set bits. The residue, the part of a unit cell an off
band cell's plate wire leaves on the node, is the value that makes the slopes between the
measured bands smoothest (0.045 to 0.055 below). Each temperature end is one held walk in the osc
bench's cut form (REF held and toggled at the two range ends, lines from sources, a fiftieth of
each part's fastest period), cut into four or five parts no wider than 1.5 in period. The droop
is two walks of three codes (band 0, fine 255; band 16, fine 0; band 31, fine 0) at 20 and 35 mV
below the corner's supply, at the end nearer the corner's temperature, each code in both REF
states. The stretch at a drop d is a d + b d^2 through both depths, interpolated in period between
the three codes.

The bands were chosen on the osc walks of every band at fine 0 and 255 in the CI run of commit
3923fa0 (every corner, both ends). Interpolated between the chosen bands, those walks were met
within 0.23% at every band, and H at fine 128 within 4.4 fine codes. Bands 0, 1, 3, 7 and 31
alone, linear in the band code, left 0.60% and 17 codes, and twelve bands with both sides of the
carries 15|16 and 23|24 left 0.22%, so the six more codes were not worth their time.

The check between bands measures band 5, fine 77 (the code the five-code fit missed by 3.2%),
band 6, fine 200, band 12, fine 128, band 15, fine 30 and band 24, fine 160 in the table's own
walks at both ends, and in one walk of its own at the corner's temperature when that is not an
end (tt, 25 C). Its CPU is the difference between the bench's walks and the generator's at the
same corner.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Table and check walks
     - Table alone
     - Check between bands, worst
     - Table against the osc walks of the CI run
   * - tt
     - 316 s in 15 walks
     - 194 s
     - -0.54% at band 5, fine 77, 25 C (15 codes)
     - within 0.15%
   * - ss
     - 238 s in 12 walks
     - 219 s
     - -0.19% at band 5, fine 77, 0 C (10 codes)
     - within 0.20%
   * - ff
     -
     - 210 s
     -
     - within 0.20%

The table alone is ``python3 -m kayra.model.tables build`` outside signoff with the kit corner's
header, which made the committed tables, and the table and check walks are ``signoff sim
signoff/kayra.toml model`` at tt and ss on commits 5a2e0d7 and 5cad83b, beside the other helpers'
runs on the shared slots. The table costs 3.2 to 3.7 CPU minutes a corner, about the eleven
former decks' 3.1 to 3.3 in the CI run of commit 3923fa0, and the check adds about 2.0 minutes at
tt, most of it the walk at 25 C, and 0.3 at ss. ff was not run with the check; its corner
temperature is an end, as at ss.

At tt the table puts 4 GHz at band 8, fine 97, where the five-code fit had put band 7, fine 146.
There a stage noise deck found no operating point at its sixth bias point, and at fine 98 too, so
the noise was measured at fine 96 (see the design failures), and the noise decks took about 8.6
CPU minutes against 1.6. The bench then took 16.04 CPU minutes at tt, against 7.33 in the CI run
of commit 3923fa0, with 2.2 minutes of cycle model. At ss it took 7.87 against 7.58: 4.0 in the
table and check, 1.4 in the noise decks and 2.5 in the cycle model.

Loop bench
----------

The loop bench runs, at each corner, a coarse tuning on the ring deck, two tuning decks of the
whole top (aim and local), the divider delay deck, the settling run and the transistor run with
their start decks. Its cuts:

- the coarse tuning drives the code lines as the osc bench does, from sources through 2 kohm;
- the whole-top tuning decks hold every code line at the top's pins through 2 kohm in place of
  its kit buffer, at a maximum step of 0.014 of the ring period and at most 3.5 ps (3.5 ps from
  FCW 10 to 16, 2.8 ps at FCW 20);
- the transistor run holds the lines that no fine code within 24 codes of the preset can move
  (36 of 43 at tt, 37 at ff), and the fine lines that can move keep their kit buffers; the run
  fails if the logic asks for a code that a held line cannot follow;
- the transistor run keeps a 2 ps step (see the check of 2.5 ps below; at 3.5 ps it stopped at tt
  and ff and at 3 ps at ff, see the design failures).

Every whole-top deck starts each off bank plate at the level of its ring node, so that no plate
capacitor starts charged. From the ring nodes' initial conditions alone the band plates on the
nodes that start high took about 7 ns to drain, which made the tuning's first window read the ring
fast and left the transistor run's ring slowing while it was judged (see the design failures). This
is a correction, not a cut, and it adds no simulated time.

``closed_loop.py check`` (``make loop_check``) runs the tuning and the transistor run with and
without these cuts at tt. Both transistor runs start from the tuning with the cuts and step at
2 ps, so they differ only in their line drive (schematic, the signoff tt header, outside
signoff):

.. list-table::
   :header-rows: 1

   * - Part
     - Former settings
     - With the cuts
     - Difference
   * - Tuning: codes, frequency at the preset code, K
     - band 6 fine 210, 4.00073 GHz, 0.010826
     - band 6 fine 210, 3.99947 GHz, 0.010823
     - -0.031%, -0.03%
   * - Tuning CPU (coarse, aim and local)
     - 10.76 min (buffers, 3 ps)
     - 5.86 min (held, 3.5 ps)
     - 1.84 times cheaper
   * - Transistor run: count errors, free-running frequency, K on the waveform
     - 0, 4.00259 GHz, 0.010538
     - 0, 4.00265 GHz, 0.010589
     - +0.0016%, +0.48%
   * - Transistor run: waveform phase error over 11 cycles
     - 0.224 to -0.020 UI
     - 0.216 to -0.019 UI
     - at most 0.0088 UI
   * - Transistor run CPU
     - 1285 s (all lines buffered, 2 ps)
     - 884 s (36 lines held, 2 ps)
     - 1.45 times cheaper

The run with the cuts is the transistor run of the tt bench run below, whose deck is the check's
own; the check's copy of it was stopped once the bench's had ended, to save its CPU. The tuning at
3.5 ps reads the ring about 0.03% slower than at 3 ps, and the transistor run at 2 ps found the
ring 0.080% (tt) and 0.081% (ff) faster than its tuning, inside the transistor_free_offset row's
0.1%.

``signoff sim signoff/kayra.toml loop`` at tt and ff, each beside the other helpers' runs on
this machine (schematic). The runs took the settling and transistor runs at the ``short`` slot
priority in place of ``long``, because the short decks of other benches kept every slot for over
40 minutes; that changes only the order in which slots are taken. Both transistor runs first
stopped at 3.5 ps and ran again at 2 ps; the stopped attempts are in the printed CPU and are
listed apart here.

.. list-table::
   :header-rows: 1

   * - Part (CPU minutes)
     - tt
     - ff
   * - Coarse tuning, aim and local decks
     - 6.1
     - 6.3
   * - Delay deck and both start decks
     - 2.6
     - 2.6
   * - Settling run
     - 16.4
     - 16.2
   * - Transistor run at 2 ps
     - 14.7
     - 15.6
   * - Stopped transistor attempt at 3.5 ps
     - 11.8
     - 7.3
   * - ``cpu_minutes`` as printed
     - 51.55
     - 48.05
   * - Without the stopped attempt, as the bench now runs
     - 39.8
     - 40.7

A last run of the bench as committed (``signoff sim`` at tt, the long runs at the ``short``
priority, schematic) met every loop row at tt: locked 1, count_errors 0, correction_ok 1,
agree_pct 7.4, transistor_fine_step_ratio 0.974, transistor_free_offset_pct +0.078 and
transistor_agree_pct 14.0, in 39.28 CPU minutes (settling run 920 s, transistor run 884 s). ss was
not run.

The share is 60 CPU minutes for all three corners, 20 a corner, and the bench cannot reach it.
The settling run alone takes 16.2 to 16.4 minutes a corner on this machine: 90 reference cycles
of the receiver, samplers and retimer on transistors at a 3 ps step, which the lock row needs
(at tt the error last reached 0.25 UI 55 cycles after the step). The transistor run
takes 14.7 to 15.6 minutes for 48 ns of 850 devices at 2 ps. Those two runs take 31 to 32
minutes a corner, about 94 for three corners, before any tuning. With the tuning and the delay
deck the bench comes to about 40 minutes a corner here, against 49.6 to 52.1 in the last CI run,
so about 120 for three corners, twice its share.

Plate start and the 2.5 ps transistor run
-----------------------------------------

The tuning's fine step and the whole top's differed because the whole-top decks started with the
off band plates charged (see the design failures). A deck of the bench's own form holding band 3,
fine 131 for four reference periods at ss (run by hand outside signoff with the netlist of the CI
run of commit 8a8458b, schematic) read these periods in its four windows:

.. list-table::
   :header-rows: 1

   * - Start
     - Window 1
     - Window 2
     - Window 3
     - Window 4
     - CPU
   * - Ring nodes only (former)
     - 249.778 ps
     - 250.088 ps
     - 250.107 ps
     - 250.109 ps
     - 193 s
   * - Off plates at their node's level
     - 250.110 ps
     - 250.111 ps
     - 250.112 ps
     - 250.113 ps
     - 183 s

In the former start an off 16-unit band plate on p1 had reached 0.30 V of its running 0.32 V
after 20 ns. The local line takes its step from the first and third windows, so the first
window's 0.13% error went into K. With the plates started, the three local codes at ss gave equal
steps on both sides of the middle code (0.298 and 0.299 ps a code, against 0.338 and 0.300 before).

``closed_loop.py check step`` reruns a finished bench's transistor deck at a trial step of 2.5 ps
(or at 2 ps if the bench ran at 2.5 ps) in a folder beside it, with nothing else changed, and
compares the figures. It was run once on the ss bench run below, which stepped at 2.5 ps:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 2.5 ps
   * - count_errors, correction_fall_ui
     - 0, 0.203
     - 0, 0.170
   * - transistor_free_ghz, transistor_free_offset_pct
     - 4.0013, +0.076
     - 4.0005, +0.056
   * - transistor_fine_step_ratio
     - 1.007
     - 1.001
   * - transistor_agree_pct
     - 8.6
     - 17.6
   * - Largest difference of the waveform phase error over the 11 cycles
     -
     - 0.035 UI
   * - CPU of the transistor run
     - 840 s
     - 683 s

At 2.5 ps the ring ran 0.020% slower, which over ten cycles left the waveform's error 0.035 UI
higher, and the agreement figure moved by 9 points because its first cycles sit on a quantiser
boundary (below). The run was 1.23 times cheaper (the two ran at different times on the shared
machine), and the bench keeps 2 ps, because its figures moved. The tt bench
run's transistor deck below, rerun at 3.5 ps by hand, went through in 678 s, where the former
deck with charged plates had stopped at 47.175 ns at tt. Its ring ran 0.047% slower than at 2.5 ps
(transistor_free_offset_pct +0.009, transistor_agree_pct 8.2 against 7.7). ff was not tried.

``closed_loop.py check settle`` does the same for the settling run at a trial step of 4 ps. On the
same ss bench run the 4 ps run went through in 823 s against 912 s at 3 ps, only 1.11 times
cheaper, with the same figures (locked 1, settle_peak_ui 1.400, settle_last_ui 0.150, agree_pct
7.1). Its logic's error differed in 4 of 89 cycles and its waveform error by up to 0.021 UI. The
settling run's cost is therefore not set by its maximum step, and with the 5 ps stop on record the
saving of about 1.5 CPU minutes a corner was not taken.

``signoff sim signoff/kayra.toml loop`` with the plate start, at ss on commit 51fe459
(schematic, beside other benches' runs at a load of about 8, the long runs at the ``long``
priority) and at tt on commit 310336f (the long runs at the ``short`` priority, because other
benches' short decks kept every slot), against the whole CI run of commit 8a8458b. Both runs
stepped the transistor run at 2.5 ps, which the bench has since given up; the ss figures at 2 ps
are those of the check above.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, CI 8a8458b
     - ss, now
     - tt, CI 8a8458b
     - tt, now
   * - Tuning K (fine_step_ui)
     - 0.020391
     - 0.019110
     - 0.010980
     - 0.010641
   * - transistor_fine_step_ratio
     - 0.912
     - 1.001
     - 0.967
     - 1.003
   * - transistor_free_offset_pct
     - +0.092
     - +0.056
     - +0.078
     - +0.056
   * - transistor_agree_pct
     - 21.6
     - 17.6
     - 14.8
     - 7.7
   * - locked, count_errors, correction_ok, agree_pct
     - 1, 0, 1, 7.1
     - 1, 0, 1, 7.1
     - 1, 0, 1, 7.1
     - 1, 0, 1, 7.1
   * - Coarse tuning, aim and local decks (CPU minutes)
     - 5.72
     - 6.38
     - 5.37
     - 6.33
   * - Delay deck and both start decks
     - 2.47
     - 2.38
     - 2.65
     - 2.73
   * - Settling run
     - 16.18
     - 15.20
     - 15.97
     - 15.15
   * - Transistor run
     - 13.83 (2 ps)
     - 11.38 (2.5 ps)
     - 14.73 (2 ps)
     - 13.03 (2.5 ps)
   * - ``cpu_minutes``
     - 38.19
     - 35.36
     - 38.72
     - 37.24

The tuning decks simulate the same time as before at FCW 16, so their change in CPU is the
machine's load. With the transistor run at 2 ps the bench stays near 38 CPU minutes a corner,
against a share of 20. The settling run alone is 15 to 16 minutes, so the tuning, the delay and
start decks and the transistor run would have to fall to about 4 minutes together; we found no cut
of that size that keeps the rows' figures.

The agreement figure at tt and ss is set in the first cycles. The preset start
puts the true error at 0.2 UI, a boundary between the quantiser's 0.15 and 0.25 UI levels, and
the model, which samples at the tap delay ahead of t0, read the 0.25 level on one to three cycles
more than the run did in each of the three corners of the CI run of commit 8a8458b and in the ss
run at 2.5 ps above (F = 9 against 0 on the aligning edges). The model's larger first correction then
carries it ahead of the run by up to 0.04 UI. The samplers' own timing is not measured apart, so
the model's sampling point is not moved.

Loop bench at command words 10 and 20
-------------------------------------

Every window of the bench's decks is set in ring periods of the command word it runs (the ring's
start, the edges that place the first reference edge, the early pulse, the tuning windows, the
room after the last CKR edge) and in reference cycles, so the bench runs at any command word from
10 to 20. ``make loop_fcw`` runs it at tt at FCW 10 and 20, given to the bench in
``KAYRA_LOOP_FCW``; the settling run then steps FCW by a quarter (to 10.25 and 20.25). It was
run once, beside the other helpers' runs (schematic, ``signoff sim`` at tt, the settling and
transistor runs at the ``short`` slot priority as above). Both transistor runs went through at
2 ps. transistor_agree_pct comes from the runs' saved waveforms, analysed again after the model
was moved to the samplers' phase (see the design failures).

.. list-table::
   :header-rows: 1

   * - Figure
     - FCW 10 (2.50 GHz)
     - FCW 20 (5.00 GHz)
   * - Preset codes, K from the tuning
     - band 16 fine 122, 0.00401
     - band 3 fine 189, 0.01710
   * - locked, settle_peak_ui, settle_last_ui
     - 1, 1.350, 0.200
     - 1, 1.300, 0.200
   * - agree_pct (settling run)
     - 7.4
     - 7.7
   * - count_errors, correction_ok
     - 0, 1
     - 0, 1
   * - transistor_fine_step_ratio
     - 0.991
     - 0.975
   * - transistor_free_offset_pct
     - +0.032
     - +0.134
   * - transistor_agree_pct
     - 2.5
     - 8.0
   * - ``cpu_minutes``
     - 42.17
     - 40.51

At FCW 20 the transistor run's ring ran 0.134% faster than its tuning, past the 0.1% of
transistor_free_offset. The tuning decks step at 3.5 ps, a 57th of the 200 ps period there, and
read the ring slow by about that much: at FCW 16 (a 71st) the offset was 0.080%, and at FCW 10
0.032%. The tuning step now follows the period above FCW 16 (0.014 of it, 2.8 ps at FCW 20), so the
step's error there is no larger than at FCW 16. Below FCW 16 it stays at 3.5 ps, where the bench
has run, rather than growing to 5.6 ps at FCW 10. ``signoff sim`` at tt with ``KAYRA_LOOP_FCW=20``
on commit 6c81ede (schematic, with the plate start and the transistor run at 2 ps, the long runs at
the ``short`` priority; the 3.5 ps limit added after it does not act at FCW 20) met every loop row: band 4 fine 194, transistor_free_offset_pct +0.060,
transistor_fine_step_ratio 1.003, count_errors 0, correction_ok 1, agree_pct 7.1, locked 1 and
transistor_agree_pct 18.7, in 30.75 CPU minutes. The agreement figure there comes from the first
cycles as at FCW 16 (the model read F = 9 on three aligning cycles where the run read 0). FCW 10
was not run again.

Droop bench
-----------

The droop bench runs the whole transistor top at the slowest, middle and fastest codes, one
transient a code, and judges the stretch of the two periods that end after the 35 mV drop
against a settled period in the same REF state. Its deck now simulates only what that figure
needs:

- REF rises once at the pin as the supply ramp ends and stays high, so every period is in one
  REF state. With REF running, the slow and middle codes needed a REF edge among their settled
  periods and four of them before the drop; now one start-up period and one settled period come
  before it.
- The 17 code lines are tied at the top's pins, a high line to the pin supply and a low one to
  ground, through the 2 kohm that stands for the kit buffer. That removes 288 of the 1072
  devices, and a held-high line still droops with the supply as a buffer's output would.
- The maximum step is the smaller of 5 ps and a sixtieth of the period (3 ps before). A deck that
  stops is run again at 3 ps, and the bench prints it.
- Each code line, band switch gate and bank plate starts at its running level. This is not a
  cut: with the plates at 0 V the fastest code's settled periods rose from 108.71 to 109.70 ps
  over its first three periods at tt, against 110.85 ps with them set, so a reference period
  taken soon after the start read short (see the design failures).

``benches/droop.py check`` runs the three codes with each part's settings in turn, each part
adding one change to the former deck. It was run once at tt with the header and netlist of a
``signoff sim`` run (schematic, outside signoff, on commit e220dfb), beside other runs at a load
of about 8.5. The last row is ``signoff sim signoff/kayra.toml droop --corner tt`` of the same
commit at the same load:

.. list-table::
   :header-rows: 1

   * - Part
     - stretch_slow_pct
     - stretch_mid_pct
     - stretch_fast_pct
     - Time points, slow, mid and fast
     - CPU minutes
   * - former deck (as on commit 776c81a)
     - 7.950
     - 7.950
     - 6.536
     - 2228, 1525, 810
     - 3.35
   * - start levels set
     - 8.259
     - 7.926
     - 6.232
     - 2228, 1524, 810
     - 3.46
   * - REF held, one settled period
     - 7.950
     - 7.926
     - 6.251
     - 1596, 1084, 704
     - 2.44
   * - code lines held
     - 7.953
     - 7.935
     - 6.262
     - 1596, 1084, 704
     - 1.90
   * - 5 ps step (the bench)
     - 7.948
     - 7.926
     - 6.262
     - 1025, 719, 704
     - 1.48

Apart from the slow code with REF running, described below, the shortcuts moved no stretch by
more than 0.03 points, and stretch_pct, set by the fastest code, by +0.03 points. The start
levels moved it by -0.30 points: the former deck compared the
fastest code's drop with periods that were still rising. They also moved the slow code by +0.31
points in the deck with REF running, where REF fell inside the second period after the drop and
the reference came from the line between REF states. Holding REF removes that case. The settled
periods of the bench lay within 0.05 ps of each other at the middle and fastest codes.

``signoff sim`` of the bench at ss and ff on the same commit took 1.64 and 1.28 CPU minutes,
with stretch_pct 6.975 and 5.150 at the fastest code, and at tt with the wires doubled
(``--at wire_c=3e-16``) 1.32 CPU minutes with 6.334. No deck stopped at 5 ps in these runs (the
ss logs come from a second run with the same figures in 1.69 CPU minutes).
The three corners come to 4.40 CPU minutes against 11.3 in the whole CI run of commit 8a8458b.
The ss and ff corners were not compared with the former decks.

Mismatch bench
--------------

The mismatch bench searches the trip level of each of the five samplers of every case (no
mismatch and ten seeds) by bisection, one deck of one decision a step, and then runs the ring at
the middle code with that case's cells and measures the ten decision times of one period. Its
cuts:

- Seven halvings of the 500 mV span in place of nine. The final bracket is 3.9 mV, and its
  centre lies within 2 mV of the trip level, about 0.2 ps of a ring edge at the middle code, so
  within 0.01 LSB a spacing.
- Each search deck puts its one REF edge at 0.04 ns in place of 0.1 ns and ends 5 ps after the
  decision is read in place of 50 ps. The deck starts from its operating point with the level
  applied, so nothing settles before the edge. A deck now takes 81 time points against 116.
- The ring decks settle for two rising edges of p0 in place of five. On the saved waveforms of
  the former run, the DNL of the period after one to four settling cycles was within 0.003 LSB
  of the period after five for every case, which is the spread from one period to the next.

``benches/mismatch.py check --part search`` ran the search cuts alone at tt with the header and
netlist of a ``signoff sim`` run (schematic, outside signoff, on commit 63a1ce6). Against the
former settings (``signoff sim`` at tt on commit 776c81a) and the bench (``signoff sim`` at tt on
commit 63a1ce6):

.. list-table::
   :header-rows: 1

   * - Figure
     - Former settings
     - Search cuts
     - The bench (search cuts, two settling cycles)
   * - dnl_lsb (seed 7 in each)
     - 0.3411
     - 0.3433
     - 0.3423
   * - dnl_lsb_nominal
     - 0.1011
     - 0.0946
     - 0.0944
   * - largest change of a seed's DNL from the former
     -
     - 0.0045 (seed 6)
     - 0.0055 (seed 6)
   * - trip_nominal_mv
     - 323.14
     - 324.61
     - 324.61
   * - offset_worst_mv, offset_random_worst_mv
     - 87.40, 60.55
     - 87.89, 62.50
     - 87.89, 62.50
   * - Search decks, CPU minutes
     - 99, 0.96
     - 77, 0.72
     - 77, 0.74
   * - Ring decks, CPU minutes
     - 11, 1.32
     - 11, 1.53
     - 11, 1.04
   * - ``cpu_minutes``
     - 2.29
     - 2.26
     - 1.78

The former run was made at a load of about 2 and the other two at about 9, so its CPU is not
comparable with theirs; the whole CI run of commit 8a8458b gave 3.5 CPU minutes at tt. The
sampler fault (``tests/faults/sampler_input_flavour.patch`` on a copy, ``signoff sim`` at tt
on commit 63a1ce6) gave dnl_lsb 0.7938 (seed 1) against the limit of 0.5, with 0.5234 for the
case without mismatch, in 2.38 CPU minutes.

Whole CI run
------------

The ``.ci/run`` of commit fea67a7, in a clean clone with an empty HOME on a machine of 8 cores,
took 2432 s and ended SIGNOFF OPEN with exit 0 (1382 tests passed, faults 2 of 2 in 20 s; the
clone had no ``../shared`` beside it, so signoff did not compare the lock there, and ``signoff
lock`` in the working tree read LOCK PASS). It is the first run with the fine cells behind their
stage's window and the code-step bench at 160 phases on the five taps, with the hop 7|8 and the
row at ss, 0 C. Each bench's CPU minutes, as it printed them (schematic runs, the model rows from
the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan, all corners
   * - ``codestep``
     - 31.53
     - 46.03, and 45.28 at 0 C
     - 37.13
     - 160.0
     - 18
   * - ``loop``
     - 16.08
     - 15.70
     - 16.98
     - 48.8
     - 60
   * - ``readout``
     - 9.61
     - 9.95
     - 10.73
     - 30.3
     - 40
   * - ``model``
     - 4.69
     - 4.81
     - 4.74
     - 14.2
     - 28
   * - ``osc`` (0 and 105 C)
     - 2.01, 2.54
     - 2.37, 2.71
     - 1.86, 2.48
     - 14.0
     - 22
   * - ``droop``
     - 0.55
     - 0.65
     - 0.64
     - 1.8
     - 8 with power and mismatch
   * - ``mismatch``
     - 0.95
     -
     -
     - 0.95
     - 8 with power and droop
   * - ``logic``
     - 3.44
     -
     -
     - 3.4
     - 10 with the flow

The benches come to 273.5 CPU minutes against the 200 of the plan, so cpu_shares stays in
``signoff/pending``. The code-step bench alone is 160.0 of them, about nine times its share: each
run is 180 single-hop decks and two fine walks with their fills (10 to 62 single steps a fine walk,
most at the fastest band, where the windowed fine steps move the ring most). The loop, read-out and
model benches took about half their CPU of the run of commit 68037ab below, although their ring
grew from 205 to 325 transistors and a code-step hop deck took about 1.5 times the CPU per ns of
the former ring in paired runs at ss, 0 C. The load on the machine was not recorded in either run,
and a device-step costs up to twice as much on a loaded machine.

A second ``.ci/run``, of commit 29844ed (the same code but for how the fill steps are built, and
docs), in a clean clone with ``../shared`` beside it and an empty HOME, took 2375 s and ended
SIGNOFF OPEN with exit 0 (lock PASS, faults 2 of 2 in 20 s), with every figure equal to that run's.
Its benches took 299.6 CPU minutes: code-step 35.70, 53.20, 42.89 and 48.60 at 0 C (180.4), loop
17.03, 16.95 and 18.14 (52.1), read-out 9.83, 10.41 and 10.85 (31.1), model 5.08, 5.11 and 4.86
(15.1), osc 14.6, droop 2.0, mismatch 0.98 and logic 3.42.

A third ``.ci/run``, of commit 1230627 (the code of commit 29844ed, with doc changes), in a clean
clone with ``../shared`` beside it and an empty HOME on another machine of 8 cores, took 5962 s and
ended SIGNOFF OPEN with exit 0 (1382 tests passed in 100 s, lock PASS, faults 2 of 2 in 35 s, 2.22
CPU minutes), with every figure equal to that run's. Each bench took about 2.2 times its CPU
minutes of that run: code-step 79.09, 114.20, 95.01 and 108.87 at 0 C (397.2), loop 34.78, 36.15
and 39.22 (110.2), read-out 22.18, 22.95 and 24.65 (69.8), model 11.97, 11.23 and 10.74 (33.9),
osc 36.7 over its six runs, droop 4.6, mismatch 2.09 and logic 8.28, 662.8 in all. The shell's
``time`` read 667.8 CPU minutes of user time for the whole run. With the same decks, steps and
figures, the CPU time of the benches differed by a factor of about 2.2 between the two machines;
on this one the 200 minutes of the plan are under a third of the benches' CPU.

Before the run of commit fea67a7, the run of commit 68037ab, in a clean clone with an empty HOME
on 8 cores, took 2489 s and ended SIGNOFF OPEN with exit 0 (1368 tests passed, lock PASS, faults 2
of 2 in 54 s). It differs from the run of commit 6ca52fe below only in doc files, a model-table helper that
nothing read, and the model bench's noise, which no longer falls back to a neighbouring fine code;
every figure came out the same. Each bench's CPU minutes, as it printed them (schematic runs, the
model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan, all corners
   * - ``loop``
     - 33.82
     - 31.40
     - 33.47
     - 98.7
     - 60
   * - ``readout``
     - 22.47
     - 22.93
     - 24.21
     - 69.6
     - 40
   * - ``codestep``
     - 13.89
     - 13.03
     - 17.48
     - 44.4
     - 18
   * - ``model``
     - 10.70
     - 8.48
     - 9.17
     - 28.4
     - 28
   * - ``osc`` (0 and 105 C)
     - 3.04, 3.79
     - 3.59, 4.15
     - 2.35, 3.73
     - 20.7
     - 22
   * - ``droop``
     - 1.33
     - 1.48
     - 1.15
     - 4.0
     - 8 with power and mismatch
   * - ``mismatch``
     - 1.53
     -
     -
     - 1.5
     - 8 with power and droop
   * - ``logic``
     - 8.71
     -
     -
     - 8.7
     - 10 with the flow

The benches come to 275.9 CPU minutes, against the 200 of the plan, so cpu_shares stays in
``signoff/pending``; on a machine of 2 cores the work would take about two and a half hours.

The run before it, of commit 6ca52fe in a clean clone with an empty HOME on this 8-core machine,
took 2681 s and ended SIGNOFF OPEN with exit 0 (1372 tests passed, lock PASS, faults 2 of 2 in
48 s). It is the first run with the loop-gain control, the band-line tables, H for each band
boundary, the lost-reference freeze and the calibration through droops. Each bench's CPU minutes,
as it printed them (schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan, all corners
   * - ``loop``
     - 32.35
     - 33.12
     - 33.03
     - 98.5
     - 60
   * - ``readout``
     - 20.75
     - 21.49
     - 24.40
     - 66.6
     - 40
   * - ``codestep``
     - 13.95
     - 14.15
     - 18.84
     - 46.9
     - 18
   * - ``model``
     - 11.36
     - 9.27
     - 9.10
     - 29.7
     - 28
   * - ``osc`` (0 and 105 C)
     - 3.82, 4.89
     - 4.00, 5.30
     - 3.59, 4.69
     - 26.3
     - 22
   * - ``droop``
     - 1.44
     - 1.68
     - 1.08
     - 4.2
     - 8 with power and mismatch
   * - ``mismatch``
     - 1.86
     -
     -
     - 1.9
     - 8 with power and droop
   * - ``logic``
     - 7.68
     -
     -
     - 7.7
     - 10 with the flow

The benches come to 281.8 CPU minutes. The model bench grew by about 9 minutes over the run of
commit 988b7ca: the band-line table's walks and the check between bands take about 4 to 5 a corner
against 3, the noise decks at tt ran two nudged bias points, and the cycle model runs every FCW
until the in-lock scale converges. The logic bench grew by about 6 with the cases of the loop-gain
control, the lost reference and the calibration in droops. The transistor benches ran the same
decks as in the runs below, within the spread of 5 to 50% seen between runs here.

The run before that, of commit 3923fa0 in a clean clone with an empty HOME on this 8-core machine,
took 3073 s and ended SIGNOFF OPEN with exit 0 (tests passed, lock PASS, faults 2 of 2 in 106 s).
Its process tree used 17 952 CPU seconds, about 299 minutes, and its benches printed 293.9 CPU
minutes (schematic runs, the model rows from the model): loop 36.93, 35.94 and 37.88 at tt, ss
and ff (110.8), read-out 24.09, 26.01 and 26.82 (76.9), code-step 15.59, 14.70 and 19.19 (49.5),
osc 3.64 and 4.65 at tt, 3.81 and 5.00 at ss, 3.33 and 4.56 at ff (25.0), model 7.33, 7.58 and
8.83 (23.7), droop 1.39, 1.60 and 1.25 (4.2), mismatch 1.80 and logic 2.01. Its benches are
those of the run of commit 988b7ca below, but for the shared start levels of the loop and droop
decks, which give the same initial conditions. Nothing else ran on the machine, yet each bench
took 5 to 50% more CPU than in that run, so the CPU of a bench moves by that much from run to
run here. Both runs are over the 200 of the plan, and on a machine of 2 cores this one would need
about two and a half hours.

The one before it:

One ``.ci/run`` of commit 988b7ca in a clean clone with an empty HOME on this 8-core machine took
2378 s and ended SIGNOFF OPEN with exit 0: tests passed, lock PASS, faults 2 of 2 in 114 s, and
every failing item of the specification in ``signoff/pending``. For its first seven minutes the
wire-load study's last loop and read-out runs shared the cores with it. The process tree used
15 003 CPU seconds, about 250 minutes, with set-up and tests. Each bench's CPU minutes, as it
printed them (schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All corners
     - Share in the plan, all corners
   * - ``loop``
     - 30.70
     - 31.12
     - 33.97
     - 95.8
     - 60
   * - ``readout``
     - 20.87
     - 22.15
     - 23.93
     - 67.0
     - 40
   * - ``codestep``
     - 11.30
     - 10.65
     - 14.29
     - 36.2
     - 18
   * - ``model``
     - 5.33
     - 6.41
     - 8.57
     - 20.3
     - 28
   * - ``osc`` (0 and 105 C)
     - 2.73, 4.07
     - 2.80, 3.78
     - 2.84, 2.98
     - 19.2
     - 22
   * - ``droop``
     - 0.93
     - 1.28
     - 0.99
     - 3.2
     - 8 with power and mismatch
   * - ``mismatch``
     - 1.20
     -
     -
     - 1.2
     - 8 with power and droop
   * - ``logic``
     - 1.90
     -
     -
     - 1.9
     - 10 with the flow

The benches come to 244.8 CPU minutes, and with the faults' reruns of the logic and mismatch
benches (about 3) to about 248, against the 200 of the plan, so cpu_shares stays in
``signoff/pending``. On a machine of 2 cores the same work would take about 124 minutes at these figures,
past CI's limit of 120 minutes. The figures are lower than those of the single-bench runs above,
taken while six benches ran beside each other at a load of 8 to 10, by about 10 to 30%: the
code-step bench's held hops, for one, took 250 CPU seconds at tt at a low load against 374 near 9.
The loop, read-out and code-step benches still hold the total over 200 (see the attempts on the
CPU budget).

Earlier whole CI runs
~~~~~~~~~~~~~~~~~~~~~

One ``.ci/run`` of commit d59b7fc in a clean clone with an empty HOME on this 8-core machine took
3670 s: set-up and tests about 90 s, the specification rows 3425 s and the two faults 125 s. It
ended SIGNOFF FAIL, because the model bench stopped at ff in a ring noise deck whose operating
point failed and the transistor agreement missed at ss (21.6%). Each bench's CPU minutes, as it
printed them (schematic runs, the model rows from the model):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Share in the plan, all corners
   * - ``loop``
     - 39.5
     - 38.9
     - 42.4
     - 60
   * - ``readout``
     - 26.6
     - 27.3
     - 27.9
     - 40
   * - ``model``
     - 12.7
     - 13.1
     - stopped
     - 28
   * - ``osc`` (0 and 105 C)
     - 5.3, 6.8
     - 5.8, 7.1
     - 5.2, 6.7
     - 22
   * - ``codestep``
     - 24.4
     - 26.3
     - 25.6
     - 18
   * - ``droop``
     - 3.6
     - 4.8
     - 2.9
     - 8 with power and mismatch
   * - ``mismatch``
     - 3.5
     -
     -
     - 8 with power and droop
   * - ``logic``
     - 2.2
     -
     -
     - 10 with the flow

With the model bench at ff (12.8 CPU minutes in a ``signoff sim`` run of the mended tree outside
CI) and the faults' reruns of the logic and mismatch benches (about 6), the benches and faults
come to about 370 CPU minutes against the 200 of the plan. The run is bound by CPU: 370 CPU
minutes on 8 cores is 46 minutes, and the read-out and loop benches, whose commands started after
the first eight, ended it. On a machine of 2 cores the same work would take about three hours,
past CI's limit of 120 minutes, which stands in ``signoff/pending`` as cpu_shares. The code-step
bench grew with its 30 ns held hops and the spare settling periods of its pilot walks on the
binary bank; the loop bench's settling run (about 16 CPU minutes, 90 reference cycles) and its
transistor run at 2 ps (about 15) hold it near 40 a corner.

The former whole CI run, of commit f6295a1 on the ring with 31 unit band cells and the two-flop
retimer, took 3611 s with 407.6 CPU minutes of benches, without the osc and code-step benches.

The next whole run, of commit 8a8458b with the mended noise deck, took 3870 s on the same machine
and ended SIGNOFF OPEN with exit 0. Its bench CPU minutes were within a few percent of the table
above (loop 38.7 and 38.2 at tt and ss, read-out 25.2, 27.5 and 28.3, model 12.8, 13.8 and 13.7,
code-step 20.8, 21.6 and 24.3), with the faults at 128 s.
