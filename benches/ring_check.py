import argparse
import importlib.util
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kayra import codestep, osc, spice  # noqa: E402

CODES = [(0, 0), (16, 0), (31, 255)]   # (16, 0) follows the release of every fine line in the bench
# settings that the osc bench's walk took from its former one, each tried alone on the new walk
CUTS = (("steps",), ("start",), ("margin", "span"), ("bare_step",), ("toggled", "middle"))
# the former walk with three times the settling, a window of two periods and twice the steps
SETTLED_WALK = {"settle": 3, "margin": osc.RANGE_MARGIN, "span": 1.0, "steps": 2 * osc.STEPS_PER_PERIOD,
                "start": osc.START_CYCLES, "bare_step": 0.0, "toggled": ((0, 0), (osc.BANDS, osc.FINE_MAX)),
                "middle": True}
CORNERS = ["tt", "ss", "ff"]
FINE_STEP = 2e-12
SETTLE_REF_CYCLES = 1     # lets the floating band plates settle
MEASURE_REF_CYCLES = 2    # whole REF periods, so both sampler states weigh alike


def say(text):
    print(text, flush=True)


def load_bench():
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_period(code, folder, corner):
    """Mean period over whole REF periods of a long run at 2 ps steps."""
    begin = SETTLE_REF_CYCLES * osc.REF_PERIOD
    end = begin + MEASURE_REF_CYCLES * osc.REF_PERIOD
    windows = [(0.0, begin, end)]
    waves, _, vdd, _ = osc.run_codes([code], folder, corner, name="fine", windows=windows,
                                     ref_edge=osc.REF_PERIOD / 2, max_step=FINE_STEP)
    return osc.mean_period(waves["time"], waves["p0"], vdd / 2, begin, end, 2 * MEASURE_REF_CYCLES)


def lead_of(code):
    """The code the osc bench measures before this one in its walk, if any."""
    band, fine = code
    if fine == 0:
        return (band - 1, osc.FINE_MAX) if band else None
    return band, 0


def check(corner, folder, jobs):
    # the osc bench's shortcut: REF held, the lines from sources, each code after the one the
    # bench measures before it and in both REF states; the reference has kit buffers and REF running
    held = {name: value for name, value in load_bench().WALK.items() if name not in ("toggled", "middle")}

    def shortcut(item):
        index, code = item
        codes = [lead for lead in [lead_of(code)] if lead] + [code]
        found, _ = osc.held_frequencies(codes, folder / f"short{index}", corner, both=[code], drive="source",
                                        **osc.COARSE_GUIDE, **held)
        return osc.both_states(found[-1]), found[-1][True] / found[-1][False] - 1.0

    def fine(item):
        index, code = item
        return 1.0 / reference_period(code, folder / f"fine{index}", corner)

    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        quick = list(pool.map(shortcut, enumerate(CODES)))
    middle = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        slow = list(pool.map(fine, enumerate(CODES)))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    worst = 0.0
    for (band, fine_code), (short, split), reference in zip(CODES, quick, slow):
        error = (short / reference - 1.0) * 100
        worst = max(worst, abs(error))
        say(f"{corner} band {band:2d} fine {fine_code:3d}: shortcut {short / 1e9:.4f} GHz, "
            f"2 ps over {MEASURE_REF_CYCLES} REF periods {reference / 1e9:.4f} GHz, {error:+.3f}%, "
            f"REF high over low {split * 100:+.3f}%")
        say(f"shortcut_error_{corner}_b{band}_f{fine_code}_pct = {error:.4f}")
        say(f"ref_state_split_{corner}_b{band}_f{fine_code}_pct = {split * 100:.4f}")
    say(f"shortcut_worst_{corner}_pct = {worst:.4f}")
    say(f"cpu_{corner}_shortcut_s = {middle - started:.1f}")
    say(f"cpu_{corner}_fine_s = {finished - middle:.1f}")


def check_hold(corner, folder, jobs, fractions):
    """The codestep bench's held hop of the fastest band set at 2 ps and at each step fraction of the period."""
    plan = codestep.PLANS[1]
    line = codestep.calibrate(plan, folder, corner, osc.estimate_for(corner), {})
    walk = codestep.hold_walk(plan, line.hop())
    times, stop = codestep.hold_schedule(walk, line.period)
    shortest = min(line.period(*code) for code in walk.codes)
    steps = [FINE_STEP] + [shortest / fraction for fraction in fractions]

    def held(item):
        index, step = item
        before = spice.cpu_seconds()
        deck = codestep.run_deck(codestep.Deck(plan, walk, list(times), stop), folder / f"hold{index}", corner,
                                 step, {})
        return codestep.judge_hold(deck), spice.cpu_seconds() - before

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(held, enumerate(steps)))
    reference = found[0][0]
    for step, (hold, cpu) in zip(steps, found):
        say(f"{corner} held hop {hold.before} to {hold.after} at {step * 1e12:.2f} ps: settled "
            f"{hold.settled * 1e12:.3f} ps ({100 * (hold.settled / reference.settled - 1):+.4f}% from 2 ps), "
            f"second period {hold.departure[1]:+.4f}%, within {codestep.HOLD_LIMIT}% from period {hold.cycles}, "
            f"first six " + " ".join(f"{value:+.4f}" for value in hold.departure[:6]) + f" %, about {cpu:.0f} CPU s")
        say(f"hold_second_pct_{corner}_{step * 1e12:.2f}ps = {hold.second_pct():.4f}")


