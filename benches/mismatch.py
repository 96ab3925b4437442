import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kayra import mismatch, osc, spice  # noqa: E402

CODE = (16, 128)                 # middle of the band and fine ranges
ESTIMATE_MARGIN = 2.0            # longest seed-free period accepted, over the rough estimate
SEED_MARGIN = 1.05               # longest seeded period accepted, over the seed-free one
# The spacings of a ring started from alternate levels drift while the off bank plates take up
# their running levels. At tt the period after one or two cycles gave every seed's DNL within
# 0.003 LSB of the period after five, which is the spread from one period to the next.
SETTLE = 2
CHECK_SHIFT = 0.03               # V, delvtrand on the check devices
CHECK_TOLERANCE = 1e-3           # V

# SEARCH
# Seven halvings of a 500 mV span leave a 3.9 mV bracket. Its centre is within 2 mV, about
# 0.2 ps of a ring edge at the middle code, so each spacing within 0.01 LSB. Each step is one
# decision of all five samplers, clocked once from the reset state. The span reaches 100 mV from
# either rail, so a sampler whose trip has moved far is measured rather than stopping the bench.
SPAN = 0.25                      # V either side of mid-supply
STEPS = 7
LEVEL_LEAD = 1.5e-9              # input settles this long before the rising REF edge
READ_DELAY = 0.15e-9             # decision read after the rising REF edge
# The deck starts from its operating point with the level already applied, so the edge needs
# no lead beyond its own 30 ps, and the run ends just after the read.
SEARCH_EDGE = 0.04e-9            # the one rising REF edge of a search deck
READ_TAIL = 5e-12
# A search deck stopped at a time step too small 22 ps into the REF edge with 20 ps steps, and
# runs through at 3 ps, which costs less than time points forced through the edge.
SEARCH_STEP = 3e-12


@dataclass(frozen=True)
class Settings:
    steps: int               # bisection steps over the span
    search_edge: float       # s, the search deck's one rising REF edge
    read_tail: float         # s, simulated after the last decision is read
    settle: int              # rising edges of p0 before the measured period


SHORTCUTS = Settings(steps=STEPS, search_edge=SEARCH_EDGE, read_tail=READ_TAIL, settle=SETTLE)
FORMER = Settings(steps=9, search_edge=0.1e-9, read_tail=0.05e-9, settle=5)
# Each part of the check adds one change to the part before it, starting from the former settings
PARTS = {"former": FORMER,
         "search": Settings(steps=STEPS, search_edge=SEARCH_EDGE, read_tail=READ_TAIL, settle=FORMER.settle),
         "settle": SHORTCUTS}


# DELVTRAND CHECK

def delvtrand_deck(header):
    lines = [header, "", "Vg g 0 0", "Vdd vdd 0 {vdd}"]
    for polarity, model, bulk, drain in (("n", "nmos_lvt", "0", "0.05"), ("p", "pmos_lvt", "vdd", "{vdd-0.05}")):
        for label, shift in (("zero", 0.0), ("plus", CHECK_SHIFT), ("minus", -CHECK_SHIFT)):
            lines += [f"N{polarity}{label} d{polarity}{label} g {bulk} {bulk} {model} l=20n nfin=2 delvtrand={shift:g}",
                      f"V{polarity}{label} d{polarity}{label} 0 {drain}"]
    lines += [".control", "dc Vg 0 0.8 0.5m"]
    for label in ("zero", "plus", "minus"):
        lines += [f"let in{label} = -i(Vn{label})", f"let ip{label} = i(Vp{label})",
                  f"meas dc vn_{label} when in{label}=1e-7", f"meas dc vp_{label} when ip{label}=1e-7"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_delvtrand(header, folder):
    """Threshold moves of both polarities for delvtrand = +-CHECK_SHIFT, at a constant 100 nA.

    The kit's BSIM-CMG lowers the threshold magnitude by delvtrand, so the shifts must come out
    as the negated value within CHECK_TOLERANCE.
    """
    found = spice.figures(spice.run(delvtrand_deck(header), folder, "delvtrand"))
    names = [f"v{p}_{label}" for p in "np" for label in ("zero", "plus", "minus")]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"delvtrand check measured no {missing}")
    moves = {}
    for label, shift in (("plus", CHECK_SHIFT), ("minus", -CHECK_SHIFT)):
        moves[f"n_{label}"] = found[f"vn_{label}"] - found["vn_zero"]
        # the pmos gate voltage at 100 nA falls as its threshold magnitude rises
        moves[f"p_{label}"] = found["vp_zero"] - found[f"vp_{label}"]
        for polarity in "np":
            if abs(moves[f"{polarity}_{label}"] + shift) > CHECK_TOLERANCE:
                raise spice.SimulationError(
                    f"delvtrand={shift:g} moved the {polarity}mos threshold by "
                    f"{moves[f'{polarity}_{label}'] * 1e3:.2f} mV, expected {-shift * 1e3:.1f} mV")
    return moves


