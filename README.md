# Kayra

Kayra is an adaptive core clock for the cores of a many-core accelerator: an all-digital PLL in
ASAP7 that makes 2.5 to 5.0 GHz (FCW 10 to 20) from a 250 MHz reference, at 0.70 V ±5% and 0 to
105 °C. The ring runs from the core's own supply, so a droop stretches its period at once, and
the loop keeps lock while the die heats. It is a pre-layout design on predictive models: the
analog blocks are hand-written ngspice subcircuits, and the loop logic is SystemVerilog.

```
              +--------+  ref   +-------------+  s0..s4  +---------------------------+
 ref_in ----->| refrx  |------->| 5 samplers  |--------->|                           |
 (250 MHz)    +--------+   |    +-------------+          |  counter cell             |
                           |          ^ p0..p4           |  ripple r[3:0] on q,      | o0..o10
                           |    +-------------+  t0      |  read-out register on CKR |--------+
                           |    |    ring     |----+---->|  and one-shot edge        |        |
                           |    | 5 stages,   |    |     +---------------------------+        |
                           |    | 5-bit band, |    |  q, P    ^            ^ CKR               v
                           |    | 8-bit fine  |    +--> div2 -+            |            +-------------+
                           |    +-------------+    |  (TSPC, parity flop) |            |  logic      |
                           |          ^            +--> retimer ---------+-----------> |  read-out,  |
                           +-----------------------|--> (3 flops, fall t0)     CKR     |  R - V - .05|
                                      |            +--> outbuf --> clk_out              |  PI + sigma-|
                                      |                                                 |  delta      |
                                      +----------- kit buffers <---- b0..b4, f0..f11 ---+-------------+
```

## Results

Each figure comes from the whole CI run of commit fea67a7 (`.ci/run` in a clean clone with an
empty HOME on 8 cores, `signoff run` on `signoff/kayra.toml`, 2432 s, SIGNOFF OPEN with exit 0).
The transistor rows are schematic runs; the model rows come from the phase-domain model on
oscillator tables and noise that the model bench measures on the schematic at the same corner.
Every row not met, and every part not built, stands in `signoff/pending` with its reason, and the
attempts on unmet rows are in `doc/attempts.rst`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low, at 0 and 105 C (schematic) | at most 2.5 GHz | 1.520, 1.402 | 0.999, 0.926 | 2.287, 2.100 | `osc`, every band at fine 0 and 255 |
| range_high, at 0 and 105 C (schematic) | at least 5.0 GHz | 9.417, 8.381 | 7.721, 6.869 | 11.052, 9.863 | `osc` |
| band_overlap, at 0 and 105 C (schematic) | at least 30% | 49.6, 49.8 | 51.3, 51.3 | 47.2, 47.7 | `osc` |
| droop_stretch (schematic) | at least 3% | 6.19 | 6.94 | 5.07 | `droop`, whole top, 35 mV in 50 ps, least of three codes |
| fine_step_short (schematic) | at most 3% | 0.070 | 0.098 | 0.082 | `codestep`, 127 to 128 and back at bands 0 and 16, at least 160 phases on the five taps; 127 to 128 at band 0 the worst |
| band_hop_short (schematic) | at most 3% | 1.334 | 1.425 | 1.088 | `codestep`, hops 0\|1, 7\|8 and 15\|16 with their re-centre, 160 phases each; hop 7 to 8 the worst |
| band_hop_short_cold, own row (schematic) | at most 3% | | 2.023 at 0 C | | `codestep` at ss, 0 C, 0.665 V; hop 7 to 8 the worst |
| hop_settle, own row (schematic) | at most 0.1% | 0.040 | 0.037 | 0.028 | `codestep`, one hop of each band set held for 30 ns |
| phase_dnl (schematic) | at most 0.5 LSB | 0.366 | | | `mismatch`, ten seeds of 15 mV delvtrand |
| readout_errors (schematic) | at most 0 | 0 | 0 | 0 | `readout`, REF walked near every phase where the count can change, ring stand-in |
| retimer_mtbf, own row (schematic) | at least 1e4 years | 7.7e51 | 5.4e25 | 3.9e71 | `readout`, three flops at 5.0 GHz |
| lock_tt, lock_corners (schematic) | at least 1 | 1 | 1 | 1 | `loop`, settling run (behavioural ring and dividers fitted at the corner, the rest on transistors, RTL in d_cosim) |
| count_errors (schematic) | at most 0 | 0 | 0 | 0 | `loop`, eleven cycles of the whole transistor top started in lock |
| correction_sign (schematic) | at least 1 | 1 | 1 | 1 | `loop`, the same run, error measured on the waveform |
| model_agreement (model against schematic) | at most 20% | 7.4 | 7.7 | 7.4 | `loop`, settling run against the bit-true model |
| transistor_agreement, own row (model against schematic) | at most 20% | 11.4 | 8.1 | 11.9 | `loop`, whole transistor top against the model from the same start |
| transistor_fine_step, own row (schematic) | 0.8 to 1.25 | 1.008 | 1.009 | 1.048 | `loop`, fine step on the whole top against the tuning |
| transistor_free_offset, own row (schematic) | within 0.1% | 0.075 | 0.074 | 0.083 | `loop`, free-running frequency at the preset code |
| bandwidth_low, bandwidth_high (model) | 2 to 6 MHz | 2.65 to 3.96 | 3.12 to 5.31 | 3.22 to 3.96 | `model`, FCW 10 to 20, after the in-lock scale converges |
| phase_margin (model) | at least 50 deg | 67.5 | 69.2 | 69.5 | `model` |
| lock_time (model) | at most 15 us | 11.38 | 11.64 | 11.36 | `model`, FCW 10 to 20 at 0 and 105 C |
| ramp_phase, ramp_lock_loss (model) | 0.5 UI, 0 | 0.110, 0 | 0.123, 0 | 0.123, 0 | `model` |
| hop_ramp_phase, hop_ramp_lock_loss, hop_ramp_hops (model) | 0.5 UI, 0, at least 1 | 0.151, 0, 2 | 0.391, 0, 1 | 0.185, 0, 2 | `model`, loop calibrated at the word at 0 C, then its codes set a tenth of the fine range from the end with the boundary steps that calibration measured |
| adaptive_makeup; adaptive_makeup_long, own row (model) | at most 10% | 0.07, 0.12 | 0.13, 0.24 | 0.00, 0.00 | `model`, droops of 10, 20 and 35 mV for 1 us; 10 mV for 10 us |
| jitter (model, estimate) | at most 5 ps | | 2.61 | | `model`, 4.0 GHz, 10 kHz to 100 MHz, with the loop-gain probe |
| reference_spur (model, stretch) | at most -35 dBc | -43.0 | -42.0 | -43.0 | `model`, the larger of the 250 MHz sideband and the probe's at 3.9 MHz |
| logic_failures, logic_cases, reset_unknowns | 0, at least 10, 0 | 7, 39, 0 | | | `logic`, cocotb on Icarus around the model's plant; logic_failures unmet (seven listed misses) |

