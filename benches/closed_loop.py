import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayra import cosim, measure, osc, spice  # noqa: E402
from kayra.model import zdomain  # noqa: E402
import standins  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
F_TARGET = 4.0e9
FCW_START = 16.0
FCW_STEP = 16.25
PRESET_PHASE_UI = 0.4
BANDWIDTH = 10e6              # the setting the transistor loop uses
BANDWIDTH_NORMAL = 3.5e6
LOCK_UI = 0.25
LOCK_CYCLES = 20
REF_START = 1.5e-9            # first reference edge, after the ring has started
REF_EDGE = 30e-12
RESET_RELEASE = 1.0e-9
SETTLE_STEP_CYCLE = 14        # logic cycle at which FCW steps to 16.25
SETTLE_CYCLES = 92
TRANSISTOR_CYCLES = 10        # reset release, arming and alignment take the first four
MAX_STEP = 3e-12               # transistor run
SETTLE_MAX_STEP = 3e-12        # settling run; 5 ps stopped with a time step too small
LINES_B = [f"b{i}" for i in range(31)]
LINES_F = [f"f{i}" for i in range(12)]
BITS = [f"o{i}" for i in range(11)]


# RING NEAR 4 GHZ

def ring_near_target(folder, corner, record):
    """Codes for 4.0 GHz and the local fine step, measured on the transistor ring."""
    freqs = osc.frequencies(standins.TUNING, folder / "tuning", corner, jobs=len(standins.TUNING))
    record["tuning"] = [[band, fine, freq] for (band, fine), freq in zip(standins.TUNING, freqs)]
    coarse = osc.fit(standins.TUNING, freqs)
    band, fine = coarse.codes_for(F_TARGET)
    local = [(band, max(fine - 48, 0)), (band, fine), (band, min(fine + 48, 255))]
    local_freqs = osc.frequencies(local, folder / "local", corner, estimate=coarse, jobs=len(local))
    record["local"] = [[band, fine, freq] for (band, fine), freq in zip(local, local_freqs)]
    slope = np.polyfit([f for _, f in local], [1 / x for x in local_freqs], 1)[0]
    fine = int(round(fine + (1 / F_TARGET - 1 / local_freqs[1]) / slope))
    fine = min(max(fine, 0), 255)
    return coarse, (band, fine), slope


def gains(slope, frequency, bandwidth):
    """KP and KI in fine LSB per 1/80 UI from the measured fine step."""
    if not (np.isfinite(slope) and slope > 0 and np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"fine step {slope} s and frequency {frequency} Hz must be finite and positive")
    k = frequency**2 * slope / F_REF          # UI per reference cycle per fine LSB
    loop = zdomain.setting(bandwidth)
    return loop.beta / k / 80, loop.gamma / k / 80, k, loop


# LOGIC IN D_COSIM

def logic_defines(codes, kp, ki, kp_normal, ki_normal, fcw_step, step_cycle):
    return {"FCW_START": FCW_START, "FCW_STEP": fcw_step, "STEP_CYCLE": step_cycle,
            "GAIN_SELECT": 1, "KP_10MHZ": kp, "KI_10MHZ": ki, "KP_NORMAL": kp_normal,
            "KI_NORMAL": ki_normal, "PRESET_BAND": codes[0], "PRESET_FINE": codes[1],
            "PRESET_PHASE": int(round(PRESET_PHASE_UI * 80)), "LOG_FILE": "cycles.log"}


def reference_source(cycles):
    return ["* REFERENCE THROUGH 50 OHM",
            f"Vref ref_src 0 PULSE(0 {{vdd}} {REF_START:.4e} {REF_EDGE:.1e} {REF_EDGE:.1e} "
            f"{T_REF / 2 - REF_EDGE:.4e} {T_REF:.4e})",
            "Rref ref_src ref_in 50",
            f"Vrst rst 0 PWL(0 {{vdd}} 50p {{vdd}} 60p 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})"]


def stop_time(cycles):
    return REF_START + cycles * T_REF + 0.5e-9


# SETTLING RUN: behavioural ring and dividers

