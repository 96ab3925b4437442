Loop logic
==========

The loop logic (``rtl/``) runs on the rising edge of CKR. Every loop flop is on that edge, so every
path from the read-out register to the code lines is a full-cycle path, and the flow constrains it at
3.0 ns. The reset is asynchronous and is released through two CKR flops. The watchdog is the one
block on another clock: it runs on wdclk, the ring divided by 32, because it must work while CKR is
stopped.

At CKR edge k the logic takes the read-out word that answers REF k-1 and registers the new band and
fine lines on the same edge, so a code reaches the ring about 1.25 reference cycles after the edge
it answers. ``kayra/model/controller.py`` is a bit-true Python copy of ``kayra_logic``. The
``tests/test_controller.py`` testbench replays the same words, register writes, resets and wdclk
edges in Icarus and in Python and compares the whole state after every edge.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``kayra_logic``
     - Top, reset release, Gray count of CKR edges, release of the watchdog flag into CKR
   * - ``kayra_registers``
     - Register block, write strobe synchroniser, FCW check, read multiplexer
   * - ``kayra_loop``
     - Start-up sequencer, phase error, PI filter, ΣΔ, drift tracking, adaptive mode, lock detection,
       the multiplier and divider that normalise the gains, loop-gain control
   * - ``kayra_readout``
     - F decode, m rule, C = 2r - q, unwrap
   * - ``kayra_codes``
     - Thermometer decoders and the output registers of the bank lines
   * - ``kayra_watchdog``
     - REF-loss watchdog on wdclk
   * - ``kayra_cosim``
     - Wrapper for ngspice d_cosim, register values from ``-D`` defines, cycle log

Register map
------------

A write is presented on ``write_address`` and ``write_data`` and announced by toggling
``write_toggle`` from the interface's own clock. Both addresses are 6 bits wide. The toggle passes
two CKR flops, and the register takes the value on the third CKR edge after the toggle. Address and
data must stay stable until then, and the interface must hold ``write_toggle`` low in reset. Reads
are a multiplexer on ``read_address`` and are not synchronised, so the interface samples a
quasi-static value. The reset values are parameters of ``kayra_logic``, and the Python copy takes
the same names as keyword arguments.

