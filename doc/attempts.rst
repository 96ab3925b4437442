Attempts on unmet rows
======================

Each row that is still missed keeps its attempts here, with what was changed and the figure it
gave. The figures are schematic ngspice runs at the corner named.

Fine-bank carry steps (R10)
---------------------------

The step at every binary carry of the fine code must lie within 0.5 to 1.5 mean fine steps at
every corner and with every wire load doubled, so that the loop gain holds across a carry. The
figures below are ``kayra.osc.carry_steps`` at band 0, in mean fine steps, from ring decks run
outside signoff with each corner's kit header.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Result
   * - 1
     - Series fine cells (capacitor, plate wire of 0.15 fF, one-fin switch), each capacitor
       trimmed at tt for its weight against the wire on its plate.
     - Binary carries 1 to 2 up to 15 to 16: 0.84, 0.89, 0.31, -0.29 at tt, 0.96, 0.95, 0.15,
       -0.81 at ss, 1.69, 1.60, 0.06, -0.27 at ff. Thermometer carries 0.21 to 1.78 at tt,
       -0.95 to 0.77 at ss, 1.75 to 2.97 at ff, and 6.1 to 7.1 at tt with the wires doubled.
       The weight of a series cell rests on the parasitic of its own plate, which moves with the
       corner and the wire.
   * - 2
     - Lumped cells whose capacitor, switch and plate wire all scale with the weight, so the
       ratios hold by construction.
     - With a unit step near 15 aF against 0.15 fF of wire per unit, each off cell leaves most
       of its capacitor on the node, about 10 fF per stage in all. The fastest code at ss,
       105 C fell to about 3.25 GHz against 6.19 GHz with the series bank, so range_high
       (5.0 GHz, and 5.35 GHz in the plan) is lost.
   * - 3
     - Off plates driven by a bus that follows the ring node, so an off cell carries no charge.
     - Range held with margin (6.65 GHz fastest at ss, 105 C, 2.38 GHz slowest at ff, 0 C), but
       the carries reached 16 mean steps at tt, because the bus's speed depends on how many
       plates it drives, so each toggle moves every other cell. The ring grew from 235 to 389
       devices. Reverted.

   * - 4
     - Every fine cell is n copies of one unit (capacitor, one-fin switch, plate wire and
       holding resistor all scale with n), with the unit's plate wire a thirty-second of a routed
       plate, so a 32-unit thermometer cell carries the 0.15 fF of one plate and the binary cells
       the matching fraction. The ring's inverters grew so the off residue costs no range.
     - 0.974 to 1.058 at tt, 0.987 to 1.095 at tt with the wires doubled and 0.951 to 1.350 at
       ss (ss on a version with 100 Mohm unit holds), all within the window. At ff the carries
       1 to 2 (1.723) and 7 to 8 (0.499) fall outside it, with 3 to 4 at 1.466 and 15 to 16 at
       0.507 and the rest 0.976 to 1.145. The cells are exact multiples by construction, so the
       ff figures point at the measurement: a step of about 92 fs against time steps near 1.7 ps
       over two measured cycles. The oscillator bench's own carry run at tt, 105 C (on the ring
       of the same structure before its last sizing) gave 0.843 to 1.320.
   * - 5
     - No change to the cells. The osc bench measures each carry pair from 500 ps after a rising
       REF edge, past the samplers' decisions, which shorten the period by about 0.1 ps for
       about 450 ps. Its first version of this schedule had begun every other pair 80 ps after
       the edge and read 1.49 to 1.71 there.
     - 0.968 to 1.057 at tt, 0.977 to 1.048 at ss and 0.959 to 1.086 at ff, all at 105 C, from
       ``benches/osc.py`` run outside the configuration (schematic). The window holds at every
       corner. With the wires doubled the carries were last measured at tt in attempt 4.

Analysis: a series switched-capacitor cell cannot hold binary weights against a fixed plate
parasitic that is ten times its step, and scaling the parasitic with the weight leaves the off
capacitance on the node. The next candidate is a cell with no floating plate, such as a MOS
capacitor whose source and drain are driven by the code line, whose step then scales with its
fin count. Its fixed capacitance costs range, so it needs a ring sized for it. Attempt 4 took
the other way, a ring sized for the scaled cells, and left only the ff carries open. Attempt 5
showed those to be the samplers' decisions in the measured window rather than the cells, and the
row holds at every corner.