def settle_deck(header, netlist, fit, ring, period, vvp, cycles):
    stop = stop_time(cycles)
    period_expr = standins.code_period_expr(fit, LINES_B, LINES_F)
    ring_lines, initial = standins.ring_lines(ring, period * 1e12, 0.0, period_expr=period_expr)
    lines = ["loop settling run with behavioural ring and dividers", header, netlist, "",
             standins.SUPPLY] + reference_source(cycles) + ["Xrefrx ref_in ref vdd 0 refrx", ""]
    lines += ring_lines
    lines += ["", "* SAMPLERS AND RETIMER"]
    lines += [f"Xs{k} ref p{k} s{k} vdd 0 sampler" for k in range(5)]
    lines += ["Xretimer t0 ref ckr vdd 0 retimer",
              "Cckr ckr 0 4f",          # read-out register clock inputs of the counter cell
              "Ct0 t0 0 1.5f"]
    lines += cosim.instance_lines(vvp, inputs=["ckr", "rst", "ref", "t0", "s0", "s1", "s2", "s3", "s4"])
    lines += [f".ic v(phi)={initial['phi']}", spice.TRANSIENT_OPTIONS, ".control",
              "save v(ckr)", f"tran 1p {stop:.4e} 0 {SETTLE_MAX_STEP:.0e} uic",
              "let tran_end = time[length(time)-1]", "print tran_end", "rusage totaltime", ".endc", ".end", ""]
    return "\n".join(lines), stop


# TRANSISTOR RUN: whole top

def transistor_deck(header, netlist, top, vvp, cycles):
    stop = stop_time(cycles)
    lines = ["loop on transistors, whole top", header, netlist, top, "",
             standins.SUPPLY] + reference_source(cycles)
    lines.append("Xtop vdd 0 ref_in clk_out " + " ".join(LINES_B + LINES_F) + " ckr "
                 + " ".join(BITS) + " wdclk kayra")
    lines.append("Cclock clk_out 0 100f")  # root of the core clock tree
    lines += cosim.instance_lines(vvp, rst_n="rst")
    start = " ".join(f"v(xtop.p{k})={{{'vdd' if k % 2 else 0}}}" for k in range(5))
    saved = ["xtop.t0", "xtop.ref", "ckr"]
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic {start}", spice.TRANSIENT_OPTIONS, ".control", f"save {vectors}",
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.0e} uic", f"wrdata waves.txt {vectors}",
              "let tran_end = time[length(time)-1]", "print tran_end", "rusage totaltime", ".endc", ".end", ""]
    return "\n".join(lines), stop, saved


# CYCLE LOG

def acting(table):
    """Cycles after the loop closed: the preset alignment shows as e80 equal to the preset."""
    preset = int(round(PRESET_PHASE_UI * 80))
    for index, row in enumerate(table):
        if row["e80"] == preset:
            return table[index:]
    raise spice.SimulationError("the preset phase error never appeared in the cycle log")


def lock_figures(table):
    cycles = acting(table)
    if len(cycles) < LOCK_CYCLES + SETTLE_STEP_CYCLE:
        raise spice.SimulationError(f"only {len(cycles)} cycles after the loop closed")
    errors = np.array([row["e80"] / 80 for row in cycles])
    last = errors[-LOCK_CYCLES:]
    locked = int(np.all(np.abs(last) < LOCK_UI))
    return locked, errors


def correction_figure(table, preset_fine):
    """The first change of the fine code must oppose the preset phase error."""
    cycles = acting(table)
    for row in cycles:
        if row["fine"] != preset_fine:
            return int(np.sign(row["fine"] - preset_fine) == -np.sign(PRESET_PHASE_UI)), row
    raise spice.SimulationError("the fine code never moved")


def count_errors(table, waves, vdd):
    """Cycles whose decoded phase differs from the waveform's by half a cycle or more.

    The word used at CKR edge j was loaded at edge j-1 and answers the last reference edge
    before that one.
    """
    time = waves["time"]
    t0_rises = measure.crossings(time, waves["xtop.t0"], vdd / 2, "rise")
    refs = measure.crossings(time, waves["xtop.ref"], vdd / 2, "rise")
    ckrs = measure.crossings(time, waves["ckr"], vdd / 2, "rise")
    decoded, truth = [], []
    for row in acting(table):
        edge_time = row["time_ps"] * 1e-12
        earlier = ckrs[ckrs < edge_time - 10e-12]
        if len(earlier) == 0:
            continue
        ref = refs[refs < earlier[-1]]
        if len(ref) == 0:
            continue
        truth.append(standins.oscillator_phase(t0_rises, ref[-1]))
        decoded.append(row["N"] + row["F"] / 10)
    if len(decoded) < 5:
        raise spice.SimulationError(f"only {len(decoded)} cycles could be matched to the waveform")
    return int(np.sum(standins.phase_errors(decoded, truth) >= 0.5)), len(decoded)


# BENCH

