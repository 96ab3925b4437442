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

The tt figures come from `signoff sim signoff/kayra.toml loop --corner tt` and
`signoff sim signoff/kayra.toml readout --corner tt`, and the ss and ff figures from a whole
`signoff run` in a clean clone (signoff's `spec/table.md`), all on the schematic. The loop
figures use the two-run form of the specification, because the whole transistor top costs about
80 minutes a corner (see `doc/runtimes.rst`). Every row not met stands in `signoff/pending`, with
its reason.

| Row | Limit | tt | ss | ff | Run that made it |
|---|---|---|---|---|---|
| lock_tt, lock_corners: loop locks from preset codes and 0.4 UI, FCW 16 to 16.25, 10 MHz setting | at least 1 | 1 | 1 | not measured | settling run: behavioural ring and dividers fitted to the ring at the corner, receiver, samplers and retimer on transistors, RTL in d_cosim, 92 reference cycles |
| count_errors: read-out count against the waveform | at most 0 | 0 of 8 | 0 of 8 | not measured | ten reference cycles of the whole transistor top with the RTL in d_cosim |
| correction_sign: first code correction opposes the error | at least 1 | 1 | 1 | not measured | the same transistor run |
| readout_errors: REF walked in 2 ps steps at 2.5 and 5.0 GHz | at most 0 | 0 of 304 | 0 of 304 | 0 of 304 | read-out blocks on transistors with a ring stand-in fitted to the ring at the corner |
| model_agreement | at most 20% | not measured | | | the model is not built yet |

At ff the whole-transistor run of the loop bench stopped at 29.5 ns with a time step too small,
so its figures are open. The read-out figures at all three corners come from
`signoff sim signoff/kayra.toml readout`, run after a supply ramp was added to its decks, because
one slice of the walk at ff had stopped in its cold start in the whole sign-off run.

Other figures of the same runs (schematic): the ring gives 4.0 GHz at band 8, fine 138 at tt,
with a fine step K of 0.0074 UI per reference cycle per fine LSB (0.0127 at ss, 0.0042 at ff).
The retimer's regeneration constant is 2.0 ps at tt, 2.75 ps at ss and 1.64 ps at ff, which gives an MTBF of
3.6e6 years at 5.0 GHz at ss. The ring's end codes, measured by the loop bench's tuning runs
(schematic, at each corner's own supply and temperature), are 1.58 to 8.83 GHz at tt, 0.93 to
6.27 GHz at ss and 2.58 to 11.6 GHz at ff, so the slowest code misses 2.5 GHz at ff.

![Ring tuning at tt](doc/img/ring_tuning_tt.png) ![Lock at tt](doc/img/lock_tt.png)

## Use

The project needs ngspice 45 with the OSDI BSIM-CMG library of the ASAP7 kit under `$PDK_ROOT`,
Icarus Verilog, Verilator, Yosys, Python 3.11, and `signoff`, the sign-off command of this
workplace. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`.

Set up and run the main job, the sign-off of every configuration:

    make setup signoff

Set up and pass the tests:

    make setup test

While working, one bench at one corner: `signoff sim signoff/kayra.toml loop --corner tt`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `kayra.sp` that the decks include |
| `rtl/` | loop logic and its d_cosim wrapper |
| `kayra/` | ngspice runner, measurements, read-out rule, oscillator fit, metastability, loop model |
| `benches/` | the `loop` and `readout` command benches, behavioural stand-ins, the cost deck |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, with their inputs in `tests/cases/` |
| `doc/` | run times, design failures, design review |