.. list-table::
   :header-rows: 1
   :widths: 6 18 6 16 10 44

   * - Addr
     - Name
     - Width
     - Format
     - Reset
     - Meaning
   * - 0
     - ``fcw``
     - 9
     - u5.4
     - 256 (16.0)
     - Frequency command word. An integer part outside 10 to 20 is refused and sets ``fcw_error``.
       A new integer part restarts calibration, a new fraction acts at once.
   * - 1
     - ``mode``
     - 2
     - bit 0 adaptive, bit 1 fast gains
     - 0
     - Adaptive mode request, and the 10 MHz gain setting in place of the normal one
   * - 2
     - ``start``
     - 1
     - 0 calibrate, 1 preset
     - 0
     - Start mode after reset
   * - 3, 4
     - ``alpha_normal``, ``rho_normal``
     - 22
     - u2.20
     - 65648, 1027
     - Normalised gains β = KP·K and γ = KI·K (per UI) of the 3.5 MHz setting
   * - 5, 6
     - ``alpha_fast``, ``rho_fast``
     - 22
     - u2.20
     - 152322, 5532
     - The same for the 10 MHz setting
   * - 7
     - ``rho_adaptive``
     - 28
     - u0.28
     - 10737
     - Adaptive loop gain per cycle, 1/25000 (100 µs)
   * - 8
     - ``lock_threshold``
     - 8
     - 1/80 UI
     - 20
     - PLL lock when \|e\| is below it
   * - 9
     - ``lock_count``
     - 8
     - cycles
     - 64
     - Cycles inside the threshold before lock
   * - 10
     - ``loss_threshold``
     - 12
     - 1/80 UI
     - 120
     - PLL loss of lock when \|e\| is above it
   * - 11
     - ``loss_count``
     - 4
     - cycles
     - 4
     - Cycles above the threshold before loss of lock
   * - 12
     - ``hold_ratio``
     - 8
     - u0.12 of the 8-cycle advance
     - 41 (1.0%)
     - Adaptive hold threshold on the step of the 8-cycle frequency error
   * - 13
     - ``hold_cycles``
     - 12
     - CKR edges
     - 500 (2 µs)
     - Longest adaptive hold. A hold that S8 does not end lasts exactly this many edges, and 0
       acts as 1.
   * - 14
     - ``adaptive_loss_ratio``
     - 8
     - u0.12 of the 8-cycle advance
     - 82 (2.0%)
     - Adaptive lock limit on the 8-cycle frequency error
   * - 15
     - ``adaptive_loss_cycles``
     - 12
     - cycles
     - 1000 (4 µs)
     - Cycles above the limit before loss of lock in adaptive mode
   * - 16, 17
     - ``preset_band``, ``preset_fine``
     - 5, 8
     - codes
     - 16, 128
     - Codes of a preset start
   * - 18
     - ``preset_phase``
     - 12
     - signed whole UI [11:4], tenths [3:0]
     - 0
     - Preset phase of a preset start
   * - 19
     - ``k``
     - 16
     - tenths of UI per 256 cycles per 128 codes
     - 2425
     - Fine step K = k/327680 UI per reference cycle per fine LSB, at FCW
   * - 20
     - ``h``
     - 12
     - u8.4
     - 2400 (150.0)
     - Band step in fine codes
   * - 21 to 24
     - ``kp_normal``, ``ki_normal``, ``kp_fast``, ``ki_fast``
     - 32
     - u8.24, fine LSB per 1/80 UI
     - α/K and ρ/K of the reset values
     - Loop gains. Calibration writes them, a preset start uses them as they are.
   * - 25
     - ``ka``
     - 32
     - u0.32, fine LSB per 1/80 UI of 8-cycle slip
     - ρ/K of the reset values
     - Adaptive gain
   * - 26
     - ``status``
     - 8
     - state [7:4], fcw_error, cal_fail, loss_of_lock, lock
     - 0
     - Read only. A write of any value clears ``loss_of_lock`` and ``fcw_error``.
   * - 27
     - ``codes``
     - 13
     - band [12:8], fine [7:0]
     -
     - Read only
   * - 28, 30
     - ``integrator``, ``integrator_low``
     - 32, 8
     - integrator [39:8] and [7:0], u8.32
     -
     - Read only
   * - 29
     - ``phase``
     - 28
     - c_ref, m, F, e80
     -
     - Read only
   * - 32
     - ``probe_amplitude``
     - 16
     - u0.20 UI
     - 2097 (0.002 UI)
     - Amplitude A of the loop-gain probe. 0 stops the probe and holds the scale.
   * - 33
     - ``probe_period``
     - 8
     - CKR edges
     - 64
     - Period of the probe's square wave, high for the first half. Below 2 the probe stops.
   * - 34
     - ``lms_length``
     - 8
     - probe periods
     - 16
     - Periods summed into one LMS decision. 0 stops the probe.
   * - 35
     - ``lms_step``
     - 4
     - shift
     - 5 (1/32)
     - Smallest LMS step, as a right shift of the scale
   * - 36
     - ``lms_first_step``
     - 4
     - shift
     - 2 (1/4)
     - LMS step when the control starts, shrunk by one shift at each reversal down to ``lms_step``
   * - 37
     - ``lms_target``
     - 12
     - u2.10
     - 901 (0.880)
     - Target of the probe's correlation with the PI output, normalised to 4A a period
   * - 38
     - ``lock_scale``
     - 16
     - u2.14
     - 2048 (0.125)
     - Read only. In-lock scale set by the LMS. The reset value is the parameter ``LOCK_SCALE``.

