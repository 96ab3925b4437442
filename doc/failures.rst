Design failures
===============

Each entry was met while building the first cut of the loop. All runs are schematic ngspice runs
at the corner named.

Code-line sweep stalls with kit buffers
---------------------------------------

- Symptom: ring decks with the 43 code lines driven by kit buffers slowed to femtosecond steps at
  about 30 Newton iterations a step (tt, band 16, fine 128, and ss 105 C at both end codes). The
  whole transistor top did not reach 1 ns in 14 minutes.
- Cause: the bottom plates of the off band and fine cells float and cross Vds = 0 of their switches
  every cycle. With the default sparse solver, Newton stalls there once the lines are driven by the
  kit buffers with their extracted networks. The same deck with resistive line drivers ran.
- Fix: every transient deck runs with the KLU solver (``.options klu``), which ran the same three-code
  deck in 160 s at 2 ps steps and 3 iterations a step. Trap with a smaller ``xmu``, gear, a raised
  gmin and ``rshunt`` did not help. KLU is not used for ``.noise``.

Cold start of the whole top
---------------------------

- Symptom: the whole transistor top started with ``uic`` took 130 s for its first 100 ps, at 24
  Newton iterations a step.
- Cause: every latch, flop and extracted buffer net started at 0 V under a full supply.
- Fix: the supply ramps from 0 V over 50 ps, which brought the first 100 ps down to 8 s. The
  read-out slices started from a step too, and one of them at ff stopped 5 ps in with a time
  step too small at the receiver input. They now use the same ramp.

Sampler low decision too slow
-----------------------------

- Symptom: the sampler took 50 ps to decide low at tt.
- Cause: an lvt input pair at twice minimum length had only vdd/2 of gate drive on the reference
  side.
- Fix: slvt input pair and tail at minimum length, 8 fins, which gave about 25 ps.

Sampler threshold depended on its last output
---------------------------------------------

- Symptom: the decision point moved by more than 1 ps with the previous output at ss.
- Cause: the NAND output latch loaded the two sense nodes unequally, depending on its state.
- Fix: matched inverters on both sense nodes into a NOR latch, with a direct pull-down from the
  sense node to keep the low decision under 45 ps at ss.

Retimer regeneration too slow
-----------------------------

- Symptom: an lvt master latch gave a regeneration constant of 3.55 ps and 572 years MTBF at tt,
  and slvt devices of the same size 3.81 ps and 6 years at ss.
- Cause: a small cross-coupled pair with a clocked device in its loop.
- Fix: a cross-coupled slvt pair (NMOS 6 fins, PMOS 2) with no clocked device in its loop, written
  by an NMOS pair while the clock is high. This gives 2.78 ps and about 2.5e6 years at ss.

Output buffer rise and fall unequal
-----------------------------------

- Symptom: the output buffer rose in 16.1 ps and fell in 12.9 ps into 100 fF at ss.
- Cause: equal PMOS and NMOS fins in the last stage.
- Fix: the last PMOS is 1.2 times its NMOS.

D_cosim port wider than 32 bits
-------------------------------

- Symptom: a 43-bit output port on the d_cosim wrapper held ngspice at full CPU with no progress.
- Cause: the Icarus interface of d_cosim carries at most 32 bits a port.
- Fix: the wrapper has one 13-bit input port and two output ports of 31 and 12 bits.

Code sweep inside one transient stopped
---------------------------------------

- Symptom: the ring's ten-code tuning transient stopped at 19.6 ns with a time step of 2.5e-24 s
  at the gate node of a kit buffer, at tt, with trap or gear and with reltol 2e-3 alike.
- Cause: first put down to a code change driving all 43 kit buffers at once from PWL sources. A
  rerun with 1 kohm and a wire load in front of every buffer input still stopped, and always at
  the transient's own end time (19.587 ns, and 19.887 ns when the end was moved there), while an
  end at 19.0 ns ran through. The stop is therefore at the last time point, not at a code change
  or a PWL corner. Its mechanism is still not known.
- Fix: each code of a tuning sweep runs in its own transient with static lines, and the codes run
  side by side. That is also faster on the 8 cores.

Benches stopped at 30 minutes in a whole sign-off run
-----------------------------------------------------

- Symptom: in the first whole ``signoff run``, every loop and read-out bench was stopped at its
  30-minute limit, although each finished in 16 to 26 minutes alone at tt.
- Cause: the six bench runs (two benches at three corners) start together and each starts up to
  ten ngspice runs, so about 30 simulations shared 8 cores.
- Fix: the benches have a 100-minute limit. The run time of the whole sign-off is recorded in the
  run-time notes.

Whole-transistor run stops at ff
--------------------------------

- Symptom: at ff the loop bench's ten-cycle run of the whole transistor top stopped at 29.527 ns
  with a time step of exactly delmin/8 (3.75e-24 s at a 3 ps maximum step) and no node named. The
  same deck ran through at tt and ss.
- Cause: Newton failing at the corner of the reference source's edge, where every capacitor is a
  short. The stop lies 27 ps into a reference edge (REF rises from 29.500 ns over 30 ps), while the
  codes change about 0.4 ns later, just after CKR. The receiver's input was driven from 50 ohm into
  about 0.35 fF of gate, a time constant near 17 fs. With all 43 kit buffers replaced by 300 ohm
  resistors the deck stopped earlier, at 13.527 ns, again 27 ps into a reference edge, so the
  buffers were not the cause, as this note first claimed. With 50 fF on ``ref_in`` the same deck
  ran all 42 ns (926 s of CPU). These three reruns were made for finding R5 of the design review,
  on a quiet machine, and were not repeated for this note.
