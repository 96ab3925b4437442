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
                           |    | 31 band and |    |  q, P    ^            ^ CKR               v
                           |    | 8-bit fine  |    +--> div2 -+            |            +-------------+
                           |    +-------------+    |  (TSPC, parity flop) |            |  logic      |
                           |          ^            +--> retimer ---------+-----------> |  read-out,  |
                           +-----------------------|--> (2 flops, fall t0)     CKR     |  R - V - .05|
                                      |            +--> outbuf --> clk_out              |  PI + sigma-|
                                      |                                                 |  delta      |
                                      +----------- kit buffers <---- b0..b30, f0..f11 --+-------------+
```

## Results

Each figure comes from the whole CI run of this version (`.ci/run` in a clean clone, `signoff run`
on `signoff/kayra.toml`, 76 minutes) unless the row names another run. The transistor rows are schematic
runs; the model rows come from the phase-domain model on oscillator tables and noise that the model
bench measures on the schematic at the same corner. Every row not met stands in `signoff/pending`
with its reason, and the attempts on unmet rows are in `doc/attempts.rst`.

| Row | Limit | tt | ss | ff | Run that made it |
|---|---|---|---|---|---|
| lock_tt, lock_corners (schematic) | at least 1 | 1 | 1 | 1 | `loop` bench, settling run: behavioural ring and dividers fitted at the corner, receiver, samplers and retimer on transistors, RTL in d_cosim |
| count_errors (schematic) | at most 0 | 0 of 11 | 0 of 11 | 0 of 11 | `loop` bench: eleven reference cycles of the whole transistor top started in lock |
| correction_sign (schematic) | at least 1 | 0 (fell 0.025 UI) | 0 (grew 0.142 UI) | 1 (fell 0.225 UI) | the same run, error measured on the waveform; unmet |
| model_agreement | at most 20% | 7.7% | 7.7% | 8.0% | `loop` bench, settling run against the bit-true model from the same start |
| readout_errors (schematic) | at most 0 | 0 of 304 | 0 of 304 | 0 of 304 | `readout` bench, REF walked in 2 ps steps at 2.5 and 5.0 GHz |
| bandwidth_low, bandwidth_high (model) | 2 to 6 MHz | 36.7 to 43.1 | 18.9 to 28.4 | 43.8 to 47.4 | `model` bench, FCW 10 to 20, quantiser gain at the in-lock wander; unmet |
| phase_margin (model) | at least 50 deg | 39.3 | 55.8 | 31.4 | the same; unmet at tt and ff |
| lock_time (model) | at most 15 us | 6.50 | 6.52 | 6.14 | the same, FCW 10 to 20 at 0 and 105 C |
| ramp_phase, ramp_lock_loss (model) | 0.5 UI, 0 | 0.103, 0 | 0.028, 0 | 0.103, 0 | the same |
| hop_ramp_phase, hop_ramp_lock_loss, hop_ramp_hops (model) | 0.5 UI, 0, at least 1 | 0.108, 0, 2 | 0.085, 0, 0 | 0.104, 0, 3 | the same; hops unmet at ss |
| adaptive_makeup (model) | at most 10% | 0.00 | 0.01 | 0.00 | the same, droops of 10, 20 and 35 mV |
| jitter (model, estimate) | at most 5 ps | | 2.32 | | the same, 4.0 GHz, 10 kHz to 100 MHz |
| reference_spur (model, stretch) | at most -35 dBc | -117.8 | -109.5 | -120.9 | the same |
| logic_failures, logic_cases, reset_unknowns | 0, at least 10, 0 | 0, 27, 0 | | | `logic` bench (cocotb on Icarus, RTL closed around the model's plant and compared with its Python copy every edge) |

The jitter figure is an estimate from simulated sensitivities and device noise: ngspice has no
periodic noise analysis and its devices are silent in transient. In the CI run at ss the ring's
white FM gave 2.31 ps alone and 91% of the power the device sources add, its flicker FM 1.21 ps
and 9%, and the quantiser with the sigma-delta 1.03 ps with no device noise; with the sigma-delta
held off the total was 5.47 ps.

The retimer's regeneration constant, measured by the read-out bench in the CI run (schematic), is
2.005 ps at tt, 2.819 ps at ss and 1.607 ps at ff, which gives an MTBF of 1.44e6 years at 5.0 GHz
at ss.

Ring end codes (schematic, ring decks with the real sampler load run outside signoff): 2.291 GHz
at band 31, fine 255 at ff, 0 C, and 6.19 GHz at band 0, fine 0 at ss, 105 C.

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
benches read their netlists from signoff; run outside it, the ring decks need an ngspice copy of
the kit's code-line buffer named by `KAYRA_KIT_CELLS`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `kayra.sp` that the decks include |
| `rtl/` | loop logic (sequencer, read-out, PI filter, drift tracking, adaptive mode, watchdog, registers) and its d_cosim wrapper |
| `kayra/` | ngspice runner with shared slots, measurements, read-out rule, oscillator fit, metastability, model agreement |
| `kayra/model/` | phase-domain model: tables, plant, noise, bit-true controller, cycle model, loop figures |
| `benches/` | the `loop`, `readout`, `model` and `logic` command benches, behavioural stand-ins, the ring check, the cost deck |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, Icarus and cocotb tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | loop logic and registers, run times, design failures, design review, attempts on unmet rows |
