import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayra import measure, metastability, osc, spice  # noqa: E402
from kayra import readout as rule  # noqa: E402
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

def previous_reference_period(period):
    """Five ring cycles at 2.5 GHz and six at 5.0 GHz, REF moving one walk step a cycle."""
    return (6 if period < 300e-12 else 5) * period + readout.WALK_STEP


def tuning_fit(corner, folder, jobs):
    """The ten-code tuning fit from which the bench once took its codes."""
    freqs = osc.frequencies(standins.TUNING, folder, corner, jobs=jobs)
    return osc.fit(standins.TUNING, freqs)


# ONE WALK POINT

def tested_cycle(waves, vdd, n):
    """F, m, phase error and CKR delay of the first decoded cycle of a run."""
    cycles = readout.reference_cycles(waves, vdd)
    if len(cycles) < readout.WARMUP + DECODED:
        raise spice.SimulationError(f"only {len(cycles)} reference cycles in the run")
    errors = readout.slice_errors(waves, vdd, n)
    _, edge, word = cycles[readout.WARMUP]
    reading = rule.read(word, 0, n)
    ckrs = measure.crossings(waves["time"], waves["ckr"], vdd / 2, "rise")
    return {"F": reading.F, "m": reading.m, "error": float(errors[0]),
            "ckr_delay": float(ckrs[ckrs > edge][0] - edge)}


def run_point(header, netlist, ring, period, ref_period, first, folder, max_step=readout.FIXED_STEP):
    """Waveforms of one short walk run and the CPU seconds of its ngspice process."""
    deck, saved, stop = readout.slice_deck(header, netlist, ring, period, ref_period, first, DECODED,
                                           max_step=max_step)
    spice.run(deck, folder, "slice", stop_ns=stop * 1e9)
    log = (Path(folder) / "slice.log").read_text()
    cpu = spice.figures(log).get("cpu_seconds_of_process")
    if cpu is None:
        raise spice.SimulationError(f"no CPU figure in {folder}/slice.log")
    return spice.read_wrdata(Path(folder) / "slice.txt", saved), cpu


def compare_points(corner, target, ring, folder, jobs, settings):
    """Each chosen walk point run under every named setting.

    settings maps a name to a function of the walk point giving the reference period, the
    reference cycle at which the run starts, the count word and the maximum step.
    """
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "sampler", "div2", "counter", "retimer"])
    vdd = osc.supply_of(header)
    period = 1.0 / target
    points = readout.walk_points(period)
    chosen = [(2 * index + 1) * points // (2 * POINTS) for index in range(POINTS)]
    runs = [(point, name) for point in chosen for name in settings]

    def one(item):
        point, name = item
        ref_period, first, n, max_step = settings[name](point)
        waves, cpu = run_point(header, netlist, ring, period, ref_period, first, Path(folder) / f"{name}{point}",
                               max_step)
        return {**tested_cycle(waves, vdd, n), "cpu": cpu}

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

def check_tuning(corner, folder, jobs):
    tag_of = {target: f"{target / 1e9:.1f}".replace(".", "g") for target in readout.TARGETS}
    started = children_cpu()
    quick = shapes(corner, folder)
    middle = children_cpu()
    fit = tuning_fit(corner, folder / "tuning", jobs)
    fitted = {}
    for target in readout.TARGETS:
        code = readout.nearest_code(fit, target)[0]
        shape, ring = standins.measured_shape(*code, fit, folder / f"fitted_{tag_of[target]}", corner)
        fitted[target] = (code, 1.0 / shape.period, ring)
    finished = children_cpu()
    for target in readout.TARGETS:
        code, frequency, _, ring = quick[target]
        full_code, full_frequency, full_ring = fitted[target]
        tag = tag_of[target]
        say(f"# {corner} {target / 1e9:.1f} GHz: rough line band {code[0]} fine {code[1]} "
            f"({frequency / 1e9:.4f} GHz), ten-code fit band {full_code[0]} fine {full_code[1]} "
            f"({full_frequency / 1e9:.4f} GHz)")
        say(f"tuning_{corner}_{tag}_edge_ps = {ring.rise_ps - full_ring.rise_ps:.3f}")
        say(f"tuning_{corner}_{tag}_tap_delay_ps = {ring.tap_delay_ps - full_ring.tap_delay_ps:.3f}")
        say(f"tuning_{corner}_{tag}_tap_edge_ps = {ring.tap_rise_ps - full_ring.tap_rise_ps:.3f}")
    say(f"cpu_{corner}_rough_tuning_s = {middle - started:.1f}")
    say(f"cpu_{corner}_fitted_tuning_s = {finished - middle:.1f}")


def shapes(corner, folder):
    with ThreadPoolExecutor(max_workers=len(readout.TARGETS)) as pool:
        return dict(zip(readout.TARGETS, pool.map(
            lambda target: readout.ring_shape(target, folder / f"shape_{target / 1e9:.1f}", corner),
            readout.TARGETS)))


def check_period(corner, folder, jobs, rings):
    """The reference period of four ring cycles and the stride against five or six cycles."""
    for target in readout.TARGETS:
        period = 1.0 / target
        order = readout.walk_order(readout.walk_points(period))
        settings = {
            "previous": lambda point: (previous_reference_period(period), point, 6 if period < 300e-12 else 5,
                                       readout.FIXED_STEP),
            "bench": lambda point: (readout.reference_period(period), order.index(point),
                                    readout.cycles_per_reference(period), readout.FIXED_STEP),
        }
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        chosen, found = compare_points(corner, target, rings[target], folder / f"points_{tag}", jobs, settings)
        report_pairs(corner, target, chosen, found, ("previous", "bench"), "period", tag)


def check_step(corner, folder, jobs, rings):
    """The walk's maximum step from the retimer's tau against the former 3 ps."""
    tau = metastability.measure(corner, folder / "retimer")["tau"]
    max_step = readout.walk_max_step(tau)
    say(f"# {corner}: retimer tau {tau * 1e12:.3f} ps, walk maximum step {max_step * 1e12:.1f} ps "
        f"against {readout.FIXED_STEP * 1e12:.1f} ps")
    for target in readout.TARGETS:
        period = 1.0 / target
        order = readout.walk_order(readout.walk_points(period))
        n = readout.cycles_per_reference(period)
        settings = {
            "present": lambda point: (readout.reference_period(period), order.index(point), n, readout.FIXED_STEP),
            "bench": lambda point: (readout.reference_period(period), order.index(point), n, max_step),
        }
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        chosen, found = compare_points(corner, target, rings[target], folder / f"step_{tag}", jobs, settings)
        report_pairs(corner, target, chosen, found, ("present", "bench"), "step", tag)


PARTS = {"tuning": check_tuning, "period": check_period, "step": check_step}


def main():
    parser = argparse.ArgumentParser(description="read-out bench shortcuts against its previous settings")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--part", action="append", choices=sorted(PARTS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "readout_check"))
    args = parser.parse_args()
    for corner in args.corner or ["tt"]:
        folder = Path(args.out) / corner
        parts = args.part or sorted(PARTS)
        if "tuning" in parts:
            check_tuning(corner, folder, args.jobs)
        rings = None
        for part in ("period", "step"):
            if part in parts:
                rings = rings or {target: found[3] for target, found in shapes(corner, folder).items()}
                PARTS[part](corner, folder, args.jobs, rings)


if __name__ == "__main__":
    main()