def loop_bench(folder, corner):
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "ring", "div2", "counter", "sampler", "retimer", "outbuf",
                                  osc.BUFFER])
    top = (ROOT / "spice" / "kayra.sp").read_text()
    vdd = osc.supply_of(header)

    record = {"corner": corner}
    coarse, codes, slope = ring_near_target(folder / "ring", corner, record)
    shape, ring = standins.measured_shape(*codes, coarse, folder / "ring", corner)
    frequency = 1 / shape.period
    kp, ki, k, loop = gains(slope, frequency, BANDWIDTH)
    kp_normal, ki_normal, _, _ = gains(slope, frequency, BANDWIDTH_NORMAL)
    print(f"# ring at band {codes[0]} fine {codes[1]}: {frequency / 1e9:.4f} GHz, "
          f"K = {k:.5f} UI per cycle per fine LSB, edge {ring.rise_ps:.1f} ps, tap {ring.tap_delay_ps:.1f} ps")
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"fine_step_ui = {k:.6f}")
    print(f"z_bandwidth_mhz = {loop.bandwidth() / 1e6:.3f}")

    # behavioural ring fitted on the measured band, centred on the measured code
    local = osc.OscFit(t0=coarse.t0 + (shape.period - coarse.period(*codes)), a_band=coarse.a_band,
                       a_fine=slope - coarse.a_cross * codes[0], a_cross=coarse.a_cross)

    settle_dir, transistor_dir = folder / "settle", folder / "transistor"
    settle_vvp = cosim.build(settle_dir, logic_defines(codes, kp, ki, kp_normal, ki_normal, FCW_STEP,
                                                       SETTLE_STEP_CYCLE),
                             extra=[ROOT / "benches" / "dividers.sv", ROOT / "benches" / "settle.sv"],
                             top="loop_settle")
    transistor_vvp = cosim.build(transistor_dir, logic_defines(codes, kp, ki, kp_normal, ki_normal,
                                                               FCW_START, 1000000))
    settle, settle_stop = settle_deck(header, netlist, local, ring, shape.period, settle_vvp, SETTLE_CYCLES)
    transistor, transistor_stop, saved = transistor_deck(header, netlist, top, transistor_vvp,
                                                         TRANSISTOR_CYCLES)

    def timed(deck, where, name, stop):
        start = time.monotonic()
        spice.run(deck, where, name, stop * 1e9)
        return time.monotonic() - start

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(timed, settle, settle_dir, "settle", settle_stop),
                pool.submit(timed, transistor, transistor_dir, "transistor", transistor_stop)]
        settle_wall, transistor_wall = [job.result() for job in jobs]

    # SETTLING RUN FIGURES
    locked, errors = lock_figures(cosim.read_cycles(settle_dir / "cycles.log"))
    after_step = errors[SETTLE_STEP_CYCLE:]
    record["settle_e_ui"] = [float(value) for value in errors]
    record["step_cycle"] = SETTLE_STEP_CYCLE
    record["codes"] = list(codes)
    (folder / "summary.json").write_text(json.dumps(record, indent=1))
    print("# locked: settling run, behavioural ring and dividers fitted to the ring at this corner, "
          "receiver, samplers and retimer on transistors, RTL in d_cosim, "
          f"{SETTLE_CYCLES} reference cycles, FCW 16 to 16.25 at cycle {SETTLE_STEP_CYCLE}")
    print(f"settle_peak_ui = {np.max(np.abs(after_step)):.3f}")
    print(f"settle_last_ui = {np.max(np.abs(errors[-LOCK_CYCLES:])):.3f}")
    print(f"locked = {locked}")

    # TRANSISTOR RUN FIGURES
    table = cosim.read_cycles(transistor_dir / "cycles.log")
    waves = spice.read_wrdata(transistor_dir / "waves.txt", saved)
    errors_found, matched = count_errors(table, waves, vdd)
    correction, row = correction_figure(table, codes[1])
    print("# count_errors and correction_ok: whole transistor top with the RTL in d_cosim, "
          f"{TRANSISTOR_CYCLES} reference cycles from band {codes[0]} fine {codes[1]} "
          f"with a {PRESET_PHASE_UI} UI preset phase error")
    print(f"transistor_cycles = {matched}")
    print(f"first_fine = {row['fine']:.0f}")
    print(f"count_errors = {errors_found}")
    print(f"correction_ok = {correction}")
    print(f"settle_wall_s = {settle_wall:.0f}")
    print(f"transistor_wall_s = {transistor_wall:.0f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop",):
        print("usage: closed_loop.py loop", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "loop" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    loop_bench(folder, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
