import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayra import metastability, osc, spice  # noqa: E402
import readout  # noqa: E402
import standins  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
POINTS = 4           # walk points compared at each target
DECODED = 2          # decoded cycles in each run, the least that slice_errors takes


def say(text):
    print(text, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# PREVIOUS SETTINGS

PREVIOUS_WARMUP = 2          # reference cycles before the first decoded one
PREVIOUS_START = 0.5e-9      # first REF edge
PREVIOUS_STEP = 2e-12        # walk step


def previous_reference_period(period):
    """Five ring cycles at 2.5 GHz and six at 5.0 GHz, REF moving one walk step a cycle."""
    return (6 if period < 300e-12 else 5) * period + PREVIOUS_STEP


def previous_stride(points):
    """The former walk's stride: near a quarter of the period, with no factor in common with the points."""
    stride = max(1, int(np.ceil(points / 4)))
    while math.gcd(stride, points) != 1:
        stride += 1
    return stride


def previous_walk_period(period):
    """The former walk's reference period: four ring cycles and the stride."""
    points = readout.walk_points(period)
    return readout.CYCLES_PER_REFERENCE * period + previous_stride(points) * PREVIOUS_STEP


def previous_deck(header, netlist, ring, period, ref_period, first_point, points, extra_saved=(),
                  max_step=readout.FIXED_STEP):
    """The former slice: a PULSE REF of one period, the ring started where cycle first_point - 2 left it."""
    phase0 = ((first_point - PREVIOUS_WARMUP) * ref_period / period) % 1.0
    stop = PREVIOUS_START + (PREVIOUS_WARMUP + points + 1) * ref_period
    saved = ["t0", "ref", "ckr"] + readout.BITS + list(extra_saved)
    reference = standins.reference_pulse(PREVIOUS_START, ref_period)
    deck = readout.block_deck(header, netlist, ring, period, reference, phase0,
                              f"read-out slice from walk cycle {first_point}", saved, stop, max_step)
    return deck, saved, stop


def previous_place(period, index):
    """Ring phase of the REF source's mid-edge on cycle `index` of the former walk."""
    ref_period = previous_walk_period(period)
    return ((PREVIOUS_START + standins.REF_EDGE / 2 + index * ref_period) / period) % 1.0


def tuning_fit(corner, folder, jobs):
    """The ten-code tuning fit from which the bench once took its codes."""
    freqs = osc.frequencies(standins.TUNING, folder, corner, jobs=jobs)
    # The former fit is kept as it was, although a line across the bands misses them by 3.3 to 5.5%
    # (the osc walks of the CI run of commit 3923fa0), because the check compares the codes it gave.
    return osc.fit(standins.TUNING, freqs, tolerance=0.06)


# ONE WALK POINT

def tested_cycle(waves, vdd, n, warmup=readout.WARMUP):
    """F, m, phase error and CKR delay of the first decoded cycle of a run."""
    rows = readout.walk_readings(waves, vdd, n, warmup)
    if len(rows) < DECODED:
        raise spice.SimulationError(f"only {len(rows)} decoded cycles in the run")
    row = rows[0]
    return {"F": row["F"], "m": row["m"], "error": row["error"], "ckr_delay": row["ckr_delay"]}


def run_deck(deck, saved, stop, folder):
    """Waveforms of one short run and the CPU seconds of its ngspice process."""
    spice.run(deck, folder, "walk", stop_ns=stop * 1e9)
    log = (Path(folder) / "walk.log").read_text()
    cpu = spice.figures(log).get("cpu_seconds_of_process")
    if cpu is None:
        raise spice.SimulationError(f"no CPU figure in {folder}/walk.log")
    return spice.read_wrdata(Path(folder) / "walk.txt", saved), cpu


def point_decks(header, netlist, ring, period, index, max_step):
    """The former slice through walk cycle `index` and the present walk's deck through the same phase.

    The present deck has its warm-up cycle a least advance before the point and one more cycle a
    least advance after it, as in the walk.
    """
    previous = previous_deck(header, netlist, ring, period, previous_walk_period(period), index, DECODED,
                             max_step=max_step)
    edges = readout.reference_edges(period, [readout.LEAST_ADVANCE] * (readout.WARMUP + DECODED))
    phase0 = (previous_place(period, index) - edges[readout.WARMUP] / period) % 1.0
    present = readout.walk_deck(header, netlist, ring, period, edges, phase0, "read-out point", max_step=max_step)
    return {"previous": (previous, PREVIOUS_WARMUP), "bench": (present, readout.WARMUP)}


def compare_points(corner, target, ring, folder, jobs, max_step):
    """Four points of the former walk, each under the former slice and the present walk deck."""
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "sampler", "div2", "counter", "retimer"])
    vdd = osc.supply_of(header)
    period = 1.0 / target
    points = readout.walk_points(period)
    chosen = [(2 * index + 1) * points // (2 * POINTS) for index in range(POINTS)]
    n = readout.cycles_per_reference(period)
    runs = [(point, name) for point in chosen for name in ("previous", "bench")]

    def one(item):
        point, name = item
        (deck, saved, stop), warmup = point_decks(header, netlist, ring, period, point, max_step)[name]
        waves, cpu = run_deck(deck, saved, stop, Path(folder) / f"{name}{point}")
        return {**tested_cycle(waves, vdd, n, warmup), "cpu": cpu}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(one, runs))
    return chosen, dict(zip(runs, found))