# SEEDED NETLISTS

def seeded_cells(library, seed):
    """Subcircuit definitions and top names of the ring and the five samplers for one seed.

    Seed None gives the original cells. Sampler k draws from its own stream, so it carries the
    same shifts in the search deck and on the ring.
    """
    if seed is None:
        return [], "ring", ["sampler"] * 5
    definitions = []
    shifts = mismatch.instance_shifts(library, "ring", seed, mismatch.RING_STREAM)
    ring, below = mismatch.shifted_copies(library, "ring", f"s{seed}", shifts)
    definitions += below
    samplers = []
    for k in range(5):
        shifts = mismatch.instance_shifts(library, "sampler", seed, mismatch.RING_STREAM + 1 + k)
        name, below = mismatch.shifted_copies(library, "sampler", f"s{seed}_{k}", shifts)
        definitions += below
        samplers.append(name)
    return definitions, ring, samplers


# SAMPLER TRIP POINTS

def search_deck(header, netlist, samplers, levels, first_edge, tail=READ_TAIL):
    """Five samplers clocked at 250 MHz through the receiver, each input stepping through its levels.

    Each level is applied in the REF low phase, LEVEL_LEAD before the rising edge it is held over.
    """
    count = len(levels[0])
    edges = first_edge + np.arange(count) * osc.REF_PERIOD
    stop = edges[-1] + READ_DELAY + tail
    lines = [header, netlist, "", "* SUPPLY", "Vdd vdd 0 {vdd}", ""]
    lines += osc.reference_lines(first_edge)
    lines += ["", "* SAMPLERS"]
    for k, (name, steps) in enumerate(zip(samplers, levels)):
        points = [(0.0, steps[0])]
        for when, before, after in zip(edges[1:] - LEVEL_LEAD, steps, steps[1:]):
            points += [(when, before), (when + osc.EDGE, after)]
        wave = "PWL(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in points) + ")"
        lines += spice.driven_pin(f"in{k}", f"in{k}", wave)
        lines += [f"Xs{k} ref in{k} s{k} vdd 0 {name}",
                  f"Cs{k} s{k} 0 {osc.SAMPLER_LOAD:.3e}",
                  f"Csw{k} s{k} 0 {{wire_c}}"]
    lines.append(".ic " + " ".join(f"v(xs{k}.q)=0 v(xs{k}.qb)={{vdd}}" for k in range(5)))
    lines.append(spice.TRANSIENT_OPTIONS)
    vectors = " ".join(f"v(s{k})" for k in range(5))
    lines += [".control", f"save {vectors}", f"tran 1p {stop:.4e} 0 {SEARCH_STEP:.3e}",
              f"wrdata search.txt {vectors}", "let tran_end = time[length(time)-1]", "print tran_end",
              ".endc", ".end", ""]
    return "\n".join(lines), edges, stop


def sampler_decisions(header, netlist, samplers, levels, vdd, folder, first_edge=SEARCH_EDGE, tail=READ_TAIL):
    """Decision of each sampler at each of its levels, one REF cycle a level."""
    deck, edges, stop = search_deck(header, netlist, samplers, levels, first_edge, tail)
    spice.run(deck, folder, "search", stop_ns=stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "search.txt", [f"s{k}" for k in range(5)])
    try:
        return np.array([mismatch.decisions(waves["time"], waves[f"s{k}"], edges, READ_DELAY, vdd)
                         for k in range(5)])
    except ValueError as exc:
        raise spice.SimulationError(f"{folder}: {exc}") from exc