The states read from ``status`` are 0 init, 1 search, 2 measure, 3 divide, 4 align, 5 acquire,
6 pll, 7 adaptive and 8 fail.

Number formats
--------------

K is held as the count the measurement gives: the difference in tenths of UI between two 256-cycle
windows at fine 64 and 192, scaled to FCW. K from 0.0016 to 0.0198 UI per cycle per LSB is 524 to
6488, so one count is at most 0.2% of K. The gains are formed as KP = (α << 16)/k and KI = (ρ << 16)/k
in u8.24, and the adaptive gain as (ρ_a << 13)/k in u0.32. The smallest gain in use, KI of the
normal setting at K = 0.0198, is 10374 LSB, so no gain loses more than 0.01% to its format.
The integrator is u8.32: the PI path adds KI·e shifted up by 8 bits, and the adaptive path adds
ka times the 8-cycle slip at the full 32 fractional bits. The ΣΔ takes bits 31 to 16 of the
fraction.
The in-lock scale is u2.14. The probe's pulse 2A/K is u8.24 fine LSB like the gains, and the
correlation is summed in 48 bits from bits 47 to 8 of the PI output, also u8.24 fine LSB.

Start-up sequence
-----------------

The sequencer holds band 16 and fine 128 from reset and then runs these stages. Every measurement is
made of 16-cycle sub-windows, each of which measures the phase advance V between two edges after a
code change and 2 settling edges, because the reference period that contains the change is mixed.

.. list-table::
   :header-rows: 1

   * - Stage
     - CKR edges
     - What happens
   * - Reset release
     - 2
     - Two-flop release on CKR
   * - init
     - 1
     - N restarts from the count
   * - search
     - 5 × 18 = 90
     - Successive approximation over the band at fine 128, from band 16, with 16-cycle windows.
       A band is kept when the ring runs at least as fast as FCW there.
   * - measure
     - 16 × 6 × 18 = 1728
     - 16 rounds, each one sub-window of fine 64 and of fine 192 on the chosen band c, then of fine
       128 on each of the bands c-1, c-2, c+1 and c+2 that exist: 256 cycles of every code
   * - divide
     - 113 + 4 × 113 + 6 × 50 = 865
     - Three products and a quotient for K, the same for each neighbouring band (21 edges a product,
       50 a quotient), then the start code and the five gains
   * - align, acquire, align
     - 1 + 64 + 1
     - R aligned, PLL mode for 64 cycles, R aligned again at the lock point
   * - pll
     - 64
     - Lock after 64 cycles with \|e\| < 0.25 UI

From reset release to lock this is 2816 CKR edges, 11.3 µs, in ``tb_calibrate`` at FCW 16 (Icarus,
behavioural ring, no noise), and an FCW write from lock takes 2813. On band 0, 1, 30 or 31 the bands
beyond the bank are left out, so the write to FCW 10 on band 30 took 2412 edges. A droop during the
measurement adds its own length (below). The products and quotients are sequential because
combinational ones tripled the synthesis time of the logic.

The periods are linear in the switched capacitance within a band, so K at FCW and H come from the
advances D64, D192 and Dn (tenths over 256 cycles) without forming a period:

- K = (D64 - D192)·T²/(D64·D192), with T = 160·FCW16 the advance at FCW,
- the distance of band n from band c, G = 64·(2·D64·D192 - Dn·(D64 + D192))/(Dn·(D64 - D192)) fine
  codes, negative below c and taken as 0 when its sign is wrong,
- the H of each boundary as the step in G between its two bands, G(c) being 0, so the boundaries
  c-2|c-1, c-1|c, c|c+1 and c+1|c+2 are measured,
- the start code 128 + 64·(D64 + D192 - 2T)/(D64 - D192), moved to band c+1 by H(c|c+1) when it lies
  more than half that above 128, or to band c-1 by H(c-1|c) when it lies more than half that below.