def report_pairs(corner, target, chosen, found, names, label, tag):
    """Differences of F, m, phase error and CKR delay between two settings, printed per point and worst."""
    first, second = names
    worst_error = worst_delay = 0.0
    differing = 0
    for point in chosen:
        before, after = found[point, first], found[point, second]
        differing += int(before["F"] != after["F"] or before["m"] != after["m"])
        worst_error = max(worst_error, abs(after["error"] - before["error"]))
        worst_delay = max(worst_delay, abs(after["ckr_delay"] - before["ckr_delay"]))
        say(f"# {corner} {target / 1e9:.1f} GHz point {point}: F {before['F']} and {after['F']}, "
            f"m {before['m']} and {after['m']}, phase error {before['error']:.3f} and {after['error']:.3f} UI, "
            f"CKR {before['ckr_delay'] * 1e12:.2f} and {after['ckr_delay'] * 1e12:.2f} ps after REF "
            f"({first}, then {second})")
    say(f"{label}_{corner}_{tag}_points_differing = {differing}")
    say(f"{label}_{corner}_{tag}_phase_error_ui = {worst_error:.4f}")
    say(f"{label}_{corner}_{tag}_ckr_delay_ps = {worst_delay * 1e12:.3f}")
    for name in names:
        say(f"cpu_{corner}_{tag}_{label}_{name}_s = {sum(found[point, name]['cpu'] for point in chosen):.1f}")


# CHECK

TAGS = {target: f"{target / 1e9:.1f}".replace(".", "g") for target in readout.TARGETS}


def check_tuning(corner, folder, jobs):
    """Codes from the rough tuning line against the ten-code fit."""
    started = children_cpu()
    quick = readout.ring_shapes(readout.TARGETS, folder / "shapes", corner)
    middle = children_cpu()
    fit = tuning_fit(corner, folder / "tuning", jobs)
    fitted = {}
    for target in readout.TARGETS:
        code = readout.nearest_code(fit, target)[0]
        period, ring = readout.measured_shape(code, fit, folder / f"fitted_{TAGS[target]}", corner)
        fitted[target] = (code, 1.0 / period, ring)
    finished = children_cpu()
    for target in readout.TARGETS:
        code, frequency, _, ring = quick[target]
        full_code, full_frequency, full_ring = fitted[target]
        tag = TAGS[target]
        say(f"# {corner} {target / 1e9:.1f} GHz: rough line band {code[0]} fine {code[1]} "
            f"({frequency / 1e9:.4f} GHz), ten-code fit band {full_code[0]} fine {full_code[1]} "
            f"({full_frequency / 1e9:.4f} GHz)")
        say(f"tuning_{corner}_{tag}_edge_ps = {ring.rise_ps - full_ring.rise_ps:.3f}")
        say(f"tuning_{corner}_{tag}_tap_delay_ps = {ring.tap_delay_ps - full_ring.tap_delay_ps:.3f}")
        say(f"tuning_{corner}_{tag}_tap_edge_ps = {ring.tap_rise_ps - full_ring.tap_rise_ps:.3f}")
    say(f"cpu_{corner}_rough_tuning_s = {middle - started:.1f}")
    say(f"cpu_{corner}_fitted_tuning_s = {finished - middle:.1f}")


def previous_shape(code, estimate, folder, corner):
    """The former shape run: kit buffers on the code lines, REF running at 250 MHz with an edge in
    the window, and the window sized at 1.6 times the rough line."""
    waves, windows, vdd, _ = osc.run_codes([code], folder, corner, estimate=estimate, name="shape",
                                           save_nodes=tuple(osc.NODES) + ("t0",))
    return readout.window_shape(waves, windows[0], osc.SETTLE_CYCLES + osc.START_CYCLES, vdd)