def trip_levels(header, netlist, samplers, vdd, folder, settings=SHORTCUTS):
    """Trip level of each of the five samplers in V, by bisection over one-decision decks."""
    steps = iter(range(settings.steps))

    def decide(levels):
        step = next(steps)
        bits = sampler_decisions(header, netlist, samplers, [[level] for level in levels], vdd,
                                 Path(folder) / f"step{step}", settings.search_edge, settings.read_tail)
        return bits[:, 0]

    try:
        return mismatch.bisect_trips(decide, vdd / 2 - SPAN, vdd / 2 + SPAN, settings.steps, 5)
    except ValueError as exc:
        raise spice.SimulationError(f"{folder}: {exc}") from exc


# RING AT THE MIDDLE CODE

def ring_deck(header, netlist, ring, samplers, stop, max_step):
    """The oscillator bench deck with this seed's ring and samplers put in place of the shared cells.

    The first rising REF edge comes after the stop time. The code lines hold one code throughout,
    so they come from sources through the kit buffer's output resistance, which leaves out 43
    buffers and about two fifths of the deck's devices.
    """
    ref_edge = stop + osc.REF_PERIOD / 2
    deck = osc.bench_deck([CODE], [(0.0, ref_edge, stop)], header, netlist, save_nodes=osc.NODES,
                          data="ring.txt", max_step=max_step, ref_edge=ref_edge, drive="source")
    lines, replaced = [], {"ring": 0, "sampler": 0}
    for line in deck.splitlines():
        if re.fullmatch(r"Xring (\S+ )+ring", line):
            line = line[:-len("ring")] + ring
            replaced["ring"] += 1
        match = re.fullmatch(r"Xs([0-4]) ref p\1 s\1 vdd 0 sampler", line)
        if match:
            line = line[:-len("sampler")] + samplers[int(match.group(1))]
            replaced["sampler"] += 1
        lines.append(line)
    if replaced != {"ring": 1, "sampler": 5}:
        raise spice.SimulationError(f"the oscillator deck's instance lines changed: replaced {replaced}")
    return "\n".join(lines)


def ring_decisions(header, netlist, ring, samplers, trips, period, margin, step, folder, settle=SETTLE):
    """Ten decision times of the ring's first whole period after `settle` rising edges of p0.

    The samplers decide on the rising REF edge with their inputs loaded as in the REF low phase,
    so the run ends before the first rising edge and the samplers stay in that state throughout.
    """
    stop = (settle + 2) * margin * period
    deck = ring_deck(header, netlist, ring, samplers, stop, step)
    spice.run(deck, folder, "ring", stop_ns=stop * 1e9)
    waves = spice.read_wrdata(Path(folder) / "ring.txt", osc.NODES)
    return mismatch.decision_times(waves["time"], [waves[node] for node in osc.NODES], trips, 0.0, stop,
                                   skip=settle)


def measure_case(seed, library, header, netlist, vdd, period, margin, step, folder, settings=SHORTCUTS):
    """Trip levels, decision times and DNL for one seed, or with no mismatch for seed None."""
    definitions, ring, samplers = seeded_cells(library, seed)
    seeded = "\n".join([netlist] + definitions)
    case = Path(folder) / ("nominal" if seed is None else f"seed{seed}")
    trips = trip_levels(header, seeded, samplers, vdd, case / "search", settings)
    times = ring_decisions(header, seeded, ring, samplers, trips, period, margin, step, case / "ring",
                           settings.settle)
    return trips, times, mismatch.quantiser_dnl(times)