Calibration fails, sets ``cal_fail`` and holds the codes when D64 ≤ D192, or when the start code
falls below 0 on band 0 or above 255 on band 31, which is an FCW that no band reaches.

Calibration in a supply droop
-----------------------------

K and H are ratios of advances taken at different times, so a supply move between them corrupts
both. With back-to-back windows the design review found K up to 61% wrong at ff after an FCW write
into a 20 mV droop, and a step of 0.5% between the K windows and the H windows, below any droop
threshold, moved the H beside the chosen band by 20 to 24 codes (Python copy, behavioural ring). The codes are therefore
interleaved round by round, so a slow supply or temperature move falls on all of them alike and the
same step moved H by at most 1.2 codes.

The droop detector of adaptive mode watches every sub-window, with its threshold scaled to 16
cycles. A sub-window whose advance differs from the first of its code by more than ``hold_ratio``
of the 16-cycle advance at FCW (1.6 UI at FCW 10 for the reset value) is a step. A round is added
to the sums only when it ends, so a step drops the round it falls in. The sequencer then measures
fine 64 until a sub-window is back within the threshold, drops that one too, because it may hold
the droop's end, and starts the round again. A droop therefore costs only its own length. A step
to a faster ring means the first round ran in a droop, and a step that lasts twice
``hold_cycles`` edges is a new supply, so both restart the whole measurement. In the Python copy on
the ss and ff tables, FCW 16 to 10 written with a droop of 9 or 20 mV and 2 µs starting from 1.9 µs
before to 6.5 µs after the write relocked within 13.7 µs of the write, with K within 0.9% of the
table's and H within 1.3 codes of the table's step at fine 128. A droop whose sub-windows stay
under the threshold shifts every code alike except in the round it starts, by about 1/16 of its
size.

Alignment and lock point
------------------------

On an aligning edge N restarts from the count and R80 is set to the value nearest V80 + 4 + preset
that is 16 modulo 80. Lock therefore falls on the F = 1|2 boundary whatever F is on the aligning
edge, and e in lock alternates between +0.05 and -0.05 UI. With the preset in whole UI and tenths,
the error on the aligning edge is 0.15 - F/10 UI taken within 0.5 UI of the preset.

PLL and adaptive mode
---------------------

In PLL mode the fine code is I - KP·e and I takes -KI·e every cycle. A positive error raises the
frequency, which is a lower fine code. Lock is asserted after ``lock_count`` cycles inside
``lock_threshold``. Loss of lock is flagged after ``loss_count`` cycles beyond ``loss_threshold``,
or at once when the fine code saturates, and the flag holds until a status write or a restart.

Lock sits on the F = 1|2 boundary, so in lock e alternates between +0.05 and -0.05 UI and the
quantiser acts as a bang-bang detector. While lock is asserted in PLL mode on the normal setting, the
two levels around the lock point are scaled by ``lock_scale``, which the loop-gain control below
sets. Acquisition, the lock count, the 10 MHz setting and adaptive mode never see the scale, so lock
time does not change.

Adaptive mode is entered from PLL mode only once lock is asserted and ``mode`` bit 0 is set. Lock
comes about 70 cycles after the loop closes, while the critically damped PI loop is still returning
the last fraction of a UI. That residual phase error decays by α/2 a cycle, so half of P's average
is the frequency that returns it and the other half is the part of the code that I has not yet taken
up. The entering edge therefore still integrates e, adds half of P's average to I and drops P. The
average is a 16-cycle exponential one of e, in 1/80 UI with four fraction bits, updated on every PI
edge. With I alone the logic bench's FCW write case (model plant, tt table) ran 110 ppm fast at
FCW 16. Over fourteen entries on the tt, ss and ff tables at FCW 10 to 20 (Python copy around the
model plant), I alone left up to 154 ppm, all of P's average up to 231 ppm the other way, and half
of it at most 35 ppm. The adaptive loop removes such an offset only over about 100 µs.
The average is mapped as P maps e in lock: the part within 0.05 UI of the lock point takes the
scaled KP of the loop-gain control, and the rest the normal KP. With the normal KP on the whole
average the fold was about eight times too large when adaptive mode was entered soon after lock,
with the scale still at its reset value.