The jitter figure is an estimate
from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its
devices are silent in transient. In lock the quantiser acts bang-bang, so its gain follows the
in-lock wander, which differs several times between corners. The logic calibrates the loop gain in
lock: a square-wave probe of 0.002 UI and 64 reference cycles goes through the sigma-delta ahead of
the quantiser, and a sign-sign LMS on its correlation with the loop's correction sets the scale of
the two quantiser levels around the lock point. In that CI run the scale settled at 0.098 to 0.217
at tt, 0.151 to 0.403 at ss and 0.083 to 0.146 at ff over FCW 10 to 20, and the probe's sideband at
3.9 MHz offset is the larger spur. The oscillator table holds each measured band's own line, and the
logic keeps H for each band boundary.

The band bank is five binary cells of 1, 2, 4, 8 and 16 units, each one plate net. Every bank
switch, band and fine, takes its line through a gate that opens only while its stage's node is
low, so a cell engages with its plate at 0 V, is released with no charge, and each stage takes a
hop's band and fine changes together. The band drivers are kit buffers
sized to their cells. The retimer has three flops (m0 = 2). With every wire load doubled
(`make wireload` on commits 22940b9 and 959ab73, schematic) every row still held: the fastest code
reached 6.33 GHz at ss and 105 C, the least overlap 34.3% at ff and the band hop 2.37% at tt
(`doc/wireload.rst`), on the ring before the fine cells took the window. The crossing study in
`doc/crossings.rst` predates the binary bank; of its crossings, the code-step bench runs at ss and
0 C in the configuration (row band_hop_short_cold).

The benches took 273.5 CPU minutes in that CI run, 160.0 of them in the code-step bench, and 299.6
in the run of commit 29844ed, and 662.8 in the run of commit 1230627 on another machine of 8 cores
(5962 s), all three with the same figures, over the 200 the plan allows for a machine of 2 cores
(`doc/runtimes.rst`, and `cpu_shares` in `signoff/pending`).

![Ring tuning at tt](doc/img/ring_tuning_tt.png) ![Lock at tt](doc/img/lock_tt.png)

## Use

The project needs ngspice 45 with the OSDI BSIM-CMG library of the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Verilator, Yosys, Python 3.11 with the packages in `requirements.txt` (cocotb 2.1.0
among them), and `signoff`, the sign-off command of this workplace. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

Set up and run the main job, the sign-off of every configuration:

    make setup signoff

Set up and pass the tests:

    make setup test

While working, one bench at one corner: `signoff sim signoff/kayra.toml loop --corner tt`. The
benches read their netlists from signoff. `make osc` and `make codestep` run those two benches at
every corner through `signoff sim`, `make loop_fcw` runs the loop bench at FCW 10 and 20 at tt,
`make wireload` reruns every transistor bench with the wire loads doubled and `make crossings` runs
the short benches at the crossings of the corners, each printing the figures side by side; their
results are in `doc/runtimes.rst`, `doc/wireload.rst` and `doc/crossings.rst`. Each ngspice run
and each model worker takes one of as many slots as the process has cores (`KAYRA_SLOTS` sets
another count).

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `kayra.sp` that the decks include |
| `rtl/` | loop logic (sequencer, read-out, PI filter, drift tracking, adaptive mode, watchdog, registers) and its d_cosim wrapper |
| `kayra/` | ngspice runner with shared slots, measurements, read-out rule, oscillator fit, metastability, model agreement |
| `kayra/model/` | phase-domain model: tables, plant, noise, bit-true controller, cycle model, loop figures |
| `benches/` | the `loop`, `readout`, `model`, `droop`, `mismatch`, `osc`, `codestep` and `logic` command benches, behavioural stand-ins, the ring, read-out and loop shortcut checks, the side-by-side runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, Icarus and cocotb tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | loop logic and registers, run times, design failures, design review, attempts on unmet rows, crossings, doubled wire loads |