- Fix: the bench's reference is a clock pin with the pad and ESD capacitance of a real input,
  and every stimulus reaches a gate through a source impedance and a load. The tt stop of the
  code sweep above has the same shape (a PWL corner straight into a kit buffer's gate) and was
  not rerun.

Slow start of the settling run
------------------------------

- Symptom: in the first tt settling run the phase error stayed between 0.3 and 0.5 UI for the 13
  cycles before the command-word step and peaked at 1.5 UI after it, where the bit-true model with
  the same K and gains corrects 0.4 UI in 9 cycles.
- Cause: the behavioural ring ran at 3.9894 GHz at the preset code where the tuning gave
  3.9997 GHz, 0.26% slow, so the integrator had to absorb a frequency offset. Its fine gain on the
  waveform was right (0.00761 UI per code against 0.00740). The local fit set its intercept before
  it replaced its fine slope, which put the period 0.64 ps long at fine 138. The bit-true model
  with that offset gave the same slow start (0.45 UI for five cycles) and a 1.45 UI peak.
- Fix: the local fit is centred on the measured period after the slope is replaced. The repaired
  settling runs at tt and ff show no frequency offset at the preset code, and each run now prints
  its own K and frequency beside the values its gains and codes were set from.

Spurious CKR edge at power-up
-----------------------------

- Symptom: the retimer gives one CKR edge during the supply ramp (46 ps into the tt transistor
  run, 278 ps into the settling run).
- Cause: the retimer's flops start from an unknown state while the supply ramps.
- Fix: none yet. The tt edge falls before the reset asserts, so the reset clears the logic
  after it, but the wrapper's cycle count moves by one. The settling run's comparison with the
  model checks that both command-word steps land on the same edge, so such an edge there would
  fail that run rather than pass unseen.

Ring decks stopped near reference edges
---------------------------------------

- Symptom: once every ring deck carried the real samplers clocked at 250 MHz, the decks stopped
  with a time step too small 20 ps into a reference edge at tt (maximum step of a sixtieth of the
  period), 300 ps after a rising reference edge at ss, 0 C, 9 ps after a start from initial
  conditions, and at 91 ps where the sampler latches resolved.
- Cause: the samplers' regeneration and the reference edge are far faster than a step of a
  sixtieth of the ring period, and a start from initial conditions left the sampler latches
  metastable even with a nodeset.
- Fix: a zero-volt PWL source forces 2 ps time points through each reference edge and for 500 ps
  after each rising one; the decks start from an operating point with the ring nodes held and
  the sampler latch nodes set by ``.ic``.

Samplers load the ring unevenly
-------------------------------

- Symptom: with the real samplers on its nodes the ring ran 0.6% slower while REF was high than
  while it was low (379.4 against 377.1 ps at tt).
- Cause: the sense amplifiers' input capacitance depends on their clock phase.
- Fix: each tuning point measures one cycle on each side of a reference edge. On the first-cut
  ring that average matched an 11 ns run to 0.003%.

Slow synthesis of the loop logic
--------------------------------

- Symptom: Yosys took 12.8 CPU minutes for 28,905 cells, and a run mapped to the slow Liberty did
  not finish in 20 minutes.
- Cause: combinational multipliers formed the numerators of K and H.
- Fix: a sequential shift-and-add (126 more CKR edges in calibration) and one multiplier shared by
  KI and the adaptive gain, which gave 18,516 cells in 5.3 minutes.

Calibration ended near a hop limit
----------------------------------

- Symptom: a cold start chose band 11 with the fine code at 224, close to the hop limit at 239.
- Cause: the band search picks the slowest band that still reaches FCW, so the code can sit far
  from mid-scale.
- Fix: the start moves to the neighbouring band when its code is more than H/2 from 128.

Integrator wind-up on an end band
---------------------------------

- Symptom: with the fine code saturated on band 0 or 31 the integrator kept running away.
- Cause: the clamp held the code but not the integrator.
- Fix: the integrator may not move further toward a stop at which the fine code sits.

Adaptive hold one edge too long
-------------------------------

- Symptom: the logic bench's lasting-supply-step case measured a hold of 501 CKR edges
  (2.004 us) against at most 2 us.
- Cause: the hold timer loads ``hold_cycles`` and the hold dropped on the edge after it read 0.
- Fix: the hold ends when the timer reads 1, so it lasts exactly ``hold_cycles`` edges.

Frequency offset on entering adaptive mode
------------------------------------------

- Symptom: after an FCW write in adaptive mode, the re-lock and the return to adaptive mode, the
  ring ran 110.6 ppm fast in the logic bench.
- Cause: lock is declared while the PI loop is still settling, and turning P off drops its
  average, which the slow adaptive loop removes only over about 100 us.
- Fix: the entering edge folds half of P's average into the integrator, the share that belongs to
  frequency in a critically damped loop. The case then measured 4.05 ppm; over 14 entries on the
  three tables at FCW 10 to 20 the worst error was 154 ppm with no fold, 231 ppm the other way with
  the whole average folded, and 35 ppm with half (runs of the Python copy around the plant).

Read-out bench stopped in the retimer deck
------------------------------------------

- Symptom: ``signoff sim signoff/kayra.toml readout --corner tt`` decoded all 304 walked
  reference cycles without an error, then stopped with "incomplete or empty netlist" in the
  retimer's regeneration deck.
- Cause: the source loads added in front of the deck's drivers took the names ``Cclk`` and
  ``Cref``, which the deck already used for the drivers' loads.
- Fix: the driver loads are named apart, and a test checks that the deck names each element once.
  Rerun alone at tt, the regeneration constant came out at 2.00 ps (schematic).

Loop bandwidth several times its setting in lock
------------------------------------------------

- Symptom: the model bench gave 18.9 to 47.4 MHz of closed-loop bandwidth against a setting of
  3.5 MHz, with 31.4 degrees of margin at ff.
- Cause: lock sits on a quantiser boundary, where the detector acts bang-bang with a gain of
  0.1 / (sqrt(2 pi) sigma), 3 to 10 at the in-lock wander of 0.004 to 0.015 UI.
- Fix: in lock the normal gains are scaled by ``lock_gain``/16 (6/16), which gave 60.1 degrees or
  more at every corner in the whole CI run (model). The bandwidth still spreads
  with the wander, which the ring's noise sets at ss and the sigma-delta's limit cycle at tt and
  ff, so bandwidth_high stays unmet (attempts on unmet rows).

Whole top slower than its tuning deck
-------------------------------------

- Symptom: the transistor run's ring ran 0.17% (tt), 0.32% (ss) and 0.10% (ff) slower at the
  preset code than its tuning deck, and the phase error did not fall at tt and ss.
- Cause: the tuning deck lacked the loads on t0 (div2, the counter's one-shot, retimer, output
  buffer), the parity flop and retimer on REF and the read-out register behind each sampler, and
  its windows sat mostly while REF was low, where the ring runs about 0.9% faster than while it
  is high. The fine step of 0.35 and 0.47 of the tuning's was an artefact of a start-up CKR
  interval 3 ns long that held no reference edge.
- Fix: the decks that set the preset code and K run the whole top and measure whole reference
  periods, and K uses only CKR intervals one reference period long. The offset is now +0.012 to
  +0.014% at the three corners (loop bench runs at tt, ss and ff).

Transistor run stopped on a falling reference edge
--------------------------------------------------

- Symptom: two transistor runs stopped with a step of delmin/8 exactly at a falling reference
  edge (node ``xtop.xbb0.n_m0_g``).
- Cause: they ran with ``xtrtol=7`` and the reference as a PWL source; which of the two stopped
  them was not separated.
- Fix: the default truncation tolerance and a PULSE train; the runs at tt, ss and ff went through.

Read-out walk could not take longer steps
-----------------------------------------

- Symptom: with a maximum step of 5 or 6 ps (trap), 4 ps (gear) or 5 ps with a smooth reference
  source, the read-out deck stopped at the first REF edge with "timestep too small" on
  ``ref_in``; damping trap with ``xmu`` of 0.3 or 0.4 carried it only to 1.4 and 2.2 ns.
- Cause: not found; the source corners are not it, since the smooth source stopped at the same
  place.
- Fix: none. The step stays at 3 ps, which sets the read-out bench's CPU (read-out runs at tt).

One-cycle CKR pulse with an even cycle count
--------------------------------------------

- Symptom: with exactly four ring cycles a reference cycle, CKR stayed high for only 1.04 ring
  cycles at 2 of 32 walk points at ss, 5.0 GHz, with no count error.
- Cause: with an even count REF falls at the ring phase where it rises, and there the retimer's
  rising and falling decisions split, while the one-shot's arming window needs CKR high and low
  for two cycles each.
- Fix: four cycles plus the walk's stride of about a quarter period.

Ring deck with no operating point at one code
---------------------------------------------

- Symptom: at tt, 0.665 V, 0 C, a deck holding only (16,128) or (31,0) found no operating point,
  with gmin and source stepping both failing.
- Cause: the operating point depends on the code; the combined decks always began at a code that
  started.
- Fix: a code whose own deck finds no operating point runs after (0,0) at the combined deck's step.

Noise at a bias point on the rail
---------------------------------

- Symptom: at ss one bias point gave a flat 87 uV/sqrt(Hz) and the white jitter came out at 1.8 ms.
- Cause: the stage output was clipped to exactly vdd, which puts the PMOS at Vds = 0.
- Fix: bias points are kept 1 mV inside the rails.

Logic left unconnected in a clone with a capital in its path
------------------------------------------------------------

- Symptom: in a whole CI run the loop bench's settling run stopped at 90.6 ns at tt and the
  transistor run's start deck at 103 ps at ff, after the same decks had run through in the work
  tree; each log held "kayra.vvp: Unable to open input file" and a d_cosim with 0 inputs and 0
  outputs.
- Cause: ngspice lowercases the strings of a ``.model`` line, and the clone's folder held a
  capital, so d_cosim got a path that did not exist and ran with the logic unconnected.
- Fix: the deck gives the compiled logic's path relative to the folder ngspice runs in, and
  ``kayra.cosim.instance_lines`` refuses a path that still holds a capital.

Stacked ring inverters too slow
-------------------------------

- Symptom: with each long ring device split into two stacked 20 nm gates of the old fin counts
  (20 and 25), the fastest code reached 3.93 GHz at ss and the slowest 0.96 GHz at tt (ring decks,
  schematic).
- Cause: two stacked 20 nm gates drive much less than the kit's model gave for one 40 nm gate,
  which lies outside the single length the cards were fitted at.
- Fix: the inverter halves grew to 48 and 64 fins a gate and the band unit to 3.4 fF, which gave
  5.82 GHz at band 0, fine 0 at ss, 105 C and 2.298 GHz at band 31, fine 255 at ff, 0 C. The PMOS
  went from 60 to 64 fins because the stacked PMOS is the weaker half, which brought the 20-80%
  edges to 43.7 ps rise and 42.1 ps fall at tt, band 16, fine 128.

Per-unit plate wire swamps the fine unit
----------------------------------------

- Symptom: with a full 0.15 fF of wire on the plate of every fine unit, the off fine bank would
  load each node with about 11 fF, which puts the fastest code at ss near 3 GHz (estimate from
  the unit's series residue).
- Cause: a fine unit steps about 15 aF, so a full routed plate per unit makes the off residue of
  the bank larger than its range.
- Fix: a fine cell of n units carries n/32 of a routed plate, so each 32-unit thermometer cell
  carries the 0.15 fF of one plate and the binary cells, drawn in the same array, the matching
  fraction. Every parasitic of a cell then scales with n, also with the wire doubled.

Operating point with held plates
--------------------------------

- Symptom: ring decks failed their operating point with singular matrices at sampler and buffer
  nodes and then a time step too small, for some values of the plate holding resistor (to vdd at
  500 kohm at ff, band 0, fine 0; across the capacitor at 100 Mohm a unit at tt, band 16, fine 128).
- Cause: not found. The failures do not follow the resistor's value. With the final values a
  table deck at ff still failed its operating point, with a singular matrix at a fine line and
  at sampler nodes, while the same deck without KLU passed.
- Fix: the resistor across each capacitor at 2 Mohm a band cell and 10 Mohm a fine unit, and a
  shunt of 1e10 ohm on every node (``rshunt``) in every transient deck, with which the failing ff
  table deck and a tt noise deck found their operating points under KLU (1e12 ohm served the
  first and not the second). A deck whose operating point still fails under KLU runs once more
  with the default solver, which solved both; that run took 28% more CPU on the ff deck.

Band plates settle slowly after a line opens
--------------------------------------------

- Symptom: after a hop from (0,127) to (1,15) at tt the period drifted from 144.0 to 141.3 ps
  (1.9%) over five cycles, and a band plate that had just opened reached -0.38 V and was still at
  -0.13 V 3 ns later.
- Cause: an opening switch leaves its plate at 0 V, so the plate swings below ground, the switch
  conducts on that swing, and the band cell's 2 Mohm hold recovers with a time constant of about
  7 ns.
- Fix: none yet. A faster hold, a precharge of the opening plate, or longer settled windows in the
  code-step bench are open.

Read-out walk step bound by the retimer
---------------------------------------

- Symptom: the read-out walk stopped at the first REF edge with a time step of delmin/8 at a 4 ps
  maximum step at tt and 4.5 ps at ss, and ran at 3.5 ps; no node left the rails.
- Cause: most likely the regenerating latches under trapezoidal steps, which turn singular near a
  step of twice their time constant (2.0 ps at tt, 2.8 ps at ss). Removing any one of the samplers,
  the retimer or the counter let the deck run. This was not proven.
- Fix: the walk's maximum step is the smaller of 3.5 ps and 1.85 times the retimer's measured
  time constant. Time points forced through each REF edge let larger steps pass but cost more,
  because every corner of the guide source is a breakpoint after which ngspice cuts the step.

Whole-top droop deck stopped at a tap edge
------------------------------------------

- Symptom: the droop deck on the whole top stopped with a time step of delmin/8 at a t2 edge at a
  7 ps maximum step, and with wire added on a copy, at a t0 edge through div2, the retimer and
  outbuf.
- Cause: in the top, t1 to t4 carried no load and no tap carried wire.
- Fix: the top now carries the local wire on every tap and the fan-out of t0 as a dummy load on
  t1 to t4, and the droop deck runs at a 3 ps maximum step with time points through each REF edge.

Droop figure moved by the REF state and the drop's phase
--------------------------------------------------------

- Symptom: at the fastest code the periods with REF high ran 1.5 to 1.8% longer than with REF low
  (103.63 against 101.88 ps at ff), and the fastest code's stretch moved by 0.85 points at ff with
  where the 50 ps drop landed in the cycle.
- Cause: the samplers load the ring more while REF is high, and at ff the drop's edge lasts half a
  period.
- Fix: the settled period is taken in the REF state of the period it is compared with. The drop's
  phase is not swept; its effect stays in the figure's spread.

Sampler offset above the plan
-----------------------------

- Symptom: over fifty seeded samplers at tt the input-referred offset had a sigma of 24.8 mV, and
  the worst, 61 mV from the seed-free trip point, set the worst phase DNL.
- Cause: with 15 mV on every transistor the input pair alone gives about 21 mV, and the one-fin
  threshold reference and the latch add to it.
- Fix: none yet. phase_dnl is met with 0.357 LSB against 0.5.

Sampler trip point below mid-supply
-----------------------------------

- Symptom: with no mismatch the phase quantiser's spacings alternated by 0.10 LSB at tt.
- Cause: the threshold reference sets the trip point at 323.5 mV, 26.5 mV below mid-supply, so
  rising decisions come early and falling ones late.
- Fix: none yet. Sizing the reference inverter for a mid-supply trip point would remove it.

Code step deck stopped after the lines switched
-----------------------------------------------

- Symptom: a code-step calibration deck stopped with a time step too small 24 ps after all twelve
  fine lines switched through the kit buffers, at a 6.8 ps maximum step, with REF idle.
- Cause: Newton failed while the buffers and bank cells switched together.
- Fix: 1 ps time points from 5 ps before to 60 ps after each code change. A coarse tuning deck
  of the loop bench at ss stopped the same way 32 ps after a switch of every fine line at a 10 ps
  step, so every ring deck now puts 2 ps time points through each code change, whether the lines
  come from sources or through the kit buffers.

Whole-top run stopped at a code change at ff
--------------------------------------------

- Symptom: in a whole CI run the ff transistor run of the loop bench stopped at 27.58 ns with a
  time step of delmin/8 at a 3 ps maximum step, 0.44 ns after a REF edge, where the codes leave
  the logic after CKR. The same run outside CI, with a 1e12 ohm node shunt, had run through.
- Cause: Newton failed while the kit buffers switched the bank lines of the ring with held plates,
  the same failure the ring decks met at code changes.
- Fix: the transistor run takes a 2 ps maximum step, which costs about half as much CPU again for
  that run.

Phase margin under 50 degrees at ff
-----------------------------------

- Symptom: the whole CI run of the ring with unit fine cells gave 49.57 degrees of phase margin at
  ff (model), where the run before the change had given 60.1 degrees or more at every corner.
- Cause: the unit fine cells made the fine step about 1.4 times larger. K grew with it, and the
  in-lock gains scaled by 6/16 took the bandwidth at ff to 13.7 to 35.3 MHz, close enough to the
  1.25-cycle delay to eat the margin.
- Fix: ``lock_gain`` resets to 5/16. On the same CI tables the model rows gave 54.8 degrees and
  10.5 to 29.7 MHz at ff, 63.7 degrees and 8.5 to 16.9 MHz at tt, and 70.4 degrees, 3.7 to
  7.1 MHz and 2.32 ps of jitter at ss, with lock time unchanged (model on schematic tables).

Loop leaves the lock point after relocking from a lost REF
---------------------------------------------------------

- Symptom: with the in-lock scale at 5/16 the Icarus calibration bench found two cycles, 19 and 20
  cycles after lock returned, with e at -0.15 UI, off the F = 1|2 boundary it expects for 100
  cycles. The scale of 6/16 gave none, and the cold start and FCW changes hold the boundary at
  either scale.
- Cause: the case stops CKR for 40 cycles and moves the phase by 0.37 UI. Lock returns 127 cycles
  later while the integrator still carries part of the jump, and with the lower in-lock gain that
  remainder drifts out one and a half levels before the normal gains pull it back.
- Fix: none yet. The case stays in the bench as a listed miss in tests/test_rtl.py. A lock count
  that restarts after a loss, or an in-lock scale that ramps down over the first cycles of lock,
  would remove it.

Fastest code under 5.0 GHz at ss with the wires doubled
-------------------------------------------------------

- Symptom: with ``wire_c`` doubled to 0.3 fF the osc bench gave 4.771 GHz for band 0, fine 0 at
  ss and 105 C, against 5.816 GHz as is and at least 5.0 GHz in range_high. At tt the fastest code
  fell from 8.078 to 6.725 GHz at 0 C, while the slowest hardly moved (schematic, osc bench run
  outside the configuration).
- Cause: each band and fine cell carries its own share of plate wire, so the off cells leave a
  load on the node that grows with ``wire_c``; at the fastest code that load is most of the node.
- Fix: none yet. A stronger ring stage or a shorter plate wire a cell would restore the margin;
  either moves K, H and the tables, so it waits for a ring change with its own runs.

Read-out walk stopped at ss and 0 C
-----------------------------------

- Symptom: at the crossing of ss and 0 C every slice of the read-out walk stopped with a time step
  too small at node ref_in, at the 3.5 ps maximum step; the standard corners ran through.
- Cause: Newton failed at that step in the cold slow corner; the first slice ran through at 3.0
  and 2.5 ps.
- Fix: a slice that stops so runs once more at 0.85 times the step, and the bench prints each such
  slice.

Retimer MTBF under a year at ss with the wires doubled
------------------------------------------------------

- Symptom: with ``wire_c`` doubled the read-out bench measured the retimer's first flop at
  3.530 ps of regeneration constant at ss, against 2.797 ps as is, and an MTBF at 5.0 GHz of
  0.89 years against 1.95e6 years (schematic, wire-load study).
- Cause: the flop's regenerating nodes carry wire load of their own, and the MTBF falls with the
  exponential of the resolution time over tau.
- Fix: none yet. The first flop's latch needs more drive against its load, or the resolution time
  a longer share of the reference period.

Model cycle cases starved of slots
----------------------------------

- Symptom: with the model bench's cycle-model cases taking their slots at the long runs' priority,
  a ``signoff sim`` run of the model bench at tt sat for over 20 minutes after its table and noise
  decks with all eight case workers waiting and none running, while other work on the machine
  held every slot.
- Cause: a waiter yields to any waiter of a higher priority, and on a shared machine new short
  decks kept arriving, so there was always one.
- Fix: the cases take their slots with the short decks, where each is about a minute of CPU or
  less.

Model jitter follows the noiseless limit cycle
----------------------------------------------

- Symptom: at ss the model bench gave 2.323 ps of jitter with the former table decks and 1.778 ps
  after the table decks were changed, though no table code moved by more than 0.08% and the noise
  code stayed at band 2, fine 96. With no device noise the same runs gave 2.207 and 0.829 ps, and
  with the sigma-delta held off 10.629 and 2.472 ps. The spur moved from -108.99 to -106.21 dBc.
- Cause: the noiseless part is the deterministic limit cycle of the quantiser and the
  sigma-delta, whose pattern follows the calibrated integers and the code's exact period rather
  than changing smoothly with the table.
- Fix: none yet. The jitter row stays at an estimate from one run. Averaging the jitter cases over
  a few start phases or seeds would show the spread that the row carries.

Held hop stopped at a thirtieth of the period
---------------------------------------------

- Symptom: the code-step bench's held hop of the fastest band set (band 1, fine 15 to band 0,
  fine 97 at tt, REF held low) run at a 4.72 ps maximum step, a thirtieth of its shortest period,
  stopped 5 ps into the transient with a time step too small at node ref_in. The same deck ran
  through at 2.36 ps, a sixtieth, and at 2 ps.
- Cause: not analysed further. The stop came at a time step of delmin/8, where Newton fails at a
  device discontinuity rather than on stiffness, within the ring's first cycle and before the
  first guide corner.
- Fix: the held hop keeps a sixtieth of the period like every other ring deck, and a thirtieth
  was not tried again.

Fine carries read high after a release of every fine line
---------------------------------------------------------

- Symptom: with REF held and one settling cycle, the osc bench at ss and 105 C read the fine
  carries 1 to 2 and 3 to 4 at 1.224 and 1.227 mean steps, where two settling cycles had given
  1.102 and 1.085 and the other carries moved by 0.01 or less (schematic, ``signoff sim``).
- Cause: each carry transient measured fine 0 and 255 first, and fine 255 to the first carry's
  low code releases nearly every fine line. The released plates settle over a few hundred
  picoseconds, and one cycle later that low code's period still read short by a few hundredths of
  a percent, which is a tenth of a fine step.
- Fix: the mean step's pair runs last in each carry transient, where the same error on fine 0
  moves the mean step by about 0.05%. Rerun alone at ss and 105 C with the signoff header, the
  carries read 0.974 to 1.005 mean steps (1 to 2 and 3 to 4 at 1.005) and the mean step
  272.94 fs against 272.74 fs, in 1.47 CPU minutes.

- Fix: a third flop on the next falling t0 edge, so the first two flops each have one period less
  the setup time to resolve, and m0 raised from 1 to 2 in the read-out rule, the logic and the
  model. Doubling the master latch's fins instead gave 2.593 ps and 1.02e4 years, only just at the
  limit. The read-out bench prints the MTBF of the three flops, held as the row retimer_mtbf; at
  ss with doubled wires it measured 3.414 ps and 6.7e14 years (2.24 years for two flops).

Read-out walk decode with its first edge at 0.25 ns
---------------------------------------------------

- Symptom: with one warm-up cycle and the first REF edge at 0.25 ns, the read-out shortcut check
  stopped with "too few t0 edges before the reference edge" (tt, 2.5 GHz).
- Cause: the decode took the waveform's phase at every edge, including the first, which only
  starts the unwrap and comes before the second rise of t0 at 2.5 GHz.
- Fix: the cycle that starts the unwrap is decoded for its count only; a test starts a walk before
  two t0 rises.

Read-out walk at 5.0 GHz stopped at tt
--------------------------------------

- Symptom: the cut walk at 5.0 GHz at tt stopped once with a time step too small at its 3.5 ps
  maximum step.
- Cause: not found; the whole walks of the earlier runs had run through at tt at 3.5 ps.
- Fix: the walk's own retry ran it through at 2.9 ps, and the bench printed the smaller step.

Binary band carry pulls a high node low
---------------------------------------

- Symptom: with the band bank made of five binary cells and a 1-fin pMOS a unit across each band
  capacitor, tying an off plate to its node, the hop from band 15 to 16 at fine 128 ran one period
  of 346.2 ps at tt, 8.6% shorter than the 378.9 ps of band 15, and 5.9% short at ss and 105 C
  (short ring decks with the samplers and sized kit buffers, schematic). With all five lines
  switched together from 50 ohm in 10 ps it was still 5.8% short at tt, and a plate released on
  a high node still reached -0.33 V.
- Cause: an off plate follows its node, so a 16-unit cell that engages while its node is high
  takes 16 units of charge from the node at once and pulls it through the next stage's threshold.
  The pMOS cannot empty a released capacitor before a falling node drags its plate below ground.
- Fix: each band switch gate takes its line through a transmission gate that is open only while
  the stage's node is low, so a cell engages with its plate at 0 V and is released with no charge.
  The same hop then ran 378.79, 393.20 and 395.34 ps at tt, never shorter than band 15's 375.4 ps
  and settled by the second cycle after it, with every plate between -0.07 and +0.69 V.

Off band gate lifted by its plate
---------------------------------

- Symptom: in the first windowed band cell the gate of an off switch rose to 0.20 V while the
  window was shut and its plate swung high, and the plate's low swing drifted to -0.18 V at tt
  (short ring deck, schematic).
- Cause: between windows the gate floats, and the switch's own overlap couples the plate's swing
  onto it, so the off switch leaks in subthreshold on every high half.
- Fix: a capacitor of 0.2 fF a unit from each switch gate to ground. The off gates then stayed
  under 0.064 V and the plates above -0.07 V.

Ring decks stop on the band window's edges
------------------------------------------

- Symptom: with the windowed band cells the model's table decks stopped with a time step too
  small at band 31 and 0 C, at tt (band 31, fine 255, 2.23 ns) and at ss (band 31, fine 0, 1.76 ns),
  at their step of a sixtieth of the period (16.9 ps at ss); ff ran through. The same ss deck ran
  through at a 5 ps step, and with the window's three gates replaced by sources.
- Cause: the window's NAND and inverters carried only their wires and the transmission gates, so
  their edges were a few picoseconds long in a ring whose own edges take about 100 ps there, and
  Newton failed across them at the coarse step.
- Fix: 1 fF on each of the three window nets. The tt and ss decks then ran through at their own
  step.

Transistor run stopped at a 3.5 ps step
---------------------------------------

- Symptom: with its static code lines held from sources and a 3.5 ps maximum step, the loop
  bench's whole-top run stopped with a time step of exactly delmin/8 (4.375e-24 s) and no node
  named, at tt at 47.175 ns, 34 ps into a rising reference edge and 0.4 ns before the last judged
  CKR edge, and at ff at 27.577 ns, 19 ps after f0 rose for the fine-code change 130 to 131 on the
  CKR edge at 27.548 ns. Every earlier reference edge and code change of the two runs went through.
- Cause: not found. The ff stop falls at the same instant as the stop of an earlier ff run at a
  3 ps step with every line behind its kit buffer, so it follows the code change, not the held
  lines. The tuning decks of the same bench ran through at 3.5 ps at tt and ff.
- Fix: the transistor run keeps a 2 ps step, and a whole-top deck that stops at a longer step is
  run once more at 2 ps, with the stop printed.

Model of the transistor run corrected faster than the run
---------------------------------------------------------

- Symptom: started from the whole transistor top's ring phase, codes, gains and measured
  frequency, the bit-true model's phase error fell from 0.216 to -0.085 UI over eleven cycles at tt
  where the run's fell to -0.019 UI, a transistor_agree_pct of 30.6% against 20; 19.9% at ff. The
  run's ring held its frequency within 0.001% at one code from 23 to 43 ns, so no drift of the
  ring caused it.
- Cause: the model read F from the t0 phase at each reference edge, while the samplers latch the
  ring nodes, which lead t0 by the tap delay (12.7 ps at tt, about 0.05 UI). The model's logic saw
  e = 0.25 UI on the aligning edge where the run's saw 0.15 UI, and acted on it.
- Fix: the model runs on the samplers' phase, t0 plus the tap delay, and its errors are moved back
  by the same amount. Re-analysed from the saved waveforms of the same tt and ff runs, the figure
  is 15.4% at tt and 13.8% at ff.

Loop bench rows dropped after a rerun at the former step
--------------------------------------------------------

- Symptom: the loop bench runs at tt and ff printed every figure, but ``signoff sim`` gave none
  of its rows a value.
- Cause: the note that a stopped transistor run was run again at 2 ps quoted ngspice's own message
  ("Timestep too small", "simulation(s) aborted"), which signoff reads as a failed bench, and the
  transistor run's model comparison raised on the power-up CKR edge, so the bench exited with 1.
- Fix: the note gives only the time and step of the stop, and the power-up CKR edge is left out of
  the comparison. The figures of those runs are given in the run-time notes as the bench printed
  them, with transistor_agree_pct analysed again from their saved waveforms.

Codestep pilot walk loses its settled periods on the binary bank
----------------------------------------------------------------

- Symptom: the codestep bench stopped in its own code at tt with "middle hop walk: code (15, 240)
  has 0 settled periods, need 1", after 10 CPU minutes, so no step figure was given (schematic,
  first run on the binary band bank).