In adaptive mode P is off and I takes -ka·S8 every cycle, where S8 is the phase slip over the last 8
cycles (the 8-cycle sum of 5·FCW16 minus the advance of V80). A rise of S8 over the 8 cycles before
it by more than ``hold_ratio`` of the 8-cycle advance holds I. At FCW 10 the threshold is 0.8 UI and
a 10 mV droop (1.3%) gives 1.04 UI. I is saved at the onset. The hold ends when S8 falls back within
the threshold of its value before the step, which restores I, or after ``hold_cycles`` CKR edges
counted from the edge that starts it. After a timed-out hold a fall of S8 by more than the threshold
restores the saved I, so the cycles lost in a droop are never made up. Lock in adaptive mode follows
S8 against ``adaptive_loss_ratio``, and loss of lock is flagged after ``adaptive_loss_cycles`` above
it. Clearing bit 0 returns to PLL mode through an alignment. An FCW write with a new integer part
recalibrates in PLL mode and enters adaptive mode again after lock.

Loop-gain control
-----------------

The quantiser's gain in lock is about 0.1 UI/(√(2π)·σ) for an in-lock wander σ, which is set by
the ring's noise at ss and by the ΣΔ and the limit cycle at tt and ff. It runs from about 3 to 16
over corners and FCW, so no fixed in-lock gain keeps the bandwidth inside 2 to 6 MHz. The logic
therefore measures the loop's gain in operation and sets the in-lock scale with a sign-sign LMS, as
digital bang-bang PLLs do with automatic loop-gain control (Kuan and Liu, "A Bang-Bang
Phase-Locked Loop Using Automatic Loop Gain Control and Loop Latency Reduction Techniques", IEEE
JSSC 2016).

The scale s acts on the two quantiser levels around the lock point only. The PI filter takes s·e for
\|e\| up to 0.05 UI and e - sign(e)·0.05·(1 - s) beyond, so the map stays monotonic and a real error,
such as a hop's, sees the design gain past the first level. KP and KI stay the normal setting's. In
the RTL the P term is KP_s·c + KP·(e - c) with c = e clamped to ±4 (1/80 UI), and the I term is
formed the same way. KP_s = KP·s and KI_s = KI·s are registered from the scale one edge late, which
keeps their 32 × 16 multipliers off the loop path. A scaled gain that would pass 32 bits saturates.

The probe is a square wave of ±A (``probe_amplitude``) with a period of ``probe_period`` edges,
added to the ring's phase ahead of the quantiser. At each of its edges the logic adds a pulse of
2A/K fine LSB to the PI output ahead of the ΣΔ for one edge, lower when the probe goes high, so the
ring runs ahead by A while the probe is high. The ΣΔ keeps the code's sum, so each pulse moves the
phase by 2A. A probe added after the quantiser does not work, because the bang-bang loop tracks it
like a first-order ΣΔ. The pulse 2A/K = ``probe_amplitude``·5·2^21/k in u8.24 comes from a
restoring divider of its own, which reruns every 42 edges, so a new K or amplitude reaches it
within 84 edges. At 0.002 UI it is 0.2 to 2.5 fine LSB over the range of K.

The logic correlates the probe's sign with the PI output (I - P before the probe, u8.24), not with
e. The correction follows the probe by the closed-loop response at the probe frequency, which rests
on the product G of scale and detector gain alone, whereas e carries the detector gain a second time
and no target on it holds G. Normalised to 4A a period, ρ = K·Σ p·(I - P)/(4A). In the linear loop
of the normal setting with its 1.25-cycle delay (a model run outside signoff) the correlation of a
64-cycle probe read 0.48, 0.86 and 1.07 at 2, 3.5 and 6.5 MHz, rising once, while that of a
128-cycle probe peaked at 1.19 at the design point, where it cannot serve as a target. The logic
compares it with ``lms_target`` (0.88). Each window of one probe period runs from a quarter period
to the next, so a linear drift of the code, as in a temperature ramp, cancels in it. At the end of
each window 2·target·(2A/K) is subtracted, which is the target in the same units, and a decision
sums ``lms_length`` windows (16, 4.1 µs).

