import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kayra import measure, osc, readout, spice  # noqa: E402
from kayra import metastability  # noqa: E402
import standins  # noqa: E402

TARGETS = (2.5e9, 5.0e9)
WALK_STEP = 2e-12
WARMUP = 2                   # reference cycles before the first decoded one
FIXED_STEP = 3e-12           # the loop bench's delay decks, and the walk before it followed the retimer's tau
OUTPUT_LOAD = 0.5e-15        # logic input on each read-out bit
BITS = [f"o{i}" for i in range(11)]
SLICE_LENGTH = 55e-9         # simulated time of one walk slice, short enough to fill the cores at the end
TUNING_TOLERANCE = 0.03      # frequency error of the first code that still counts as near

# Four whole ring cycles a reference cycle is the least the counter allows. The quarter cycle or so
# on top keeps CKR high and low for at least two cycles each, which the one-shot's arming window
# needs, even where the retimer's decisions on the rising and falling REF edges differ. An even
# count with no quarter left a one-cycle CKR pulse at two points of a 5.0 GHz walk at ss.
CYCLES_PER_REFERENCE = 4


def cycles_per_reference(period):
    """Whole oscillator cycles in one bench reference period, the unwrap's command word."""
    if not period > 0:
        raise ValueError(f"ring period must be positive, got {period!r}")
    return CYCLES_PER_REFERENCE


# Trapezoidal steps through a regenerating latch turn singular at twice its time constant, where
# 2C/h meets the loop's transconductance, and Newton then stops at delmin/8. So the walk's maximum
# step is a fixed share of 2 tau of the fastest latch in the deck, the retimer's first flop, measured
# at the corner. At tt (tau 2.0 ps) 4 ps stopped the deck at the first REF edge and 3.5 ps ran,
# and ff (tau 1.6 ps) keeps the 3 ps it ran at before. Steps past 3.5 ps took over eight Newton
# iterations a point even where they ran, and at ss (tau 2.8 ps) 4.5 ps stopped 37 ps after a
# REF edge, so 3.5 ps is the most at any corner.
STEP_PER_TAU = 1.85
LARGEST_STEP = 3.5e-12

# At ss and 0 C every slice stopped with a time step too small at 3.5 ps, at times spread over the
# run, and ran through at 3.0 ps. A slice that stops so is run once more at a smaller step.
RETRY_SHARE = 0.85
TOO_SMALL = "Timestep too small"


def walk_max_step(tau):
    """Maximum transient step of the walk from the retimer's regeneration time constant."""
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"regeneration time constant must be positive, got {tau!r}")
    return min(LARGEST_STEP, round(STEP_PER_TAU * tau / 1e-13) * 1e-13)


def walk_points(period):
    return int(round(period / WALK_STEP))


def walk_stride(points):
    """Walk points the REF phase moves on each reference cycle.

    The stride is near a quarter of the period and has no factor in common with the number of
    points, so `points` reference cycles visit every point of the walk exactly once.
    """
    if points < 1:
        raise ValueError(f"a walk needs at least one point, got {points}")
    stride = max(1, int(np.ceil(points / 4)))
    while math.gcd(stride, points) != 1:
        stride += 1
    return stride


def reference_period(period):
    return cycles_per_reference(period) * period + walk_stride(walk_points(period)) * WALK_STEP


def walk_order(points):
    """The walk point that each reference cycle visits, in order."""
    stride = walk_stride(points)
    return [(index * stride) % points for index in range(points)]


def slice_starts(points, ref_period, length=SLICE_LENGTH):
    """First reference cycle and cycle count of each slice, the slices about equal in simulated time."""
    if points < 1:
        raise ValueError(f"a walk needs at least one point, got {points}")
    count = max(1, int(np.ceil(points * ref_period / length)))
    per_slice = int(np.ceil(points / count))
    return [(first, min(per_slice, points - first)) for first in range(0, points, per_slice)]


# RING AT THIS CORNER

def scaled(estimate, ratio):
    """A tuning line whose periods are all ratio times those of the estimate."""
    return osc.OscFit(estimate.t0 * ratio, estimate.a_band * ratio, estimate.a_fine * ratio,
                      estimate.a_cross * ratio)


def nearest_code(fit, target):
    try:
        return fit.codes_for(target), True
    except ValueError:
        return ((0, 0) if target > fit.frequency(0, 0) else (osc.BANDS, osc.FINE_MAX)), False


