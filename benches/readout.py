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
SLICES = 8
MAX_STEP = 3e-12             # 2 ps cost 40% more
OUTPUT_LOAD = 0.5e-15        # logic input on each read-out bit
BITS = [f"o{i}" for i in range(11)]


def cycles_per_reference(period):
    """Oscillator cycles in one bench reference period: room for CKR and the one-shot edge."""
    return 6 if period < 300e-12 else 5


# RING AT THIS CORNER

def ring_shape(fit, target, folder, corner):
    """Edge shape of the transistor ring at the code nearest the target frequency."""
    try:
        band, fine = fit.codes_for(target)
        reached = True
    except ValueError:
        band, fine = (0, 0) if target > fit.frequency(0, 0) else (31, 255)
        reached = False
    shape, ring = standins.measured_shape(band, fine, fit, folder, corner)
    return (band, fine), 1.0 / shape.period, reached, ring


# READ-OUT DECK

def slice_deck(header, netlist, ring, period, ref_period, first_point, points, extra_saved=()):
    """Read-out blocks on transistors with a ring stand-in; REF walks WALK_STEP a cycle."""
    start = 0.5e-9
    # Phase of the ring at each reference edge drops by WALK_STEP per cycle; a slice starts
    # where the previous one ends.
    phase0 = (first_point - WARMUP) * WALK_STEP / period
    lines = [f"read-out slice from point {first_point}", header, netlist, "",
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
              f"save {vectors}", f"tran 1p {stop:.4e} 0 {MAX_STEP:.0e} uic",
              f"wrdata slice.txt {vectors}", "let tran_end = time[length(time)-1]",
              "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines), saved, stop


def run_slice(args):
    header, netlist, ring, period, ref_period, first, points, folder = args
    deck, saved, stop = slice_deck(header, netlist, ring, period, ref_period, first, points)
    spice.run(deck, folder, "slice", stop_ns=stop * 1e9)
    return spice.read_wrdata(Path(folder) / "slice.txt", saved)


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


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/bench/readout/{corner}"))
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(["refrx", "sampler", "div2", "counter", "retimer"])
    vdd = osc.supply_of(header)

    # RING TUNING AT THIS CORNER
    freqs = osc.frequencies(standins.TUNING, folder / "tuning", corner, jobs=len(standins.TUNING))
    fit = osc.fit(standins.TUNING, freqs)

    total_errors, worst = 0, 0.0
    for target in TARGETS:
        code, measured, reached, ring = ring_shape(fit, target, folder / f"shape_{target / 1e9:.1f}", corner)
        period = 1.0 / target
        n = cycles_per_reference(period)
        ref_period = n * period + WALK_STEP
        points = int(np.ceil(period / WALK_STEP))
        per_slice = int(np.ceil(points / SLICES))
        jobs = [(header, netlist, ring, period, ref_period, first, per_slice,
                 folder / f"walk_{target / 1e9:.1f}" / f"slice{index}")
                for index, first in enumerate(range(0, points, per_slice))]
        with ThreadPoolExecutor(max_workers=min(SLICES, os.cpu_count() or 1)) as pool:
            results = list(pool.map(run_slice, jobs))
        errors = np.concatenate([slice_errors(waves, vdd, n) for waves in results])
        count = int(np.sum(errors > 0.5))
        total_errors += count
        worst = max(worst, float(np.max(errors)))
        tag = f"{target / 1e9:.1f}".replace(".", "g")
        print(f"# {target / 1e9:.1f} GHz: ring stand-in fitted to the transistor ring at band {code[0]} "
              f"fine {code[1]} ({measured / 1e9:.3f} GHz{'' if reached else ', nearest end of the range'}), "
              f"edge {ring.rise_ps:.1f} ps, tap delay {ring.tap_delay_ps:.1f} ps; "
              f"{len(errors)} reference cycles decoded")
        print(f"count_errors_{tag} = {count}")
        print(f"cycles_{tag} = {len(errors)}")

    print(f"worst_phase_error_ui = {worst:.3f}")
    print(f"count_errors = {total_errors}")

    # RETIMER REGENERATION
    regeneration = metastability.measure(corner, folder / "retimer")
    print("# retimer: first flop at 5.0 GHz, rising reference edges bisected to the decision point")
    print(f"tau_ps = {regeneration['tau'] * 1e12:.3f}")
    print(f"resolution_ps = {regeneration['t_res'] * 1e12:.1f}")
    print(f"mtbf_years = {regeneration['mtbf_years']:.4g}")
    print(spice.cpu_line())


if __name__ == "__main__":
    main()