A positive sum means the loop is faster than the target, and the scale falls by s >> shift;
otherwise it rises by the same step. The step lands on the edge after the decision, which keeps
the LMS arithmetic off the loop path. The shift is ``lms_first_step`` when the control starts and
grows by one at each reversal of the decision, down to a step of ``lms_step`` (1/32). The scale is
clamped to 1/64 to 4. The first decision after the control starts is dropped, since the loop is
still settling from acquisition, and so is a decision in which the band hopped, since the
integrator's move by H does not cancel in its window.

The control runs only while lock is asserted in PLL mode with ``mode`` 0 and the probe registers
nonzero. Outside lock, in adaptive mode (including a droop hold), on the 10 MHz setting, and while
``mode`` bit 0 is set and adaptive mode is about to be entered, the probe is idle and the scale holds.
The loop bench's transistor run uses the 10 MHz setting, so the control never runs there.

The scale resets to 0.125. Below the target the correlation rises steeply and cleanly with the
scale, while above it the correlation flattens near 1. At ff, FCW 10 it read 0.89 at a scale of 0.5
(Python copy at a fixed scale with the CI table of commit 3923fa0 and its noise, ten decisions),
close enough to the target to stall an LMS started there. The reset value lies below the converged
scales of the model with noise at ss and near those at ff, so the LMS climbs at ss on clean
decisions and is near its end at ff from the start. The quarter first step takes it from 0.125 to
the ss end in four decisions.

.. list-table:: Converged scale and convergence, model (CI tables of commit 3923fa0 with their noise
   sources, Python copy, seed 1, 97 decisions after lock)
   :header-rows: 1

   * - Corner, FCW
     - Converged scale
     - Wander (rms)
     - First within 5%
     - Within 15% from
   * - ss, 10
     - 0.225
     - 4.0%
     - 29 µs
     - 78 µs
   * - ss, 20
     - 0.314
     - 7.2%
     - 82 µs
     - 221 µs
   * - ff, 10
     - 0.126
     - 4.4%
     - 4 µs
     - 37 µs
   * - ff, 20
     - 0.126
     - 5.0%
     - 4 µs
     - 160 µs

The converged scale is the mean over the last 49 decisions and the wander is taken over them. The
times count from the edge that asserts lock, read once a decision. The scale wanders as a slow
random walk, so the time it stays within 15% says more about the wander than about convergence. The
logic bench closes the RTL around the model's plant without noise, where the detector gain is higher
and the scales lower. There, on the code of commit f8c2e6c, the scale settled to 0.063 and 0.143 at
ss, FCW 10 and 20, and to 0.045 and 0.070 at ff, staying within 10% of those from 20 to 41 µs after
lock, with the RTL and the Python copy equal on every edge.

Drift tracking
--------------

