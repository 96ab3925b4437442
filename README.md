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

RESULTS_TABLE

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
