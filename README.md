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

Each figure comes from the whole CI run of commit f6295a1 (`.ci/run` in a clean clone with an
empty HOME, `signoff run` on `signoff/kayra.toml`, 60.2 minutes, SIGNOFF OPEN with every failing
item in `signoff/pending`) unless the row names another run. The transistor rows are schematic
runs; the model rows come from the phase-domain model on oscillator tables and noise that the
model bench measures on the schematic at the same corner. Every row not met, and every part not
built, stands in `signoff/pending` with its reason, and the attempts on unmet rows are in
`doc/attempts.rst`.

| Row | Limit | tt | ss | ff | Run that made it |
|---|---|---|---|---|---|
| lock_tt, lock_corners (schematic) | at least 1 | 1 | 1 | 1 | `loop` bench, settling run: behavioural ring and dividers fitted at the corner, receiver, samplers and retimer on transistors, RTL in d_cosim |
| count_errors (schematic) | at most 0 | 0 of 11 | 0 of 11 | 0 of 11 | `loop` bench: eleven reference cycles of the whole transistor top started in lock |
| correction_sign (schematic) | at least 1 | 1 | 1 | 1 | the same run, error measured on the waveform |
| model_agreement | at most 20% | 7.7% | 7.1% | 7.7% | `loop` bench, settling run against the bit-true model from the same start |
| readout_errors (schematic) | at most 0 | 0 of 300 | 0 of 300 | 0 of 300 | `readout` bench, REF at every 2 ps point of one ring period at 2.5 and 5.0 GHz |
| droop_stretch (schematic) | at least 3% | 6.15% | 7.41% | 5.50% | `droop` bench, whole top at the slowest, middle and fastest codes, supply down 35 mV in 50 ps; least of the three |
| phase_dnl (schematic) | at most 0.5 LSB | 0.357 | | | `mismatch` bench, ten seeds of 15 mV delvtrand on the samplers and the ring |
| range_low (schematic) | at most 2.5 GHz | 1.526, 1.408 | 1.002, 0.929 | 2.300, 2.112 | `osc` bench outside the configuration, at 0 and 105 C; pending for CPU time |
| range_high (schematic) | at least 5.0 GHz | 8.078, 7.234 | 6.488, 5.816 | 9.696, 8.692 | the same |
| band_overlap (schematic) | at least 30% | 54.5, 54.3 | 55.3, 55.0 | 52.8, 52.8 | the same |
| fine_step_short, band_hop_short (schematic) | at most 3% | 0.137, 0.626 | 0.122, 0.442 | 0.157, 0.546 | `codestep` bench outside the configuration, worst of eleven points, both band sets; pending for CPU time |
| bandwidth_low, bandwidth_high (model) | 2 to 6 MHz | 8.46 to 16.91 | 3.72 to 7.12 | 10.47 to 29.70 | `model` bench, FCW 10 to 20, quantiser gain at the in-lock wander; bandwidth_high unmet |
| phase_margin (model) | at least 50 deg | 63.7 | 70.4 | 54.8 | the same |
| lock_time (model) | at most 15 us | 6.18 | 6.53 | 6.09 | the same, FCW 10 to 20 at 0 and 105 C |
| ramp_phase, ramp_lock_loss (model) | 0.5 UI, 0 | 0.019, 0 | 0.123, 0 | 0.101, 0 | the same |
| hop_ramp_phase, hop_ramp_lock_loss, hop_ramp_hops (model) | 0.5 UI, 0, at least 1 | 0.087, 0, 2 | 0.133, 0, 1 | 0.058, 0, 3 | the same, at the command word nearest 10, 15 and 20 where a band locks a tenth from the end of its fine range |
| adaptive_makeup (model) | at most 10% | 0.01 | 0.01 | 0.00 | the same, droops of 10, 20 and 35 mV |
| jitter (model, estimate) | at most 5 ps | | 2.32 | | the same, 4.0 GHz, 10 kHz to 100 MHz |
| reference_spur (model, stretch) | at most -35 dBc | -115.5 | -109.0 | -127.0 | the same |
| logic_failures, logic_cases, reset_unknowns | 0, at least 10, 0 | 0, 27, 0 | | | `logic` bench (cocotb on Icarus, RTL closed around the model's plant and compared with its Python copy every edge) |

The jitter figure is an estimate from simulated sensitivities and device noise: ngspice has no
periodic noise analysis and its devices are silent in transient. In lock the normal loop gains
are scaled by 5/16, since the quantiser acts bang-bang there; the bandwidth stays above 6 MHz (see
the attempts on unmet rows).

The ring's long devices are two stacked 20 nm gates, and every bank cell is n copies of one unit
whose capacitor, switch, plate wire and holding resistor scale together. The osc bench, run
outside the configuration at every corner and both temperature ends (schematic), puts the carry
steps of the fine code at 0.959 to 1.086 mean steps at 105 C. The crossings of the corners
(`doc/crossings.rst`) met every row of the droop, mismatch and read-out benches. With the wire
loads doubled (`doc/wireload.rst`) every row of the configuration holds, but the fastest code at
ss and 105 C falls to 4.771 GHz, under range_high, and the retimer's MTBF at 5.0 GHz at ss falls
to 0.89 years.

The retimer's regeneration constant, measured by the read-out bench in the CI run (schematic), is
2.007 ps at tt, 2.797 ps at ss and 1.624 ps at ff, which gives an MTBF of 1.95e6 years at 5.0 GHz
at ss.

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