def ring_shape(target, folder, corner, estimate=None):
    """Edge shape of the transistor ring at a code near the target frequency.

    The code comes from the corner's rough tuning line. When the ring misses the target by more
    than TUNING_TOLERANCE, the line is scaled by the miss and one more code is measured.
    """
    estimate = estimate or osc.estimate_for(corner)
    code, reached = nearest_code(estimate, target)
    shape, ring = standins.measured_shape(*code, estimate, Path(folder) / "first", corner)
    if reached and abs(target * shape.period - 1.0) > TUNING_TOLERANCE:
        corrected = scaled(estimate, shape.period / estimate.period(*code))
        retry, reached = nearest_code(corrected, target)
        if retry != code:
            code = retry
            shape, ring = standins.measured_shape(*code, corrected, Path(folder) / "corrected", corner)
    return code, 1.0 / shape.period, reached, ring


# READ-OUT DECK

def slice_deck(header, netlist, ring, period, ref_period, first_point, points, extra_saved=(),
               max_step=FIXED_STEP):
    """Read-out blocks on transistors with a ring stand-in, REF moving ref_period on each cycle."""
    start = 0.5e-9
    # A slice starts where the previous one ends, at the ring phase its first cycle has in one long run.
    phase0 = ((first_point - WARMUP) * ref_period / period) % 1.0
    lines = [f"read-out slice from walk cycle {first_point}", header, netlist, "",
             standins.SUPPLY, ""]
    lines += standins.reference_pin(start, ref_period)
    lines += ["Xrefrx ref_in ref vdd 0 refrx", ""]
    ring_lines, initial = standins.ring_lines(ring, period * 1e12, phase0)
    lines += ring_lines
    lines += ["", "* READ-OUT BLOCKS"]
    lines += [f"Xs{k} ref p{k} s{k} vdd 0 sampler" for k in range(5)]
    lines += ["Xdiv2 t0 ref q p vdd 0 div2",
              "Xcounter q t0 ckr s0 s1 s2 s3 s4 p " + " ".join(BITS) + " wdclk vdd 0 counter",
              "Xretimer t0 ref ckr vdd 0 retimer", "", "* LOGIC INPUTS"]
    lines += [f"C{bit} {bit} 0 {OUTPUT_LOAD:.2e}" for bit in BITS + ["ckr"]]
    stop = start + (WARMUP + points + 1) * ref_period
    saved = ["t0", "ref", "ckr"] + BITS + list(extra_saved)
    vectors = " ".join(f"v({name})" for name in saved)
    lines += [f".ic v(phi)={initial['phi']:.6f}", spice.TRANSIENT_OPTIONS, ".control",
              f"save {vectors}", f"tran 1p {stop:.4e} 0 {max_step:.2e} uic",
              f"wrdata slice.txt {vectors}", "let tran_end = time[length(time)-1]",
              "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines), saved, stop


def retry_step(max_step):
    """The smaller maximum step of a slice's second run, on a 0.1 ps grid."""
    if not (math.isfinite(max_step) and max_step >= 1e-12):
        raise ValueError(f"maximum step must be at least 1 ps, got {max_step!r}")
    return math.floor(RETRY_SHARE * max_step / 1e-13) * 1e-13


def run_slice(args):
    """Waveforms of one slice and the maximum step it ran at."""
    header, netlist, ring, period, ref_period, first, points, folder, max_step = args
    for step in (max_step, retry_step(max_step)):
        deck, saved, stop = slice_deck(header, netlist, ring, period, ref_period, first, points, max_step=step)
        try:
            spice.run(deck, folder, "slice", stop_ns=stop * 1e9, priority="last")
        except spice.SimulationError as exc:
            if TOO_SMALL not in str(exc) or step != max_step:
                raise
            continue
        return spice.read_wrdata(Path(folder) / "slice.txt", saved), step


# DECODE AGAINST THE WAVEFORM

def reference_cycles(waves, vdd):
    """Each reference edge with the read-out word that answers it, from the waveform."""
    time = waves["time"]
    refs = measure.crossings(time, waves["ref"], vdd / 2, "rise")
    ckrs = measure.crossings(time, waves["ckr"], vdd / 2, "rise")
    cycles = []
    for index, edge in enumerate(refs):
        after = ckrs[ckrs > edge]
        if len(after) < 2:
            break
        # the word is read just before the next CKR edge, as the logic does
        word = measure.bits_at(waves, BITS, [after[1] - 20e-12], vdd / 2)[0]
        cycles.append((index, edge, int(word)))
    return cycles


def true_phase(waves, vdd, edge):
    """Oscillator cycles up to a time, from the t0 waveform."""
    rises = measure.crossings(waves["time"], waves["t0"], vdd / 2, "rise")
    return standins.oscillator_phase(rises, edge)


def slice_errors(waves, vdd, cycles_per_ref):
    """Decoded phase against the waveform for every reference cycle after the warm-up."""
    cycles = reference_cycles(waves, vdd)[WARMUP - 1:]
    if len(cycles) < 3:
        raise spice.SimulationError(f"only {len(cycles)} reference cycles decoded")
    decoded, truth = [], []
    count = None
    for _, edge, word in cycles:
        reading = readout.read(word, 0 if count is None else count, cycles_per_ref)
        count = reading.c_ref if count is None else reading.N
        decoded.append(count + reading.F / 10)
        truth.append(true_phase(waves, vdd, edge))
    return standins.phase_errors(decoded, truth)[1:]


def walk_jobs(header, netlist, ring, target, folder, max_step):
    period = 1.0 / target
    ref_period = reference_period(period)
    return [(header, netlist, ring, period, ref_period, first, count, Path(folder) / f"slice{index}", max_step)
            for index, (first, count) in enumerate(slice_starts(walk_points(period), ref_period))]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/bench/readout/{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "sampler", "div2", "counter", "retimer"])
    vdd = osc.supply_of(header)
    names = {target: f"{target / 1e9:.1f}" for target in TARGETS}

    # RING AT EACH TARGET AND RETIMER
    with ThreadPoolExecutor(max_workers=len(TARGETS) + 1) as pool:
        regeneration = pool.submit(metastability.measure, corner, folder / "retimer")
        shapes = dict(zip(TARGETS, pool.map(
            lambda target: ring_shape(target, folder / f"shape_{names[target]}", corner), TARGETS)))
        regeneration = regeneration.result()
    max_step = walk_max_step(regeneration["tau"])

    # WALK
    jobs = [(target, job) for target in TARGETS
            for job in walk_jobs(header, netlist, shapes[target][3], target, folder / f"walk_{names[target]}",
                                 max_step)]
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index][1][4] * jobs[index][1][6])
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = dict(zip(order, pool.map(run_slice, [jobs[index][1] for index in order])))
    waves = {index: found for index, (found, _) in runs.items()}
    retried = {index: step for index, (_, step) in runs.items() if step != max_step}

    # DECODED COUNT AGAINST THE WAVEFORM
    total_errors, worst = 0, 0.0
    for target in TARGETS:
        code, measured, reached, ring = shapes[target]
        period = 1.0 / target
        n = cycles_per_reference(period)
        mine = [index for index, (owner, _) in enumerate(jobs) if owner == target]
        errors = np.concatenate([slice_errors(waves[index], vdd, n) for index in mine])
        count = int(np.sum(errors > 0.5))
        total_errors += count
        worst = max(worst, float(np.max(errors)))
        tag = names[target].replace(".", "g")
        points = walk_points(period)
        print(f"# {names[target]} GHz: ring stand-in fitted to the transistor ring at band {code[0]} "
              f"fine {code[1]} ({measured / 1e9:.3f} GHz{'' if reached else ', nearest end of the range'}), "
              f"edge {ring.rise_ps:.1f} ps, tap delay {ring.tap_delay_ps:.1f} ps")
        print(f"# {names[target]} GHz: {len(errors)} reference cycles of {reference_period(period) * 1e12:.0f} ps "
              f"decoded in {len(mine)} slice{'s' if len(mine) > 1 else ''}, REF moving {walk_stride(points)} points of "
              f"{WALK_STEP * 1e12:.0f} ps a cycle over all {points} points of one ring period")
        print(f"count_errors_{tag} = {count}")
        print(f"cycles_{tag} = {len(errors)}")

    print(f"# walk at a maximum step of {max_step * 1e12:.1f} ps, {STEP_PER_TAU} tau of the retimer's first flop")
    for index, step in sorted(retried.items()):
        target, job = jobs[index]
        print(f"# {names[target]} GHz slice {job[7].name} stopped with a time step too small and ran again "
              f"at {step * 1e12:.1f} ps")
    print(f"worst_phase_error_ui = {worst:.3f}")
    print(f"count_errors = {total_errors}")

    print("# retimer: first flop at 5.0 GHz, rising reference edges bisected to the decision point")
    print(f"tau_ps = {regeneration['tau'] * 1e12:.3f}")
    print(f"resolution_ps = {regeneration['t_res'] * 1e12:.1f}")
    print(f"mtbf_years = {regeneration['mtbf_years']:.4g}")
    samples = [sample for fit in regeneration["fits"].values() for sample in fit["samples"]]
    (folder / "retimer" / "samples.json").write_text(json.dumps(samples, indent=1))
    print(spice.cpu_line())


if __name__ == "__main__":
    main()
