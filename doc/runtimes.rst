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
   * - ``loop`` (tuning 6.1, delay and start decks 2.6, settling run 16.4, transistor run at 2 ps
       14.7 at tt, with 11.8 more for a stopped attempt at 3.5 ps; see the loop bench below)
     - tt, ff
     - 51.55, 48.05 (39.8, 40.7 without the stopped attempts)
     - 60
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
   * - ``model`` (table decks 4.3, noise decks 1.6, cycle model 8.0 at tt), before the cuts
       below 19.86 and 22.29
     - tt, ss
     - 13.90, 14.52
     - 28
   * - ``osc`` (64 codes in six to eight transients with REF held, the REF step at the range
       ends and one middle part; seven fine carries at 105 C)
     - tt at 0 C, ss at 105 C
     - 5.32, 7.02
     - 22
   * - ``codestep`` (a calibration transient, pilot and rest walks and a 30 ns held hop a band
       set, REF held, about three periods a step)
     - tt
     - 18.93
     - 18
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

The oscillator bench measures each code over about 1.4 cycles, one cycle after its switch, in
whichever REF state REF is held in. REF toggles once at each range end and at the first code of
the middle part, which gives the period step between the REF states (1.26 to 1.31 ps at tt,
0 C, 1.43 to 1.52 ps at ss, 105 C), and every code measured in one state takes its mean over a
reference period from that step, interpolated in period. The bands are split into transients no
wider than 1.5 times in period, each at a sixtieth of its fastest period, and the longest are
submitted first. Its cost now sits in the codes themselves (about 2.4 cycles a code at a sixtieth
of the period), the four start-up cycles of each transient, the guide corners through each line
switch and the 500 ps of sampler decisions after each rising REF toggle. The six runs are
projected at about 35 CPU minutes at this load, about 1.6 times the share; the ss and ff
runs at 0 C and the tt and ff runs at 105 C were not run after the change. The fine carries are
measured at 105 C only, with three of the seven carries into the alike 32-unit thermometer cells,
and the band steps come from the overlap codes themselves at no cost. In the ss run above the
carries 1 to 2 and 3 to 4 read high (see the design failures); with the mean step's pair moved to
the end of each carry transient they were rerun alone, in 1.47 CPU minutes.

The code-step bench holds REF low through every walk, so the samplers load every period alike and
no REF load is fitted. This took the walks from 51 947 to about 36 600 time points at tt. The
held hop of each band set (30 ns at a sixtieth of the period, 18 084 time points at tt, of which
13 024 for the fastest set) adds about half of that back, so the bench stays over its share at
about 55 to 60 CPU minutes for its three corners at this load, against 42.9 before the held
hops. The walks stay in a pilot and a rest transient each, because the rest are placed from the
periods and segments the pilot measures, and the pilot's two points are two of the eleven. A held
hop at a thirtieth of the period did not start (see the design failures). The ss and ff corners
were not run after the change.

Ring shortcut
-------------

The oscillator bench holds REF still at the pin while it measures a code, starts measuring one
period after the code's lines switch, and steps at a sixtieth of the fastest period in its
transient, with the code lines driven from sources through 2 kohm. ``make ring_check`` compares
it with 2 ps runs over two whole reference periods, with REF running and the lines behind the kit
buffers. Each shortcut code follows the code the bench measures before it, so band 16, fine 0
follows the release of every fine line. It was run once at tt and 0 C with the signoff header
(schematic, this ring):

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

The code-step bench's held hop was compared once at tt on the fastest band set (band 1, fine 15
to band 0, fine 97), where the bench steps at 2.36 ps: at 2 ps the settled period was 142.441 ps
and the second period after the hop -0.047% from it, against 142.524 ps and -0.046% in the bench.
The 2 ps run came from ``benches/ring_check.py --part hold``, whose run at a thirtieth of the period
stopped (see the design failures), so that check was stopped and its 2 ps record judged with the
bench's own measure. The code-step walks with REF held were not compared with 2 ps runs.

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

Whole CI run
------------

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