def run_cases(corner, folder, settings=SHORTCUTS):
    """The delvtrand check, then every case: the seed-free one first, whose period times the seeds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["ring", "sampler", "refrx", osc.BUFFER])
    vdd = osc.supply_of(header)
    library = mismatch.subcircuits(netlist)

    moves = check_delvtrand(header, folder / "delvtrand")
    print("# delvtrand +-30 mV moved the threshold by "
          + ", ".join(f"{name} {value * 1e3:+.2f} mV" for name, value in moves.items()))

    # The seed-free run is timed from the rough estimate with a wide margin, and its own period
    # then times the seeded runs and sets their step.
    estimate = osc.estimate_for(corner).period(*CODE)
    results = {None: measure_case(None, library, header, netlist, vdd, estimate, ESTIMATE_MARGIN,
                                  estimate / osc.STEPS_PER_PERIOD, folder, settings)}
    times = results[None][1]
    period = times[-1] - times[0]
    step = period / osc.STEPS_PER_PERIOD
    with ThreadPoolExecutor(max_workers=len(mismatch.SEEDS)) as pool:
        results.update(zip(mismatch.SEEDS, pool.map(
            lambda seed: measure_case(seed, library, header, netlist, vdd, period, SEED_MARGIN, step, folder,
                                      settings),
            mismatch.SEEDS)))
    return results, vdd


def report(results, vdd, settings=SHORTCUTS):
    nominal_trips, nominal_times, nominal_dnl = results[None]
    period = nominal_times[-1] - nominal_times[0]
    print(f"# band {CODE[0]} fine {CODE[1]}, crossings of the period after {settings.settle} settling cycles "
          f"with REF low, {mismatch.SIGMA * 1e3:.0f} mV sigma on every ring and sampler transistor, "
          f"trip levels from {settings.steps} halvings")
    print(f"# no mismatch: period {period * 1e12:.1f} ps, trip levels "
          + " ".join(f"{trip * 1e3:.1f}" for trip in nominal_trips) + " mV, DNL "
          + " ".join(f"{value:+.3f}" for value in nominal_dnl))
    print(f"dnl_lsb_nominal = {np.max(np.abs(nominal_dnl)):.4f}")
    print(f"trip_nominal_mv = {nominal_trips[0] * 1e3:.2f}")
    by_seed = {seed: results[seed][2] for seed in mismatch.SEEDS}
    for seed in mismatch.SEEDS:
        trips, times, dnl = results[seed]
        print(f"# seed {seed}: period {(times[-1] - times[0]) * 1e12:.1f} ps, trip levels "
              + " ".join(f"{trip * 1e3:.1f}" for trip in trips) + " mV, DNL "
              + " ".join(f"{value:+.3f}" for value in dnl))
        print(f"dnl_lsb_seed{seed} = {np.max(np.abs(dnl)):.4f}")
    dnl_seed, spacing, value = mismatch.worst(by_seed)
    offset_seed, sampler, offset = mismatch.worst(
        {seed: results[seed][0] - vdd / 2 for seed in mismatch.SEEDS})
    random_seed, random_sampler, random = mismatch.worst(
        {seed: results[seed][0] - nominal_trips for seed in mismatch.SEEDS})
    print(f"# worst spacing: seed {dnl_seed}, decision {spacing} to {spacing + 1}; worst offset from "
          f"mid-supply: seed {offset_seed}, sampler {sampler}; worst shift from the seed-free trip: "
          f"seed {random_seed}, sampler {random_sampler}")
    print(f"dnl_lsb = {abs(value):.4f}")
    print(f"dnl_worst_seed = {dnl_seed}")
    print(f"offset_worst_mv = {abs(offset) * 1e3:.2f}")
    print(f"offset_worst_seed = {offset_seed}")
    print(f"offset_random_worst_mv = {abs(random) * 1e3:.2f}")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/bench/mismatch/{corner}"))
    results, vdd = run_cases(corner, folder)
    report(results, vdd)
    print(spice.cpu_line())


def check(parts):
    """Every case with each named part's settings, one part after another, at SIGNOFF_CORNER."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    for part in parts:
        spent = spice.cpu_seconds()
        print(f"# part {part} at {corner}: {PARTS[part]}", flush=True)
        results, vdd = run_cases(corner, Path("build") / "mismatch_check" / corner / part, PARTS[part])
        report(results, vdd, PARTS[part])
        print(f"cpu_minutes_{part} = {(spice.cpu_seconds() - spent) / 60:.2f}", flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", choices=["bench", "check"], default="bench")
    parser.add_argument("--part", action="append", choices=list(PARTS),
                        help="settings to run in the check (default: every part)")
    arguments = parser.parse_args()
    if arguments.mode == "check":
        check(arguments.part or list(PARTS))
    else:
        main()