- Cause: the pilot walks are placed from the calibration's straight line with no corrections and
  one settled period before each step. On the binary bank the period that holds a 16->15 hop ran
  409 and 425 ps against 378 ps settled at tt, so the ring fell 0.13 and then 0.26 of a period
  behind its plan. Both 15->16 hops of the pilot, planned 0.05 and 0.14 of a period after a rising
  edge, landed in the period before, and the segments at (15, 240) kept no settled period. The
  pilot's two points also landed in reverse order, which would have squeezed the rest points into
  0.04 of the cycle.
- Fix: every pilot segment gets one spare settled period, and the rest points fill the largest
  arc left between the pilot's landed phases. The held hop is chosen by the band units it
  releases, so it is 16->15 (the 16-unit cell) rather than 15->16 (four lines of 15 units). The
  osc and codestep decks now drive each band line through its own kit buffer, as the top level
  does, so the 15<->16 carry is judged with its real edge order. The bench then ran through at tt
  (signoff sim, schematic, 20.52 CPU minutes): fine_short_pct 0.104, hop_short_pct 1.622 (middle
  bands, 15->16) and hop_settle_pct 0.004. Three segments of the middle hop walk's rest still kept
  no settled period, which the pool of every code absorbed.

Ring noise deck without an operating point at ff
------------------------------------------------

