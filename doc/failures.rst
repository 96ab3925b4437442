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