Bandwidth and phase margin after calibration
--------------------------------------------

The rows bandwidth_high (at most 6 MHz) and phase_margin (at least 50 degrees) are computed from
the z-domain loop with the gains the logic normalised at start-up, the true K from the corner's
table at the codes it chose, and the quantiser's small-signal gain at the model's own in-lock
wander, checked with about 1 ps of phase modulation in lock. Figures from
``signoff sim signoff/kayra.toml model --corner tt|ss|ff`` (model, on tables from the schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Result
   * - 1
     - Normal setting normalised for 3.5 MHz with a quantiser gain of 1 (alpha and rho from the
       linear loop).
     - Bandwidth 36.7 to 43.1 MHz at tt, 18.6 to 26.3 MHz at ss, 43.8 to 47.4 MHz at ff; margin
       39.3, 57.4 and 31.4 degrees. The in-lock wander is 0.005 to 0.011 UI, so the boundary's
       gain 0.1 / (sqrt(2 pi) sigma) is 4 to 9. The modulation check reads 4 to 29% below the
       prediction.
   * - 2
     - While lock was asserted in PLL mode on the normal setting and |e| stayed within one
       quantiser level, KP and KI were both shifted right by a register (3, a factor of 8);
       acquisition, the lock count and the 10 MHz setting kept their gains. Shifting every locked
       edge instead had lost lock on a fraction-only FCW write and peaked at 0.558 UI in a hop
       ramp, because errors of more than a level see the quantiser's linear gain.
     - Bandwidth 1.40 to 1.73 MHz at tt, 0.82 to 0.86 MHz at ss, 1.74 to 2.52 MHz at ff; margin
       55.3, 40.1 and 60.3 degrees; and the jitter at ss rose to 9.1 ps against 5 (8.2 ps from
       the ring's white noise alone). The slower loop let the in-lock wander grow to 0.011 to
       0.035 UI, which lowered the detector's gain, so bandwidth and wander settled together 20 to
       30 times lower rather than 8. The change made the jitter row fail and was not kept.
   * - 3
     - KP and KI of the normal setting scaled in lock by a register ``lock_gain`` in sixteenths
       instead of a shift, under the same conditions as attempt 2, so that the gain can sit
       between the factors of 2 and 4. The scale was chosen from a sweep of the model's loop rows
       on the tables and noise of the whole CI run before this change, run by a script outside
       signoff: with a scale of 8/16 the bandwidth was 14.5 to 23.4 MHz at tt, 5.39 to
       6.68 MHz at ss and 22.3 to 32.5 MHz at ff, with 52.4 degrees least and 2.90 ps at ss; with
       5/16 it was 6.44 to 8.47, 2.58 to 2.83 and 9.88 to 14.3 MHz, with 4.09 ps; with 4/16 it
       was 4.46 to 5.33, 1.89 to 2.06 and 6.80 to 8.77 MHz, with 5.02 ps at ss, so bandwidth_low
       and jitter failed there. 6/16 was kept.
     - With 6/16, on the same tables: bandwidth 8.81 to 12.55 MHz at tt, 3.43 to 3.87 MHz at ss,
       13.47 to 21.12 MHz at ff; margin 66.6, 69.9 and 60.9 degrees, so phase_margin is met at
       every corner; jitter at ss 3.50 ps (ring white noise 3.35 ps alone); lock time unchanged
       (6.50, 6.52, 6.14 us). The modulation check reads 15% below the prediction at tt, 26% above
       at ss and 28% below at ff. bandwidth_high stays unmet at tt and ff. In the whole CI run that
       followed, on its own tables: 7.39 to 11.42 MHz at tt, 3.13 to 3.71 MHz at ss, 14.90 to
       22.41 MHz at ff; margin 67.4, 69.2 and 60.1 degrees; jitter 3.52 ps at ss, and 3.25 ps
       with the sigma-delta held off, which was not looked into.
   * - 4
     - Automatic loop-gain control in lock in place of ``lock_gain`` (the architecture's Loop
       section). A square wave of 0.002 UI (``probe_amplitude`` 2097) with a period of 64
       reference cycles is added to the ring's phase ahead of the quantiser, as a one-edge pulse
       of 2A/K through the sigma-delta at each of its edges. Its sign is correlated with the PI
       output, in windows of one period from a quarter period to the next, and a sign-sign LMS
       moves the in-lock scale ``lock_scale`` (u2.14, reset 0.125) toward a correlation of 0.88
       normalised to 4A a period (``lms_target`` 901), one decision every 16 periods, with a
       first step of a quarter of the scale that halves at each reversal down to 1/32. The scale
       acts on the two quantiser levels around the lock point only, with e - sign(e)·0.05·(1 -
       scale) beyond, and KP and KI stay the normal setting's. The noise draws use each command
       word's own period, and the figure takes the mean scale and the wander over 16 decisions
       after the scale converges (from the 64th decision after lock, at the first decision at
       which the means of the last two sets of 16 agree within 1/16).
     - ``signoff sim`` of the model bench at tt on this tree with its own band-line tables
       (schematic tables, model rows): 3.39 to 4.18 MHz, 69.8 degrees least, converged scales
       0.097 to 0.216 after 64 to 77 decisions; the sweep at a third of the in-lock wander,
       fitted with the z-domain loop, read 3.23 and 3.09 MHz at FCW 10 and 20. On the tables
       and noise sources of the whole CI run of commit 3923fa0 (``benches/model_bench.py
       --table``, outside signoff): 3.12 to 4.76 MHz at ss and 3.32 to 4.05 MHz at ff, with
       69.2 and 69.7 degrees; jitter at ss 2.361 ps (2.285 ps with the probe held off at the
       same scale), and the probe's sideband at 3.9 MHz -43.0 to -43.4 dBc. With the noise
       per period and the former fixed scale of 5/16 the same tables had given 6.94 to 31.67,
       3.21 to 16.86 and 9.68 to 39.10 MHz. In the whole CI run of commit 6ca52fe, on its own
       tables: 3.39 to 4.18 MHz at tt, 3.25 to 4.67 MHz at ss and 3.47 to 4.17 MHz at ff, with
       69.8, 69.5 and 70.0 degrees; converged scales 0.097 to 0.216, 0.143 to 0.361 and 0.084 to
       0.163; the sweep, fitted, read 3.23 and 3.09, 2.98 and 2.69, and 2.94 and 3.61 MHz at FCW
       10 and 20, 17.7 to 24.5% below the figure at its worst FCW; jitter at ss 2.159 ps (2.038 ps
       with the probe held off), the probe's sideband -42.1 to -42.9 dBc, and lock time 11.30 to
       11.64 us with the longer calibration. bandwidth_low, bandwidth_high and phase_margin are met
       at every corner in these runs.

Analysis: with lock on a level boundary the detector is bang-bang, and its gain is
0.1 / (sqrt(2 pi) sigma) for an in-lock wander sigma. At ss the ring's own noise sets the wander
(0.014 to 0.015 UI with 6/16), and it grows as the gain falls; at tt and ff the sigma-delta and
the quantiser's limit cycle set it (0.004 to 0.007 UI), and it hardly moves with the gain. So at
any one in-lock gain the bandwidth at ff is 4.3 to 5.5 times that at ss in the sweep of attempt 3,
while the row's window from 2 to 6 MHz spans 3 times, and the jitter at ss rises past 5 ps once
the bandwidth there falls to 2 MHz. No fixed gain meets bandwidth_low, bandwidth_high and jitter at
once with this quantiser, so bandwidth_high stays unmet after three attempts. Its best figure is
22.4 MHz at ff in the whole CI run with the kept scale of 6/16, and 8.8 MHz with 4/16 on the earlier tables, which fails bandwidth_low and jitter.
The way out is a detector whose gain does not rest on the wander: a phase quantiser whose level
is near the wander (several times finer than a tenth of the period), or an in-lock gain that the
logic calibrates from the detector's measured response to a known modulation of the reference
phase. The fourth attempt took the second way, and met bandwidth_low, bandwidth_high and
phase_margin at every corner in the runs above.

Band hop through the ramp
-------------------------

The row hop_ramp_hops asks for at least one band hop through the ramp from a fine code one tenth
from the end the drift runs toward.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Change
     - Result
   * - 1
     - At each of FCW 10, 15 and 20 the model starts on the band whose lock code lies nearest
       fine 26 at 0 C.
     - 2 hops at tt and 3 at ff; none at ss. At FCW 20 at ss the band step H is 123 codes and
       the only band that locks at 0 C is band 0, the fastest, at fine 131, so the heating drift
       ends near fine 41 and never reaches the hop threshold at 16.

   * - 2
     - The start moves to the command word nearest each of FCW 10, 15 and 20, in the logic's
       1/16 steps and inside 10 to 20, at which a band locks with its fine code a tenth of the
       range from the end the drift runs toward (``kayra.model.figures.hop_start``); the model
       calibrates and starts at that word. The gains are those of attempt 3 above.
     - On the same tables as attempt 3 above, outside signoff: 3, 1 and 5 hops at tt, ss and
       ff. At ss the FCW 20 case runs at FCW 19.4375 from band 2, fine 26, and hops once, with a
       peak of 0.151 UI and no loss of lock. The whole CI run that followed gave 3, 1 and 5 hops,
       a peak of 0.150 UI and no loss of lock, so hop_ramp_hops is met.

Analysis: at ss, FCW 20 lies on the fastest band, where the drift runs toward an end with no
band beyond it, so the start one tenth from that end is found at the nearest word a band holds
there, 3% below.

After the ring's stacked inverters and unit fine cells the fine step grew about 1.4 times, and
with 6/16 the whole CI run of that ring gave 11.38 to 23.62 MHz at tt, 4.48 to 10.21 MHz at ss and
13.66 to 35.32 MHz at ff, with 49.57 degrees at ff, under phase_margin. The scale went to 5/16,
which is not a fourth attempt on bandwidth_high but the margin's repair. The whole CI run of commit
f6295a1 gave 8.46 to 16.91 MHz at tt, 3.72 to 7.12 MHz at ss and 10.47 to 29.70 MHz at ff, with
63.7, 70.4 and 54.8 degrees and 2.32 ps of jitter at ss (model on schematic tables).

CPU budget of the benches
-------------------------

Every bench and fault together must stay within 200 CPU minutes, so that CI ends in about 30
minutes on 8 cores and within 120 on a machine of 2 cores. The figures are CPU minutes as the
benches print them, taken from the kernel for the bench and its ngspice children, at a load of
about 8 on this 8-core machine (schematic runs, the model rows from the model).

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Change
     - Result
   * - 1
     - The read-out walk as one transient a target, the oscillator decks with REF held and the
       code lines held through 2 kohm, the model's ring decks alike, the slot count from the
       process's CPU affinity and every computing worker in a slot.
     - The whole CI run of commit f6295a1, without the osc and code-step benches, took 407.6
       CPU minutes of benches.
   * - 2
     - The read-out walk cut to 2 ps within 10 ps of each phase where the count or the
       retimer's rule can change, with one point in each gap; the osc and code-step benches in
       the configuration with REF held while a code is measured.
     - The whole CI runs of commits d59b7fc and 8a8458b took about 370 with the osc and
       code-step benches: loop 38 to 42 a corner, read-out 25 to 28, code-step 21 to 26, osc 37
       for six runs, model 13 to 14, droop 3 to 5, mismatch 3.5, logic 2.2 and the faults about 6.
   * - 3
     - Bench by bench: the droop decks with REF and the code lines held, a step of a sixtieth of
       the period up to 5 ps and every node started at its running level; the mismatch bench's
       trip search in seven halvings and its ring decks two settling cycles long; the osc walk at
       a fiftieth of the period with two start-up cycles and shorter windows; the code-step decks
       with the samplers' output side left out while REF is held and a calibration without kit
       buffers; the read-out shapes in one short run a target and a coarser retimer grid; a
       faster bit-true controller copy in the cycle model. Each cut was compared once with its
       former settings at one corner (doc/runtimes.rst).
     - In ``signoff sim`` runs of commits 8de76f0 to 959ab73: droop 1.28 to 1.64 a corner,
       mismatch 1.78, osc 27.0 for six runs, code-step about 14 to 21 a corner, model 6.5 and 7.7
       at ss (two runs), read-out 26.3 to 27.9 and loop 35 to 38, at a load of 8 to 10. The
       whole CI run of commit 988b7ca then took 244.8 CPU minutes of benches and about 248 with
       the faults, 2378 s on 8 cores: loop 95.8, read-out 67.0, code-step 36.2, model 20.3, osc
       19.2, droop 3.2, logic 1.9 and mismatch 1.2. The whole CI run of commit 3923fa0, with
       the same benches, took 293.9 CPU minutes of benches, 3073 s.

Steps coarser than the benches now take were tried in the same work and dropped, each because it
moved a figure: the loop's transistor run at 2.5 ps moved transistor_agree_pct at ss from 8.6 to
17.6 on the same deck for 1.2 times less CPU; its settling run at 4 ps saved only 1.11 times; the
code-step held hop at a thirtieth, a fortieth and a forty-fifth of the period moved the first
period after the hop by 0.11 to 0.5% and its settled period by 0.8%; the read-out walk at 4 ps
stopped at tt; the osc carries at a fiftieth of the period moved by up to 0.095 mean steps.

Analysis: three benches hold the total over 200. The loop's settling run of 90 reference cycles
and its eleven cycles of the whole transistor top at 2 ps, each about 14 to 16 minutes a corner at
a load of 8, leave no room in its share of 20 a corner. The read-out walk needs about 110 points a corner, each
a reference cycle of at least 4.25 ring cycles at a step of 3.5 ps, about 20 minutes a corner
against a share of 13.3. The code-step bench's two 30 ns holds alone take 4 to 8 minutes a corner
at a sixtieth of the period, against a share of 6. These three took 199 of the 248 CPU minutes of
the CI run of commit 988b7ca. So the total stays well over 200 unless the
plan cuts what these benches must cover, or the two-run form of the loop bench gives up one of its
runs. The budget stays in
``signoff/pending`` as cpu_shares with its figures.

Circuit fault on a model row
----------------------------

A planted circuit slip must fail a row of the model bench that runs at one corner, here jitter at
ss (at most 5 ps, 2.388 ps on the design), without the design changing and without calibration
taking it out. A slip that stops the bench is no catch. Each slip was screened on a copy with the
model bench's own functions or ``signoff sim`` of the model bench at ss (model rows on schematic
tables).

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - No.
     - Slip
     - Result
   * - 1
     - The ring's PMOS stack in the regular flavour; the inverter without its stacked gate on
       both halves; the NMOS half alone without it; the fine unit capacitor a thousand times
       too large.
     - 2.465, 1.613 and 3.892 ps (on the ring of 31 unit band cells); the capacitor slip stopped
       the table decks.
   * - 2
     - The NMOS pair of the inverter at 24 and 20 fins for 48; the NMOS pair in the regular
       flavour; the NMOS half without its stacked gate on the binary bank; the PMOS half
       without it.
     - 4.093, 4.765, 3.118 and 3.012 ps; the PMOS slip stopped a table deck twice. The 20-fin
       slip, tried as a fault on the 4 ps stretch row, was judged nothing, since a stretch row
       gates nothing.
   * - 3
     - The NMOS pair at 18 and 16 fins.
     - The fastest code at ss and 105 C fell to 4.96 and 4.70 GHz, and the model bench stopped
       with "the loop is not locked in PLL mode" in both runs, before any row.

Analysis: ring white noise carries the jitter, and with the in-lock gain fixed the figure goes
with the noise power per unit time, which a weaker pull-down raises by slowing the falling
edges. The same slip slows the ring, and by the time the jitter nears 5 ps the fastest code at
ss and 105 C falls under the 5 GHz that FCW 20 needs, where the model bench stops rather than
failing its rows. No slip of the ring, receiver or samplers screened here fails the row while the
bench runs through, so the fault stays open in ``signoff/pending``. A model bench that fails the
rows of a command word it cannot lock, and goes on to the others, would let the 18-fin slip be
judged.