- Symptom: in the whole CI run of commit d59b7fc the model bench stopped at ff in the sixth ring
  noise deck (stage 0 held at p4 = 0.657 V, p0 = 0.358 V, band 14, fine 146): every stepping
  method failed and every node read NaN, so no model row had a figure at ff.
- Cause: with the windowed band switches the held stage's window nets and switch gates sit near
  their thresholds at that bias point, and Newton found no operating point there. A hold 2 mV
  higher converged at once (a deck run by hand).
- Fix: a bias point whose operating point fails runs once more 2 mV nearer mid-supply, and the
  noise record keeps the level that was held. ``signoff sim`` of the model bench at ff then ran
  through and met every row but bandwidth_high (11.1 to 25.9 MHz).

Droop reference period still rising after start-up
--------------------------------------------------

- Symptom: with REF held high from the supply ramp, the fastest code's settled periods at tt ran
  108.71, 109.28 and 109.70 ps, and its stretch read 7.07% against 6.54% in the former deck
  (schematic, ``benches/droop.py check --part ref``). The former deck's own settled periods rose
  from 109.91 to 110.27 ps in REF high.
- Cause: the deck started every node but the ring's at 0 V. The off plates under a node that
  starts high then recharge through their holds over the first nanosecond, and the period rises
  with them, so a reference period taken early is short and the stretch reads high.