H is kept for each of the 31 band boundaries, because the period is not linear in the band code and
the binary bank's boundaries alternate between the carry of one bit and of several, whose steps differ
by about 23 codes (45 with doubled wires, by the design review's estimate). Boundary j lies between bands j and j+1, and its H is held in u8.4 with a valid bit.
Calibration clears every valid bit and measures the four boundaries around the chosen band (fewer at
the ends of the bank), which covers the thermal drift of about 1.5 bands. Reset and a write of ``h``
set every boundary's H to the value and mark it valid. The ``h`` register reads the H of the boundary
above the present band, that of band 30|31 on band 31.

In PLL and adaptive mode the band hops by one when the integrator's own code leaves 16 to 239. P is
left out, because a large error drives the code with P far from where the integrator will settle,
and a hop is taken at most once in 64 edges. On the hop's edge the fine code moves by H rounded to a
code and the integrator by H at full precision, using the H of the boundary crossed. A boundary that
is not valid takes the H of the boundary beside it on the side the band came from, which then
becomes its own.

A hop taken in PLL mode with lock asserted starts a correction window of 512 edges. The re-centre
error leaves the ring off frequency by that many codes, and the loop's integrator takes it up within
about 256 edges (91% at 128 and 99.3% at 256 after a 12-code error, Python copy, behavioural ring).
The integrator's move over the first 256 edges less its move over the next 256, rounded to a
sixteenth of a code, is added to the boundary's H (subtracted after a hop up), so a steady thermal
drift stays out of it. A further hop, a state change, a restart of the search or a freeze ends the
window with no correction. Hops in adaptive mode are not corrected, because its integrator moves
over about 100 µs. A PLL-mode droop inside a correction window moves the integrator too and is taken
into H, to be undone by the next hop across that boundary.

The integrator is clamped to 0 to 256, which covers the fine code saturating on an end band. A fine
code or e that stays saturated for 256 edges with the loop running and lock not asserted starts the
search again, for example after a start at a code from which the count cannot be unwrapped. In
adaptive mode only the fine code counts, because that mode keeps no phase and e runs to its limit
after any droop that flags loss of lock. Every
restart of the search begins at band 16 and fine 128, whatever codes a preset start held.

Watchdog
--------

A 3-bit Gray count of CKR edges is sampled in the wdclk domain through two flops. wdclk runs at
FCW/32 of the reference, so a running CKR moves the count by 1.6 to 3.2 between samples and never by
a multiple of 8. After five wdclk edges with no change the wdclk flag sets. It drops lock and raises
loss of lock directly at the outputs, since a stopped CKR cannot clock a synchroniser.

The flag also loads the loop's freeze flop asynchronously, so the first CKR edge after REF returns is
already frozen, although the two-flop synchroniser into CKR still holds the value from before the
stop. The flag has been set for several wdclk edges by then and cannot fall before the watchdog has
seen CKR move, two wdclk edges later at the earliest, so that edge sees a settled value. Reset shares
the flop's asynchronous load, because the flow maps only one. While frozen, P, I, the ΣΔ, drift tracking, the
sequencer and its windows hold, because the unwrap cannot bridge the gap and every e in between is
false, and the loop's own loss-of-lock flag is set. The freeze ends on the edge where the
synchronised flag falls. The codes and integrator then still hold their values from when CKR
stopped. If lock was asserted then, R is aligned again and PLL mode resumes from those codes,
otherwise the search starts again. In the Python copy the freeze is set by ``wdclk()`` when the flag
rises, which stands for the asynchronous load.

Preset start
------------

With ``start`` set, the codes come from ``preset_band`` and ``preset_fine`` from reset on, K, H
and the gains are used as written, and the search, the K and H windows and the divider are skipped.
A preset start holds the written H at every band boundary, so a drift across a boundary whose step
differs from it is re-centred wrong. In a model run on the tt oscillator tables, a 0 to 105 °C ramp
from a preset start at band 8, with H written as the step of boundary 7|8, crossed boundaries 7|8
and 6|7 and the loop lost lock. The ramp rows hold from calibration, which measures the boundaries
around the chosen band.
The third CKR edge after reset release takes the first read-out word, aligns R and enters PLL
mode, and the fourth is the first loop update. The loop bench uses this to start ten RUN cycles on
transistors inside the lock band. Its d_cosim wrapper takes every such value as a ``-D`` define
(``kayra/cosim.py``), and its input vector is ``ckr, rst_n, o0..o10, wdclk``, with wdclk tied low
when the deck gives none. The wrapper's cycle log has the columns ``time_ps cycle o F m c_ref N R80
e80 fine band state lock loss``.
