import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kayra import osc, spice  # noqa: E402

# The code lines come from the bench's sources through a resistance in place of the kit buffer.
# The 43 kit buffers with their extracted parasitics doubled the CPU of a tt deck, and the lines
# only hold their levels while a code is measured.
DRIVE = "source"
PART_SPREAD = 1.5        # longest over shortest estimated period in one transient, each at its own step
ENDS = ((0, 0), (osc.BANDS, osc.FINE_MAX))
CARRY_TEMP = 105.0       # carries are measured in one run of each corner
CORNERS = ("tt", "ss", "ff")
GUIDE = osc.COARSE_GUIDE

# Settings of each part's walk, passed to osc.held_frequencies. The step is a fiftieth of the
# part's fastest estimated period, the trap rule's count for a frequency. Code switches take no
# guide points at a step of 3 ps or less, because the deck that a switch stopped at 7 ps passed at
# 3 ps. REF toggles at the range ends only, since the REF-state step taken there alone moved the
# overlaps by 0.002 points and the toggle in the middle part cost about 500 time points.
WALK = {"margin": 1.05, "span": 0.15, "steps": 50, "start": 2, "bare_step": 3e-12, "toggled": ENDS,
        "middle": False}
FORMER_WALK = {"margin": osc.RANGE_MARGIN, "span": osc.SPAN_CYCLES, "steps": osc.STEPS_PER_PERIOD,
               "start": osc.START_CYCLES, "bare_step": 0.0, "toggled": ENDS, "middle": True}


def say(text):
    print(text, flush=True)


def cores():
    return len(os.sched_getaffinity(0))


def part_codes(first, last):
    """Every band of a part at fine 0 and 255, led by the slowest code of the band below it."""
    codes = [(band, fine) for band in range(first, last + 1) for fine in (0, osc.FINE_MAX)]
    return ([(first - 1, osc.FINE_MAX)] if first else []) + codes


def measure_part(index, codes, folder, corner, estimate, options, middle=False, walk=None):
    """Frequency of each code of one transient in each REF state it was measured in, and the line used."""
    # REF is held still and each code measured in the state of the moment. The walk's toggled
    # codes, and in the middle part its first code where the walk asks, are measured in both states
    # across a REF toggle, which gives the period step between the states, interpolated in period
    # for the other codes, so that every code gets its mean over a reference period, which is
    # what the loop sees.
    settings = dict(walk or WALK)
    toggled, first = settings.pop("toggled"), settings.pop("middle") and middle
    both = ([codes[0]] if first else []) + [code for code in toggled if code in codes]
    try:
        found, used = osc.held_frequencies(codes, Path(folder) / f"part{index}", corner, estimate, both=both,
                                           drive=DRIVE, **GUIDE, **settings, **options)
    except spice.SimulationError as exc:
        # A part stopped 18 ps into its start at tt, 0 C with doubled wires, on the first step of
        # a fiftieth of the period, so a part that stops so runs once more at half the step.
        if "Timestep too small" not in str(exc):
            raise
        step = osc.step_for(codes, estimate, settings["steps"]) / 2
        say(f"osc: part {index} stopped on too small a time step and runs again at {step * 1e12:.2f} ps")
        found, used = osc.held_frequencies(codes, Path(folder) / f"part{index}_half_step", corner, estimate,
                                           both=both, drive=DRIVE, max_step=step, **GUIDE, **settings, **options)
    if used is not estimate:
        say(f"osc: part {index} ran again on its rough line stretched {used.t0 / estimate.t0:.2f} times")
    return dict(zip(codes, found)), used