- Fix: the deck starts each code line, each band switch gate and each bank plate at its running
  level (an off plate at its node's level, an on plate at ground). The fastest code's settled
  periods then lay within 0.03 ps of 110.85 ps from the first one, and its stretch read 6.26%.

Droop deck stopped in the supply ramp with REF high
---------------------------------------------------

- Symptom: with the REF pin rising together with the supply, the mid code's droop deck stopped at
  0.044 ns with a time step of delmin/8 at a 5 ps maximum step at tt, with a singular matrix
  reported inside sampler 0. The same deck ran through at 3 ps.
- Cause: the samplers were clocked while their supply was still ramping. This was not analysed
  further.
- Fix: REF rises at the pin once the supply ramp has ended, with time points through its edge,
  and a deck that stops is run again at 3 ps.

REF-state step set by how the samplers reached REF high
-------------------------------------------------------

- Symptom: with REF held high from the operating point, so that the osc bench took the step
  between the REF states across falling toggles with no 500 ps of decisions to follow, the step
  at band 0, fine 0 read 1.165 ps against 1.262 ps across a rising toggle, and band 2, fine 0,
  the first code of a part held high, read 0.21% below its mean from the former walk (tt, 0 C,
  schematic, ``ring_check.py --part walk`` on a trial walk). With REF starting low as before, the
  step at band 31, fine 255 also moved from 1.294 to 1.382 ps when the walk's shorter windows put
  the rising toggle at another phase of the ring.
- Cause: in REF high each sense amplifier holds its decision, and the ring's load depends on the
  decisions held and on how they were reached. The operating point sets alternate decisions, and
  a rising edge sets those of its phase, about 0.1 ps a period apart.
- Fix: the walk starts with REF low and takes the step across a rising toggle at each range end,
  as before. The step at one phase stands for every phase the loop sees, which leaves about half
  that spread in the mean of a code measured in one state.

Released plates still settling 300 ps after a band carry
--------------------------------------------------------

- Symptom: with each code's settling held to one period or 300 ps, whichever was shorter, band 16,
  fine 0 after band 15, fine 255 read 366.241 ps against 366.522 ps after a whole period
  (365 ps), and the least overlap fell by 0.4 points (tt, 0 C, schematic, trial walk).
- Cause: the band and fine plates released at the carry settle over several hundred picoseconds,
  so a fixed time shorter than the period of a slow code leaves its period short.
- Fix: every code keeps one period of settling. Against a walk with three periods of settling
  and twice the steps, that code still reads about 0.07% shorter after one period than the codes
  around it, so one period does not settle it fully either.

Fine carries moved by the walk's step and start-up
--------------------------------------------------

- Symptom: with a fiftieth of the period, two start-up cycles and no guide points through the
  code switches at a 2.5 ps step, the carries at tt and 105 C read 0.949 to 1.082 mean steps
  against 0.939 to 1.017 with the former settings, and 7 to 8 moved from 0.987 to 1.082
  (schematic, the same header, one run each).
- Cause: not analysed. A carry is a step of about 170 fs on a 110 ps period, a thousandth of it
  moves a carry by 0.1 mean steps, and the time points through each switch and the start-up
  both change the grid the crossings are read on.
- Fix: the carry transients keep a sixtieth of the period, four start-up cycles and the guide
  points through every switch.

Read-out walk's parity window missed the turn on q's fall
----------------------------------------------------------

- Symptom: the read-out bench saw the parity's change 2.4 to 8.7 ps after the centre of its one
  q window at tt, ss and ss with doubled wires, near the window's edge, with the 8|9 change 5.5 to
  8.7 ps before its own centre (schematic, ring stand-in).
- Cause: the window sat on q's median delay after t0, but q rises and falls 6 to 13 ps apart, and
  the parity flop turns 2 to 10 ps before q's rise and about 4 ps after its fall. At ss with doubled
  wires the two turns lay 26.8 ps apart at 2.5 GHz, so the turn on q's fall stood 16.8 ps from the
  window's centre, outside the 10 ps the walk must cover, and only a gap point walked it. The
  samplers also take a node 4 to 8 ps before it crosses mid-supply.
- Fix: the pilot probes each decision with REF edges 4 ps apart and centres the windows on the
  turns, with a window of its own for q's rise and for q's fall. ``signoff sim`` at tt and at ss
  with doubled wires then saw every change within 3.1 ps of its window's centre.

Table decks stop at their start on a ring off its line
------------------------------------------------------

- Symptom: screening ring slips for the model-row fault at ss (the model bench's own table, noise
  and jitter functions on the netlist of a signoff model run with the slip edited in), the table
  deck at band 31, fine 255 and 0 C stopped 18 to 37 ps into the transient with "Timestep too
  small" at ref_in, with the PMOS half of the inverter losing its stacked gate and with the NMOS
  pair at 24 fins for 48. The same deck on the design runs through.
- Cause: the start of a held-REF deck is fragile at a large maximum step. A ring slower than its
  rough line also reran the whole transient on a stretched line, at a step stretched with it (1.56
  times the ss line's at band 16, fine 128), and that rerun stopped the same way. At the rough
  line's step the same rerun deck ran through (a deck run by hand).
- Fix: the table decks keep the rough line's step when they run again on a stretched line, and a
  deck that stops on "Timestep too small" runs once more at half the step. Decks that run through
  are unchanged. The ring with the NMOS pair at 24 fins was then measured, 0.660 to 5.608 GHz at
  105 C (schematic, at ss).

Code-step decks at a thirtieth of the period
--------------------------------------------

- Symptom: the held hop of the fastest band set (band 1, fine 15 to band 0, fine 93 at tt, REF
  held low) at a thirtieth of its period stopped 5.12 ps into the transient with a time step of
  delmin/8 at node ref_in. With ref_in driven straight from its source the stop came at the same
  time at the receiver's inner node, and with ten times the pad capacitance again at ref_in.
- Cause: ngspice starts at 10 fs and doubles its step, and the step after 5.12 ps is the first one
  at the maximum, taken while the ring starts from alternate levels. Newton then failed at every
  shorter step as well. The reference pin is only the node last named; why Newton fails there at
  4.1 ps and not at 2.1 ps was not found.
- With breakpoints at 5, 10, 20 and 40 ps the deck ran through, but the periods lost accuracy at a
  thirtieth: the settled period read 0.8% longer than at a sixtieth and beat with the time grid by
  up to 0.13% over about eight periods, and the first period after the hop read +0.11% against
  +0.64%. The whole bench at a thirtieth stopped on its held hop ("the last 5 periods of the hold
  spread 0.256%"). At a 45th and a 40th the first period after the hop read +0.48% and +0.38%,
  and the settled periods spread 0.04% from peak to peak against 0.007% at a sixtieth (crossings
  interpolated as cubics, development decks at tt with the signoff header).
- Fix: every code-step deck keeps a sixtieth of its shortest period.

Code-step hop walk stopped through a fine move at ff
----------------------------------------------------

- Symptom: after the calibration's lines were driven through resistors rather than kit buffers,
  the code-step bench at ff stopped in the middle set's rest hop walk, 22 ps into an unjudged fine move
  at 12.90 ns, with a time step of delmin/8 at node ref_in (4.25 ps maximum step, ``signoff sim``,
  schematic). The calibration's periods had moved by at most 0.02 ps at ff, so H was the same and
  only the walk's change times had moved, by up to 2 ps. The same bench had run through at
  ff with the buffered calibration, in the CI run of commit 8a8458b and with the held samplers.
- Cause: Newton failed while the kit buffers and the fine bank switched, as in the earlier stops
  after a code change. The guide corners 5 ps apart carry most such moves, but not one that lands
  a little differently.
- Fix: a deck that stops with a time step too small runs once more with guide corners twice as
  close (2.5 ps for the middle set). The stopped ff deck, cut at the stop, ran through with those
  corners and also at a 3.5 ps maximum step, and the whole bench at ff then met its rows, with 74
  CPU seconds for the stopped attempt.

Whole top started with charged band plates
------------------------------------------

- Symptom: in the CI runs of commits d59b7fc and 8a8458b the transistor run's fine step was 0.912
  of the tuning's at ss (0.967 at tt, 1.029 at ff) and transistor_agree_pct was 21.6 at ss. In
  both runs the first of the three local tuning windows gave a larger step to the middle code
  than the last one at every corner (0.338 against 0.300 ps a code at ss), and the transistor run's
  steps between the codes it visited matched the last window's. The transistor run's ring was
  still slowing while it was judged (at ss its period while REF was high grew by 0.08 ps from the
  first to the second cycle of the reference train).
- Cause: the whole-top decks start from ``uic`` with only the ring nodes set. On the nodes that
  start high, every off band plate then holds the whole supply across its capacitor, and its hold
  resistor drains it with a time constant of about 7 ns (2 Mohm and 3.4 fF a unit). A deck
  holding one code at ss read the first tuning window 0.33 ps (0.13%) short of the later ones,
  and that window is one end of the local line.
- Fix: every whole-top deck starts each off plate at its node's level, so no capacitor starts
  charged. The same deck then read its four windows within 0.003 ps of each other, and
  ``signoff sim`` of the loop bench gave a fine-step ratio of 1.001 at ss and 1.003 at tt
  (schematic, transistor run at 2.5 ps). With the plates started, the tt transistor deck also ran
  through at 3.5 ps, where the former deck had stopped at 47.175 ns; ff was not tried.

Osc part stopped at its start with doubled wires
------------------------------------------------

- Symptom: with ``wire_c`` doubled, the osc bench at tt and 0 C stopped in its slowest part
  18 ps into the transient with a time step too small, the trouble reported at ``ref_in``
  (``make wireload`` on commit 22940b9, schematic). The other five runs with doubled wires, and
  all six as is, ran through at a fiftieth of the period.
- Cause: not analysed beyond the start. The part steps at a fiftieth of its fastest period, about
  10 ps on the slow bands, and the stop came on one of the first full steps while the ring was
  still leaving its alternate starting levels, as in the code-step bench's held hop at a
  thirtieth of the period.
- Fix: a part that stops with a time step too small runs once more at half the step, and the
  bench prints that it did. The tt run with doubled wires then ran through at 5.03 ps and met
  its rows.

Table decks broken by a merge of two step settings
--------------------------------------------------

- Symptom: the model bench stopped at its first table deck with ``run_codes() got multiple values
  for keyword argument 'max_step'`` (``signoff sim`` at ss on a patched copy of commit 83517ff).
- Cause: the table decks passed their own step to ``held_frequencies``, which set the step
  itself and passed the deck's on as well. The tests of the table decks replaced
  ``held_frequencies`` with a stand-in, so none reached the transient.
- Fix: ``held_frequencies`` takes a step that overrides the one from its line, and a test runs
  the real path from a table deck to the transient's arguments.

In-lock scale stalled above its end point
-----------------------------------------

- Symptom: with the in-lock scale reset to 0.25 and its LMS step shrinking at each reversal, the
  Python copy at ff, FCW 20 (around the model's plant without noise on the logic bench's ff table,
  a run outside signoff) stepped down, then up, and then walked down at an eighth and a sixteenth
  of the scale a decision. After 29 decisions
  (119 µs) it stood at 0.101, 37% above the 0.074 it reached from 0.125.
- Cause: above the target the correlation of the probe with the PI output flattens near 1
  (1.08 with 0.19 rms a decision at 0.25 in that run), so a decision there is often wrong, and an
  early wrong one shrank the step far from the end point. With the ring's noise the correlation
  at ff, FCW 10 read 0.89 at a scale of 0.5 (model, CI table of commit 3923fa0), close enough to
  the target of 0.88 to hold an LMS there.
- Fix: the scale resets to 0.125, below the converged scales of the model with noise at ss and
  near those at ff. Below the target the correlation rises steeply and decisions are clean, so the
  LMS climbs at ss in quarter steps and is close at ff from the start.

Lock point left for a few cycles at the lower in-lock scale
-----------------------------------------------------------

- Symptom: ``tb_calibrate`` counted 8 cycles at e80 = -12 (F = 3) in the 300 after lock at FCW 16,
  and 16 in the 90 checked after a relock from a lost REF, against none (Icarus, behavioural ring
  without noise).
- Cause: the in-lock scale resets to 0.125, below the 5/16 of the former fixed scale, so the tail
  of acquisition settles more slowly, and in a ring without noise the LMS takes the scale down to
  0.04, where the loop's limit cycle leaves the boundary by one level for two or three cycles at a
  time. The cycles come in the first 70 after lock at FCW 16 and throughout the relock check.
  The model with the ring's noise at tt, FCW 16 (CI table of commit 3923fa0) kept e80 at ±4 in all
  but 5 of 40000 locked cycles at its converged scale of 0.17.
- Fix: none in the logic. Both counts are listed misses of the RTL tests with this cause, in
  place of the one that 5/16 gave after the relock.

Model table missed the codes between its fitted points
------------------------------------------------------

- Symptom: at band 5, fine 77, tt, 50 C the ring ran at 4.6075 GHz where the model's table gave
  4.4619 GHz (-3.16%), and -3.69% at 0 C, a temperature end of the table. The five-code fit behind
  the table missed its own points by 1.11 to 1.28% against its 0.5% tolerance in the CI run of
  commit 3923fa0, and the fit returned anyway.
- Cause: the period is not linear in the band code. The band step grows from 0.62 to 0.72 mean
  steps at band 0 to about 1.0 from band 3, and each off band cell leaves 0.045 to 0.055 of a unit
  cell of plate wire on the node, so the carries 7|8, 15|16 and 23|24 take 1.11 to 1.17 mean steps
  where a step that sets bit 0 takes 0.97 to 1.0 (the osc walks of every band in that CI run). No
  period-linear fit across the bands follows both, and the fit raised nothing past its tolerance.
- Fix: the table holds the line over the fine code of bands 0 to 4, 7, 8, 16 and 31 at each
  temperature end and interpolates between them at each band's load in unit cells, with the
  residue taken from the measured bands; the fit raises past its tolerance. The tables made so
  followed the osc walks of that CI run within 0.20% at every band at fine 0 and 255, at every
  corner and both ends, and the model bench's check between bands read -0.54% at band 5, fine 77,
  25 C at tt (schematic).

Table walks asked for kit buffers they do not use
-------------------------------------------------

- Symptom: ``python3 -m kayra.model.tables build`` stopped outside signoff with ``no netlist for
  cell BUFx12_ASAP7_75t_R`` once the table decks became held walks.
- Cause: every ring deck asked for the five kit buffers of the code lines, although a deck whose
  lines are held from sources through 2 kohm instantiates none, and outside signoff the kit
  buffers come only from an ngspice copy of the kit's cells.
- Fix: a ring deck asks for the kit buffers only when it drives its lines through them.

Noise deck without an operating point at the table's new code
-------------------------------------------------------------

- Symptom: the model bench at tt stopped in its noise decks, at the sixth bias point of band 8,
  fine 97 (``signoff sim`` of the band-line table, schematic): the stage deck found no operating
  point with p0 held at 0.342 V, nor 2 mV nearer mid-supply. The five-code fit had put 4 GHz at
  band 7, fine 146, where every deck converged.
- Cause: with p0 held in mid-swing the following stages settle near their own thresholds, where
  Newton and the transient stepping fail at some points. The same deck converged with p0 6 and
  12 mV nearer mid-supply.
- Fix: first the bench measured the noise at a neighbouring fine code when a stage deck found no
  operating point. At tt fine 98 failed the same way and fine 96 ran, so the noise decks ran three
  times (about 8.6 CPU minutes against 1.6). The stage deck now steps the held level 2, 6 and then
  12 mV toward mid-supply instead, which kept band 8, fine 97 at tt in the whole CI run of commit
  6ca52fe (6 mV), and the neighbouring-code fallback was removed.

Spur record too short for the jitter measure
--------------------------------------------

- Symptom: the model bench stopped at tt and ff with ``phase needs a one-dimensional record of at
  least 32768 samples`` once the spur run was forked from the settled FCW 16 case (``python3
  benches/model_bench.py --table`` on the tables of the whole CI run of commit 3923fa0).
- Cause: the forked stretch measured the jitter as well as the sidebands, and the spur stretch
  holds 16 384 cycles, half of one segment of the jitter spectrum.
- Fix: the spur stretch measures the sidebands alone; only the jitter stretches at ss, 65 536
  cycles each, measure the jitter.

In-lock scale taken on a plateau of the LMS
-------------------------------------------

- Symptom: a convergence rule that compared the means of two windows of 16 LMS decisions from the
  32nd decision after lock on, within one LMS step, called the scale converged at ss, FCW 20 after
  35 decisions at 0.27, where its mean from decision 100 to 250 was 0.38 (model, run on the ss
  table and noise sources of the whole CI run of commit 3923fa0, outside the bench).
- Cause: at ss the sign-sign LMS's correlation is noisy enough that the scale rested near 0.25
  for about 35 decisions on its way up from the reset value of 0.125, and two windows of such a
  rest agree as well as two windows of the converged scale do.
- Fix: the rule is judged from the 64th decision on, within two LMS steps. On the same runs it
  called the scale converged after 64 to 111 decisions, with the next 16 decisions' mean within
  10% of its mean from decision 100 to the end of the run (200 or 250) at every corner and
  command word tried.

Swept check read on too short a record
--------------------------------------

- Symptom: with 16 384 cycles a point the swept check at ss, FCW 10 read |H| of 0.83, 0.45 and
  0.72 at 1.7, 2.6 and 3.4 MHz, and the fitted loop 2.56 MHz with 84 degrees against the figure's
  3.40 MHz (model bench on the tables of the whole CI run of commit 3923fa0).
- Cause: the modulation is a third of the in-lock wander, so the wander's own share in one
  frequency bin of a short record moves a point by tens of percent.
- Fix: 32 768 cycles a point, which read 1.00, 0.65 and 0.72 and fitted 2.97 MHz with 80 degrees
  there.

In-lock scale too high on a quiet ring limit cycle
--------------------------------------------------

- Symptom: the logic bench's case ``cold_lock_ss_15`` missed its bandwidth check at 23.3 MHz,
  with the bit-true copy's in-lock scale converged at 0.43 on the noiseless plant (cocotb on the
  RTL with the loop-gain control, outside signoff). A sweep of the same loop at a third of its
  wander read a -3 dB point near 51 MHz (a fit gave 41 MHz with 44 degrees), so the loop itself
  ran wide, not only the figure. The other twelve cases of the check read 2.5 to 5.0 MHz, and the
  model bench with the ring's device noise read 3.1 to 4.7 MHz at ss.
- Cause: not analysed beyond this. Without device noise the loop at ss, FCW 15 settles into a
  limit cycle in which e alternates between +0.05 and -0.05 UI every cycle, and there the probe's
  correlation with the loop's correction no longer rises with the scale as it does in the
  linear loop, so the sign-sign LMS settles far above the design point.
- Fix: none yet. The case stays in as a listed miss.

Combinational loop through the stuck-loop restart
-------------------------------------------------

- Symptom: Verilator's lint reported circular logic through ``entering``, ``fine_real``,
  ``saturated`` and ``search_again`` once the search was restarted after 256 saturated cycles.
- Cause: the restart was decoded from the count and the present edge's saturation, and the edge
  that enters adaptive mode looks at ``search_again``, so the fine code depended on itself.
- Fix: the count of saturated edges is a 9-bit register, and its top bit, set on the 256th edge,
  starts the search on the next one.

Freeze flop with two asynchronous controls
------------------------------------------

- Symptom: ``read_slang`` in Yosys stopped with "multiple asynchronous loads unsupported" on the
  flop that freezes the loop while REF is lost.
- Cause: the flop had an asynchronous reset and an asynchronous set from the watchdog's flag.
- Fix: the two share one asynchronous load, which loads the reset's level, so the flag sets it
  and reset clears it.

Search rerun from a preset start began on the preset codes
----------------------------------------------------------

- Symptom: a Python run started at band 0, fine 0, which restarted its search after 256
  saturated edges, measured its first search window on band 0 and kept band 16 as fast enough.
- Cause: a restart loaded the reset codes, which a preset start takes from ``preset_band`` and
  ``preset_fine``, while the search's first window always judges band 16 at fine 128.
- Fix: a restart loads band 16 and fine 128 whatever the start mode.

H correction biased by drift and by an unsettled loop
-----------------------------------------------------

- Symptom: with the integrator's move over one 256-edge window after a hop, a Python run whose
  ring drifted 1.75 bands in 32 µs corrected a right H by -8.4 codes. With the move over 128
  edges less that over the next 128, a 12-code error was corrected only to 2.2 codes.
- Cause: the integrator follows the drift during the window as well as the re-centre error, and
  in lock the loop takes about 256 edges to take up a re-centre error (91% at 128, 99.3% at 256
  in the same run), so the second half still held part of the error.
- Fix: the move over 256 edges after the hop less the move over the next 256, which corrected the
  12-code error to within a code and left a steady drift out.

Python copy's H read-back a cycle early on its fast path
--------------------------------------------------------

- Symptom: the first logic-bench run with per-boundary H differed from the RTL on one edge of
  ``drift_hop_ramp`` (h 1721 in the RTL, 1723 in the copy).
- Cause: the copy's tracking path took the ``h`` read-back before it applied the edge's H
  correction, and no scenario of the path comparison corrected an H in lock.
- Fix: the read-back is taken last, and the path comparison and the bit-true Icarus test have a
  drift with hops in lock.

Hop-ramp start preset with one H for every boundary
---------------------------------------------------

- Symptom: with H kept for each boundary and the band-line tables, the model bench at tt gave
  hop_ramp_phase_ui 1.190 UI at FCW 10.375 from band 17, fine 19, against 0.5 (``signoff sim``
  of the model bench at tt, schematic tables, model rows).
- Cause: the hop ramp starts from preset codes with the registers of a calibrated cold start,
  and a write of ``h`` sets every boundary to the one H it reads, so the run hopped with the
  single H that the per-boundary H replaces.
- Fix: the preset run takes every boundary's H and its mask from the calibrated run; the three
  hop ramps then peaked at 0.105, 0.116 and 0.125 UI on the same table (Python run outside
  signoff).

Adaptive entry folded P on the normal gain after the loop-gain control
----------------------------------------------------------------------

- Symptom: with the loop-gain control, adaptive_makeup_long_pct rose to 9.23% at tt, FCW 10,
  against a limit of 10 (``signoff sim`` of the model bench at tt), and in a run on the tables of
  the whole CI run of commit 3923fa0 the phase drifted about -0.5 UI/µs after the entry into
  adaptive mode at tt, FCW 15.
- Cause: the edge that enters adaptive mode folds half of P's 16-cycle average into I on the
  normal KP, while in lock P is formed on the scaled KP for the two levels around the lock point.
  The droop rows enter adaptive mode 256 cycles after lock, with the scale at its reset value of
  0.125, so the fold was about eight times too large.
- Fix: the fold maps the average as P maps e, the scaled KP within 0.05 UI and the normal KP
  beyond, in the RTL and both paths of the Python copy. On the same table the long droop then gave
  3.34% at FCW 10 and the 1 µs droops 1.60% at most (Python run outside signoff).

K measured on the chosen band misses the table on its neighbour by more than 5%
-------------------------------------------------------------------------------

- Symptom: on the band-line tables the logic bench's ``cold_lock_ss_20`` and ``fcw_step_ss_10_20``
  read K 5.36% and 5.47% from the table's K at the locked codes, against the cases' 5%.
- Cause: K is measured with fine 64 and 192 on the band the search chose, and is formed at the
  FCW's own advance, so within that band it holds at the lock point. At ss, FCW 20 the start code
  on band 1 lies more than half an H above 128, so the loop starts and locks on band 0, fine 195,
  and the measured band lines give a fine step of 275.0 fs on band 0 against 290.9 fs on band 1
  at 105 C, 5.8% apart.
- Fix: none yet. Both stay as listed misses (``logic_failures`` in ``signoff/pending``). K would
  have to be measured on the band the start code moves to. The in-lock scale of the loop-gain
  control takes up a gain error of this size in lock.

One hop where the hop case asks for two
---------------------------------------

- Symptom: ``hop_carries`` (20 mV over the 0 to 105 C ramp, FCW 15 at tt) hopped once, 9 to 8, on
  the band-line table, and the case asks for two hops.
- Cause: the case was written on the former single-fit table with a carry shortfall laid over it.
  On the measured band lines the drift from the lock code reaches only one boundary.
- Fix: the case stays as a listed miss, and ``hop_carries_deep`` runs the same ramp with a 35 mV
  fall, which hopped 9 to 8 and 8 to 7 (a 1-bit and a 4-bit carry). Its second hop was re-centred
  1.06 codes from the table's step against 1, with the boundary's H measured at 0 C and nominal
  supply, and -0.07 codes after the correction window; that check is a listed miss too.

H windows after the K window moved by a small supply step
---------------------------------------------------------

- Symptom: with the K pair in one window and the four H windows after it, a 0.5% supply step
  between them, too small for the droop detector, moved the H beside the chosen band by 20 to 24
  codes (Python copy on a linear test ring).
- Cause: H is the difference of two bands' advance over K, so a step between the windows enters H
  as a fraction of the whole period rather than of the band step.
- Fix: fine 64, fine 192 and the four neighbouring bands take 16-cycle turns in one window of 16
  rounds, so every code sees the same supply; the same step then moved H by at most 1.2 codes.

Calibration restarted on a droop relocked past 15 µs
----------------------------------------------------

- Symptom: restarting the whole calibration window on a droop that began 3 to 6.5 µs after an
  FCW write relocked only 15.9 to 19.5 µs after the write (Python copy, ss and ff tables).
- Cause: the restart threw away every round measured before the droop and waited out the droop
  before starting again.
- Fix: a droop drops only the round it fell in and pauses the window until the supply returns; a
  step that lasts, or one found in the first round, still restarts the window. The same scan then
  relocked within 13.7 µs.

Search restarted in adaptive mode after a long droop
----------------------------------------------------

- Symptom: adaptive_makeup_long_pct read 72.6% at ss, FCW 20, against a limit of 10 (model bench
  rows on the tables of the whole CI run of commit 3923fa0, outside signoff).
- Cause: a 10 mV droop of 10 µs stretched the period past 2% for 4 µs, so adaptive mode flagged loss
  of lock, and e, which adaptive mode does not hold, ran to its limit. The rule that restarts the
  search after 256 cycles of a saturated fine code or e outside lock then took the loop through
  the search, whose band probes made up most of the lost cycles.
- Fix: in adaptive mode only a saturated fine code counts toward the restart, in the RTL and both
  paths of the Python copy. The same case then made up 0.0% (Python run outside signoff), and
  ``test_adaptive_loss_of_lock_keeps_the_band_and_skips_the_search`` holds a 20 mV droop of 10 µs
  at ss in adaptive mode.

Lost-reference case touched 0.25 UI after one relock
----------------------------------------------------

- Symptom: after the adaptive-entry fold and the adaptive restart rule were changed, one of the 30
  stop points of ``ref_lost_in_pull_in`` reached |e| of 0.25 UI (e80 of 20) in the 100 cycles after
  its relock, against less than 0.25 UI; every point relocked within 11.3 µs with no count slip
  (``signoff sim`` of the logic bench, model plant).
- Cause: not found. The 30 stops now fall 14 in lock and 16 before it, where they fell 7 and 23
  before the preset start was taken from the band-line tables, so this point has no earlier run to
  compare with.
- Fix: none yet; the check stays as a listed miss (``logic_failures`` in ``signoff/pending``).

Band hop across the 7|8 carry cut a period at ss, 0 C
----------------------------------------------------

- Symptom: the hop from band 7, fine 240 to band 8 with its re-centre (H = 106) cut one period on
  t3 by 4.273% against the shorter settled period at ss, 0 C, 0.665 V, against 3% (code-step bench
  with that hop stepped at 160 phases of the cycle on the five taps, ``signoff sim`` of commit
  e4888ec, schematic). The bench had hopped only 15|16 and 0|1, at eleven points on p0's edges,
  and had run only at the three corners, so it never saw the case.
- Cause: the fine lines changed every stage's fine capacitance at once, while each band cell
  switched only in its own stage's window, up to a ring cycle later. Until its window came, a
  stage ran the re-centred fine code on the old band, which at this corner is 8% fast. The lower
  carry is worse than 15|16, because there the same share of a band is a larger share of the
  period.
- Fix: every fine cell takes its line through the same window as the band cells, so each stage
  takes its band and fine changes together. The same bench then read 2.023% at ss, 0 C, 1.334% at
  tt, 1.425% at ss and 1.088% at ff, worst on the same hop (whole CI run of commit fea67a7,
  schematic). What
  is left comes from the band lines themselves: their buffers skew their arrival by about 4 ps,
  and a window that closes between them leaves the released cells out before the engaged ones
  are in, for one cycle of one stage.

Code-step hops placed in one walk drifted across the cycle
----------------------------------------------------------

- Symptom: with every hop of a band set in a few long walks, placed from a pilot walk, the steps
  after the first few landed far from their plan, and the walks left 50 to 135 holes wider than
  1/128 of the cycle at ss, 0 C (``signoff sim`` of the code-step bench with the dense walks before
  they were committed, on the ring of commit 3ce490e, schematic).
- Cause: a hop's own transient stretches or cuts the ring's time by up to a few hundredths of a
  cycle, and by how much changes with the phase at which it lands, so the pilot's correction held
  only at its own phase and the error added up step by step.
- Fix: every hop step runs in a deck of its own, from the code before it, so it lands where the
  plan puts it; a step's phase is taken in the settled period before it rather than in the period
  its own transient moves; and single steps fill any hole the fine walks leave. The same run then
  had no hole wider than 0.0071 of the cycle in any hop.

Window drivers of 8 fins stopped the hop decks
----------------------------------------------

- Symptom: with the window drivers widened from 4 to 8 fins for the fine cells' pass gates, 18 of
  128 single-hop decks on bands 15 and 16 at ss, 0 C stopped at a time step of delmin/8, about
  260 ps after the code change, as a stage's window opened (prototype decks outside the
  configuration, schematic). Every node stayed inside the rails.
- Cause: not found beyond the faster window edge; halving the maximum step ran the same decks
  through, and more wire capacitance on the lines did not.
- Fix: the drivers keep 4 fins for their 59 transmission-gate fins, with which every deck of the
  sweeps and of the code-step bench ran through.