def walk_figures(ranges, gaps):
    overlaps = osc.band_overlaps(ranges, gaps)
    steps = osc.band_steps(ranges, gaps)
    return {"f_high_ghz": ranges[0][0] / 1e9, "f_low_ghz": ranges[-1][1] / 1e9,
            "overlap_min_pct": overlaps.min(), "overlap_max_pct": overlaps.max(),
            "band_step_min": steps.min(), "band_step_max": steps.max()}


def code_differences(ranges, gaps, former):
    """Largest change of any range or gap frequency from the former walk's, in %, and where."""
    worst, where = 0.0, None
    for name, new, old in (("range", ranges, former[0]), ("gap", gaps, former[1])):
        change = 100 * (np.asarray(new) / np.asarray(old) - 1.0)
        index = np.unravel_index(np.argmax(np.abs(change)), change.shape)
        if abs(change[index]) > abs(worst):
            worst, where = float(change[index]), f"{name} {index[0]} {'fine 0' if index[1] == 0 else 'top'}"
    return worst, where


def check_walk(corner, folder, jobs, temp):
    """The osc bench's whole band walk with its former settings, its own, and each cut alone undone."""
    bench = load_bench()
    estimate = osc.estimate_at(corner, temp)
    options = {"temp": temp}
    variants = [("former", bench.FORMER_WALK), ("settled", SETTLED_WALK), ("walk", bench.WALK)]
    for names in CUTS:
        walk = dict(bench.WALK)
        walk.update({name: bench.FORMER_WALK[name] for name in names})
        variants.append(("former_" + "_".join(names), walk))
    tables = {}
    for label, walk in variants:
        before = spice.cpu_seconds()
        ranges, gaps, _, _, parts = bench.band_table(folder / label, corner, estimate, options, jobs, walk)
        cpu = spice.cpu_seconds() - before
        tables[label] = (ranges, gaps)
        figures = walk_figures(ranges, gaps)
        worst, where = code_differences(ranges, gaps, tables["former"])
        off, place = code_differences(ranges, gaps, tables["settled"]) if "settled" in tables else (0.0, None)
        say(f"{corner} {temp:g} C walk {label}: {len(parts)} transients, {cpu / 60:.2f} CPU minutes, "
            + ", ".join(f"{name} {value:.4f}" for name, value in figures.items())
            + f", largest change from former {worst:+.4f}% at {where}, from settled {off:+.4f}% at {place}")
        for name, value in figures.items():
            say(f"walk_{label}_{name} = {value:.4f}")
        say(f"walk_{label}_largest_change_pct = {worst:.4f}")
        say(f"walk_{label}_largest_from_settled_pct = {off:.4f}")
        say(f"walk_{label}_cpu_minutes = {cpu / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description="ring shortcuts of the osc and codestep benches against 2 ps runs, "
                                                 "and the osc bench's walk against its former settings")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--part", choices=("tuning", "hold", "walk"), default="tuning")
    parser.add_argument("--temp", type=float, default=0.0, help="temperature of the walk part")
    parser.add_argument("--hold-fraction", type=float, action="append",
                        help="maximum step of the held hop as this fraction of its shortest period (30 unless given)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "ring_check"))
    args = parser.parse_args()

    def run(corner, folder):
        if args.part == "hold":
            check_hold(corner, folder, args.jobs, args.hold_fraction or [30.0])
        elif args.part == "walk":
            check_walk(corner, folder, args.jobs, args.temp)
        else:
            check(corner, folder, args.jobs)

    # under signoff the header and netlist belong to one corner
    if os.environ.get("SIGNOFF_CORNER"):
        corner = os.environ["SIGNOFF_CORNER"]
        run(corner, Path(os.environ.get("SIGNOFF_DIR", Path(args.out) / corner)))
        return
    for corner in args.corner or CORNERS:
        run(corner, Path(args.out) / corner)


if __name__ == "__main__":
    main()