def band_table(folder, corner, estimate, options, jobs, walk=None):
    """Each band's range and each pair's gap as means over a reference period, with the part results.

    Returns (ranges, gaps, REF-state steps, [(frequencies, rough line)] of each part, parts).
    """
    parts = osc.band_parts(estimate, PART_SPREAD)
    codes = [part_codes(first, last) for first, last in parts]
    order = sorted(range(len(parts)), key=lambda index: -osc.walk_cost(codes[index], estimate))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(parts)))) as pool:
        running = {index: pool.submit(measure_part, index, codes[index], folder, corner, estimate, options,
                                      index == len(parts) // 2, walk)
                   for index in order}
        results = [running[index].result() for index in range(len(parts))]
    found = [states for states, _ in results]
    steps = osc.state_steps([states for part in found for states in part.values()])
    owner = {band: index for index, (first, last) in enumerate(parts) for band in range(first, last + 1)}

    def mean(part, code):
        return osc.state_mean(found[part][code], steps)

    ranges = [(mean(owner[b], (b, 0)), mean(owner[b], (b, osc.FINE_MAX))) for b in range(osc.BANDS + 1)]
    gaps = [(mean(owner[b + 1], (b, osc.FINE_MAX)), mean(owner[b + 1], (b + 1, 0))) for b in range(osc.BANDS)]
    return ranges, gaps, steps, results, parts


def measure_bands(folder, corner, estimate, options, jobs, walk=None):
    ranges, gaps, steps, results, parts = band_table(folder, corner, estimate, options, jobs, walk)
    # the range ends are measured in both REF states, and one missing a state fails
    found = [states for states, _ in results]
    high = osc.both_states(found[0][ENDS[0]])
    low = osc.both_states(found[-1][ENDS[1]])
    return high, low, osc.band_overlaps(ranges, gaps), osc.band_steps(ranges, gaps), results[0][1], steps, \
        len(parts)


def main():
    parser = argparse.ArgumentParser(description="oscillator range, band overlap and carry steps")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=CARRY_TEMP)
    parser.add_argument("--out", default=str(ROOT / "build" / "osc"))
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("--carries", choices=("auto", "yes", "no"), default="auto")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER") or args.corner
    temp = float(os.environ.get("SIGNOFF_TEMP") or args.temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(args.out) / f"{corner}_{temp:g}")
    estimate = osc.estimate_at(corner, temp)
    options = {"temp": temp}

    # RANGE AND OVERLAP
    try:
        high, low, overlaps, carries, fastest, steps, parts = measure_bands(folder, corner, estimate, options,
                                                                           args.jobs)
    except (spice.SimulationError, ValueError) as exc:
        say(f"osc: {exc}")
        say(spice.cpu_line())
        sys.exit(1)
    least, band = osc.least_overlap(overlaps)
    say(f"osc bench at {corner}, {temp:g} C, {parts} transients with REF held")
    say(f"f_high_ghz = {high / 1e9:.4f}")
    say(f"f_low_ghz = {low / 1e9:.4f}")
    say(f"overlap_min_pct = {least:.2f}")
    say(f"overlap_min_band = {band}")
    say(f"overlap_max_pct = {max(overlaps):.2f}")
    say(f"band_step_min = {carries.min():.3f}")
    say(f"band_step_min_band = {int(carries.argmin())}")
    say(f"band_step_max = {carries.max():.3f}")
    say(f"band_step_max_band = {int(carries.argmax())}")
    for period, step in steps:
        say(f"ref_state_step_ps_at_{period * 1e12:.0f}ps = {step * 1e12:.3f}")

    # FINE CARRY STEPS
    if args.carries == "yes" or (args.carries == "auto" and temp == CARRY_TEMP):
        try:
            carries = osc.carry_steps(folder / "carry", corner, estimate=fastest, margin=osc.CARRY_MARGIN,
                                      drive=DRIVE, jobs=min(args.jobs, 2), **GUIDE, **options)
        except (spice.SimulationError, ValueError) as exc:
            say(f"osc carries: {exc}")
            say(spice.cpu_line())
            sys.exit(1)
        steps = [step for _, _, step in carries.steps]
        say(f"carry_step_min = {min(steps):.3f}")
        say(f"carry_step_max = {max(steps):.3f}")
        say(f"carry_mean_step_fs = {carries.mean * 1e15:.2f}")
        for low_code, high_code, step in carries.steps:
            say(f"carry_step_{low_code}_{high_code} = {step:.3f}")

    say(spice.cpu_line())


if __name__ == "__main__":
    main()