def check_shapes(corner, folder, jobs):
    """Each target's shape from the bench's run against the former run at the same code."""
    estimate = osc.estimate_for(corner)
    codes = [readout.nearest_code(estimate, target)[0] for target in readout.TARGETS]
    runs = {"previous": previous_shape, "bench": readout.measured_shape}
    found = {}
    for name, run in runs.items():
        started = children_cpu()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found[name] = list(pool.map(lambda item: run(item[1], estimate, folder / f"{name}_{item[0]}", corner),
                                        enumerate(codes)))
        say(f"cpu_{corner}_shapes_{name}_s = {children_cpu() - started:.1f}")
    for index, (target, code) in enumerate(zip(readout.TARGETS, codes)):
        tag = TAGS[target]
        (before_period, before), (period, ring) = found["previous"][index], found["bench"][index]
        say(f"# {corner} {target / 1e9:.1f} GHz band {code[0]} fine {code[1]}: {1e-9 / before_period:.4f} GHz "
            f"before, {1e-9 / period:.4f} GHz in the bench; edge {before.rise_ps:.2f} and {ring.rise_ps:.2f} ps, "
            f"tap delay {before.tap_delay_ps:.2f} and {ring.tap_delay_ps:.2f} ps, "
            f"tap edge {before.tap_rise_ps:.2f} and {ring.tap_rise_ps:.2f} ps")
        say(f"shapes_{corner}_{tag}_frequency_pct = {100 * (before_period / period - 1):.3f}")
        say(f"shapes_{corner}_{tag}_edge_ps = {ring.rise_ps - before.rise_ps:.3f}")
        say(f"shapes_{corner}_{tag}_tap_delay_ps = {ring.tap_delay_ps - before.tap_delay_ps:.3f}")
        say(f"shapes_{corner}_{tag}_tap_edge_ps = {ring.tap_rise_ps - before.tap_rise_ps:.3f}")


RETIMER_SETTINGS = {"previous": {"coarse": np.arange(-60e-12, 40.1e-12, 5e-12)},
                    "bench": {},
                    "one_warmup": {"warmup": 1}}


def check_retimer(corner, folder, jobs):
    """The retimer's search at the bench's coarse grid, and with one warm-up clock edge as well,
    against its former coarse grid."""
    found = {}
    for name, settings in RETIMER_SETTINGS.items():
        started = children_cpu()
        found[name] = metastability.measure(corner, folder / name, **settings)
        runs = sum(len(fit["samples"]) for fit in found[name]["fits"].values())
        say(f"cpu_{corner}_retimer_{name}_s = {children_cpu() - started:.1f}")
        say(f"retimer_{corner}_{name}_runs = {runs}")
    before = found["previous"]
    for name, result in found.items():
        fit = result["fits"]["rise"]
        say(f"# {corner} retimer, {name}: tau {result['tau'] * 1e12:.4f} ps, setup {result['t_setup'] * 1e12:.2f} ps, "
            f"decision lead {fit['decision_lead'] * 1e12:.3f} ps, aperture {result['aperture']:.3e} s, "
            f"{fit['points']} points fitted, MTBF {result['mtbf_years']:.4g} years")
        if name == "previous":
            continue
        say(f"retimer_{corner}_{name}_tau_pct = {100 * (result['tau'] / before['tau'] - 1):.3f}")
        say(f"retimer_{corner}_{name}_setup_ps = {(result['t_setup'] - before['t_setup']) * 1e12:.3f}")
        say(f"retimer_{corner}_{name}_decision_lead_ps = "
            f"{(fit['decision_lead'] - before['fits']['rise']['decision_lead']) * 1e12:.3f}")
        say(f"retimer_{corner}_{name}_mtbf_log10_ratio = {math.log10(result['mtbf_years'] / before['mtbf_years']):.3f}")


def check_walk(corner, folder, jobs, max_step=None):
    """The walk's deck (a PWL REF with its least advance, one warm-up cycle, an earlier first edge)
    against the former slice (a PULSE REF of four cycles and the stride, two warm-up cycles)."""
    quick = readout.ring_shapes(readout.TARGETS, folder / "shapes", corner)
    if max_step is None:
        tau = metastability.measure(corner, folder / "retimer")["tau"]
        max_step = readout.walk_max_step(tau)
        say(f"# {corner}: retimer tau {tau * 1e12:.3f} ps")
    say(f"# {corner}: walk maximum step {max_step * 1e12:.1f} ps in both settings")
    for target in readout.TARGETS:
        chosen, found = compare_points(corner, target, quick[target][3], folder / f"walk_{TAGS[target]}", jobs,
                                       max_step)
        report_pairs(corner, target, chosen, found, ("previous", "bench"), "walk", TAGS[target])


PARTS = {"tuning": check_tuning, "shapes": check_shapes, "retimer": check_retimer, "walk": check_walk}


def main():
    parser = argparse.ArgumentParser(description="read-out bench shortcuts against its previous settings")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--part", action="append", choices=sorted(PARTS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "readout_check"))
    parser.add_argument("--max-step", type=float, help="walk maximum step in s, in place of one from the retimer")
    args = parser.parse_args()
    for corner in args.corner or ["tt"]:
        folder = Path(args.out) / corner
        for part in args.part or sorted(PARTS):
            if part == "walk":
                check_walk(corner, folder / part, args.jobs, args.max_step)
            else:
                PARTS[part](corner, folder / part, args.jobs)


if __name__ == "__main__":
    main()
