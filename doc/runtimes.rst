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
CPU minutes, follow, and the read-out walk comes last, its slices of about six minutes filling the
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
   * - ``loop`` (tuning 6.1, delay and start decks 2.6, settling run 16.4, transistor run at 2 ps
       14.7 at tt, with 11.8 more for a stopped attempt at 3.5 ps; see the loop bench below)
     - tt, ff
     - 51.55, 48.05 (39.8, 40.7 without the stopped attempts)
     - 60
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

Loop bench
----------

The loop bench runs, at each corner, a coarse tuning on the ring deck, two tuning decks of the
whole top (aim and local), the divider delay deck, the settling run and the transistor run with
their start decks. Its cuts:

- the coarse tuning drives the code lines as the osc bench does, from sources through 2 kohm;
- the whole-top tuning decks hold every code line at the top's pins through 2 kohm in place of
  its kit buffer, at a 3.5 ps maximum step;
- the transistor run holds the lines that no fine code within 24 codes of the preset can move
  (36 of 43 at tt, 37 at ff), and the fine lines that can move keep their kit buffers; the run
  fails if the logic asks for a code that a held line cannot follow. It keeps a 2 ps step,
  because at 3.5 ps it stopped at tt and ff (see the design failures).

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
0.032%. A tuning step that follows the period would remove it; this was not run.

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
