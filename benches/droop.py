import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from kayra import droop, osc, spice  # noqa: E402
import closed_loop  # noqa: E402
import standins  # noqa: E402

CODES = {"slow": (31, 255), "mid": (16, 128), "fast": (0, 0)}
CELLS = ["refrx", "ring", "div2", "counter", "sampler", "retimer", "outbuf", osc.BUFFER]
LINES = closed_loop.LINES_B + closed_loop.LINES_F
OUTPUTS = ["ckr", "wdclk"] + closed_loop.BITS
DROP = 0.035                 # V
DROP_EDGE = 50e-12
SUPPLY_RAMP = 50e-12
# The grid reaches the pins through 50 mOhm with 100 pF of local decoupling there. Its 5 ps time
# constant passes the 50 ps edge, and the pins see the whole 35 mV within 0.1 mV.
GRID_R = 0.05                # ohm
GRID_C = 100e-12
LOGIC_INPUT = 0.5e-15        # logic flop input on each read-out output
CLOCK_LOAD = 100e-15         # root of the core clock tree
# The whole top stopped with a time step of delmin/8 at 7 ps, at a t0 edge through the divider,
# retimer and output buffer, while REF ran and the kit buffers drove the lines. With REF and the
# lines still the deck steps at up to 5 ps, and a run that stops is run again at 3 ps.
MAX_STEP = 5e-12
FALLBACK_STEP = 3e-12
STEPS_PER_PERIOD = 60
FIRST_RISE = 0.1e-9          # p0 crosses mid-supply early while the supply ramps, so edges count from here
HELD_FIRST_RISE = 0.15e-9    # and after a held REF's one rise, which starts at the pin as the ramp ends
# A ring period may be this much longer than the rough one. The slack covers the fastest code,
# which ran 1.2 times its rough period at ff and 1.4 times with doubled wires.
LATE = 1.1
SLACK = 50e-12
STRETCHED = 1.15             # period after the drop, against the rough one
SHORT_BEFORE = 1             # settled periods before the drop when everything fits in one REF phase
LONG_BEFORE = 2              # settled periods before the drop when a REF edge falls among them
HELD_BEFORE = 1              # settled periods before the drop with REF held high
EDGE_LEAD = 4e-12            # time points before a REF edge starts at the pin
EDGE_SPAN = 60e-12           # and after, through the 30 ps edge and the receiver
SAVED = ["xtop.p0", "xtop.ref", "vdd"]


# WHAT THE DECK SIMULATES

@dataclass(frozen=True)
class Settings:
    ref_held: bool           # REF rises once and stays high, rather than running at 250 MHz
    lines_held: bool         # code lines tied at the top's pins in place of their kit buffers
    step_cap: float          # s, largest maximum step
    plates_set: bool = True  # bank plates and band gates start at their running levels


SHORTCUTS = Settings(ref_held=True, lines_held=True, step_cap=MAX_STEP)
FORMER = Settings(ref_held=False, lines_held=False, step_cap=FALLBACK_STEP, plates_set=False)
# Each part of the check adds one change to the part before it, starting from the former deck
PARTS = {"former": FORMER,
         "start": Settings(ref_held=False, lines_held=False, step_cap=FALLBACK_STEP),
         "ref": Settings(ref_held=True, lines_held=False, step_cap=FALLBACK_STEP),
         "lines": Settings(ref_held=True, lines_held=True, step_cap=FALLBACK_STEP),
         "step": SHORTCUTS}


# TIMING

@dataclass(frozen=True)
class Plan:
    ref_rise: float          # s, first rising REF edge at the pin
    drop: float              # s, start of the supply edge
    stop: float
    max_step: float
    one_phase: bool          # the settled periods, the drop and the periods after it share REF high
    ref_held: bool = False   # REF rises once and stays high
    first_rise: float = FIRST_RISE


def plan_for(period, settings=SHORTCUTS):
    """Drop and stop times for a ring of a rough period.

    With REF held high, the drop follows the start-up period and HELD_BEFORE settled ones, and
    every period is compared in that one REF state. REF rises once as the supply settles, because
    a sampler clocked during the supply ramp stopped the mid code at a 5 ps step at tt.
    """
    if not period > 0:
        raise ValueError(f"rough period must be positive, got {period!r}")
    if not settings.ref_held:
        return running_plan(period, settings.step_cap)
    longest = LATE * period + SLACK
    drop = HELD_FIRST_RISE + (droop.START_CYCLES + 1 + HELD_BEFORE) * longest
    after = droop.CYCLES * STRETCHED * longest
    return Plan(ref_rise=SUPPLY_RAMP, drop=drop, stop=drop + DROP_EDGE + after,
                max_step=min(settings.step_cap, period / STEPS_PER_PERIOD), one_phase=True, ref_held=True,
                first_rise=HELD_FIRST_RISE)


def running_plan(period, step_cap=FALLBACK_STEP):
    """REF edge, drop and stop times for a ring of a rough period, with REF running.

    The drop and the settled periods before it go into one REF-high phase where they fit, so the
    stretch compares periods in one REF state. A slower ring gets a REF edge among its settled
    periods instead, and a period in the other state or across an edge is compared with a line
    through the settled periods against their REF-high fractions.

    The drop lands wherever the ring happens to be in its cycle. At the fastest code the 50 ps
    edge lasts half a period, so a drop just before a rising edge of p0 leaves part of the edge
    in the second period and the figure lower than a drop just after one.
    """
    if not period > 0:
        raise ValueError(f"rough period must be positive, got {period!r}")
    longest = LATE * period + SLACK
    settled = FIRST_RISE + (droop.START_CYCLES + 1) * longest
    after = droop.CYCLES * STRETCHED * longest
    one_phase = osc.EDGE_GUARD + (SHORT_BEFORE + 1) * longest + after <= osc.REF_PERIOD / 2
    if one_phase:
        ref_rise = settled
        drop = ref_rise + osc.EDGE_GUARD + (SHORT_BEFORE + 1) * longest
    else:
        ref_rise = settled + longest
        drop = settled + (LONG_BEFORE + 1) * longest
    return Plan(ref_rise=ref_rise, drop=drop, stop=drop + DROP_EDGE + after,
                max_step=min(step_cap, period / STEPS_PER_PERIOD), one_phase=one_phase)


# DECK

def supply_lines(drop):
    """The supply ramps up, then drops by DROP with a 50 ps edge and stays down."""
    low = f"{{vdd-{DROP}}}"
    return ["* SUPPLY GRID",
            f"Vgrid grid 0 PWL(0 0 {SUPPLY_RAMP:.0e} {{vdd}} {drop:.4e} {{vdd}} {drop + DROP_EDGE:.4e} {low})",
            f"Rgrid grid vdd {GRID_R:g}",
            f"Cgrid vdd 0 {GRID_C:.0e}"]


def edge_points(ref_rise, stop):
    """A source whose corners put time points every 2 ps through each REF edge at the pin.

    A tt run at 3 ps stopped with a time step of delmin/8 at the corner that ends a REF edge, with
    the pad capacitance in place. The points stop where the receiver has switched, because the
    longer spans that the oscillator bench follows cost a third more here.
    """
    edges = np.arange(ref_rise, stop, osc.REF_PERIOD / 2)
    points = (edges[:, None] + np.arange(-EDGE_LEAD, EDGE_SPAN, osc.GUIDE_STEP)).ravel()
    points = points[(points > 0) & (points < stop)]
    if not points.size:
        return []
    return ["* TIME POINTS THROUGH THE REF EDGES",
            "Vguide guide 0 PWL(0 0 " + " ".join(f"{t:.5e} 0" for t in points) + ")",
            "Rguide guide 0 1k"]


def held_reference(rise):
    """The reference pin rises once and stays high, with time points through its edge."""
    wave = f"PWL(0 0 {rise:.4e} 0 {rise + standins.REF_EDGE:.4e} {{vdd}})"
    return (["* REFERENCE PIN, HELD HIGH"] + spice.driven_pin("ref", "ref_in", wave, 50.0, standins.PAD_C)
            + edge_points(rise, rise + EDGE_SPAN))


def held_lines(code):
    """Each code line tied at the top's pin to the pin supply or ground.

    The kit buffers' places hold their output resistance, so a line held high droops with the
    supply as the buffer's output would.
    """
    levels = closed_loop.code_levels(*code)
    return ["* CODE LINES HELD AT THE PINS"] + [f"V{line}_held {line} {'vdd' if levels[line] else 0} 0"
                                               for line in LINES]


def start_levels(code):
    """Initial level of each code line, ring node, and bank plate and switch gate of its stage.

    The nodes start at alternate levels. An off plate follows its node through its capacitor, so
    it starts at the node's level, and an on plate sits at ground behind its switch. Plates left
    at 0 V under a node that starts high took the fastest code's period from 108.7 to 109.7 ps
    over its first three periods at tt, as the fine plates recharged through their holds.
    """
    levels = closed_loop.code_levels(*code)
    start = {f"xtop.{line[0]}l{line[1:]}": on for line, on in levels.items()}
    start.update(closed_loop.plate_starts(*code))
    for stage in range(5):
        cell = f"xtop.xring.x{stage}"
        for line, on in levels.items():
            start[f"{cell}.{closed_loop.GATES[line]}"] = on
            if on:
                start[f"{cell}.{closed_loop.PLATES[line]}"] = 0
    return start


def droop_deck(header, netlist, top, code, plan, settings=SHORTCUTS):
    if settings.lines_held:
        top = closed_loop.held_top(top, LINES)
    lines = ["supply droop on the whole top", header, netlist, top, ""]
    lines += supply_lines(plan.drop)
    if plan.ref_held:
        lines += held_reference(plan.ref_rise)
    else:
        lines += standins.reference_pin(plan.ref_rise, osc.REF_PERIOD)
        lines += edge_points(plan.ref_rise, plan.stop)
    lines += ["", "* WHOLE TOP",
              "Xtop vdd 0 ref_in clk_out " + " ".join(LINES) + " ckr " + " ".join(closed_loop.BITS)
              + " wdclk kayra",
              f"Cclock clk_out 0 {CLOCK_LOAD:.0e}"]
    lines += [f"Cin_{name} {name} 0 {LOGIC_INPUT:.1e}" for name in OUTPUTS]
    if settings.lines_held:
        lines += held_lines(code)
    else:
        lines += closed_loop.code_line_pins(LINES)
        lines.append("* CODE AT THE LOGIC OUTPUT FLOPS")
        lines += [source.replace("_src 0 ", "_q 0 ", 1)
                  for source in osc.line_sources([code], [(0.0, 0.0, 0.0)])]
    start = start_levels(code) if settings.plates_set else {f"xtop.p{k}": k % 2 for k in range(5)}
    vectors = " ".join(f"v({name})" for name in SAVED)
    lines += [".ic " + " ".join(f"v({node})={{{'vdd' if high else 0}}}" for node, high in start.items()),
              spice.TRANSIENT_OPTIONS, ".control", f"save {vectors}",
              f"tran 1p {plan.stop:.4e} 0 {plan.max_step:.3e} uic", f"wrdata waves.txt {vectors}",
              "let tran_end = time[length(time)-1]", "print tran_end", ".endc", ".end", ""]
    return "\n".join(lines)


# RUN AND MEASURE

def run_code(name, code, corner, header, netlist, top, folder, settings=SHORTCUTS):
    plan = plan_for(osc.estimate_for(corner).period(*code), settings)
    run_folder = Path(folder) / name
    (run_folder / "droop_retry.log").unlink(missing_ok=True)

    def deck_for(step):
        return droop_deck(header, netlist, top, code, replace(plan, max_step=step), settings), plan.stop, SAVED

    closed_loop.run_stepped(deck_for, run_folder, "droop", plan.max_step, min(FALLBACK_STEP, plan.max_step))
    if (run_folder / "droop_retry.log").is_file():
        plan = replace(plan, max_step=FALLBACK_STEP)
    return (plan,) + measured(spice.read_wrdata(run_folder / "waves.txt", SAVED), plan)


def measured(waves, plan):
    """The stretch, and the drop in mV of the mean pin supply from the settled periods to after the edge."""
    ramped = waves["time"] >= SUPPLY_RAMP
    time, supply = waves["time"][ramped], waves["vdd"][ramped]
    rises = droop.ring_rises(time, waves["xtop.p0"][ramped], supply)
    rises = rises[rises > plan.first_rise]
    if plan.ref_held:
        judged = time >= plan.first_rise
        ref_rises, ref_falls = droop.held_high(time[judged], waves["xtop.ref"][ramped][judged], supply[judged])
    else:
        ref_rises, ref_falls = droop.reference_edges(time, waves["xtop.ref"][ramped], supply)
    found = droop.stretch(rises, plan.drop, ref_rises, ref_falls)
    before = mean_over(time, supply, rises[droop.START_CYCLES], plan.drop)
    after = mean_over(time, supply, plan.drop + DROP_EDGE + found.periods[0] / 2, time[-1])
    return found, 1e3 * (before - after)


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError(f"fewer than two supply samples in {start * 1e9:.3f}..{stop * 1e9:.3f} ns")
    span, level = time[inside], values[inside]
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(span)) / (span[-1] - span[0]))


# BENCH

def run_codes(corner, folder, settings=SHORTCUTS):
    """Figures of every code at one corner, and the names of the codes that failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.corner_header(corner)
    netlist = spice.netlist_text(CELLS)
    top = (ROOT / "spice" / "kayra.sp").read_text()
    failures, results = [], {}
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        jobs = {name: pool.submit(run_code, name, code, corner, header, netlist, top, folder, settings)
                for name, code in CODES.items()}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except Exception as exc:  # each code's figures stand alone
                failures.append(name)
                print(f"# {name} code failed: {exc}", flush=True)
    return results, failures, osc.supply_of(header)


def describe(plan):
    if plan.ref_held:
        return "REF held high from the end of the supply ramp"
    return "drop and settled periods in one REF-high phase" if plan.one_phase else "REF edge among the settled periods"


def report(name, plan, found, pin_drop, vdd):
    band, fine = CODES[name]
    print(f"# {name} (band {band}, fine {fine}): {describe(plan)}"
          + ", periods after the drop (ps, REF-high share, against ps): "
          + ", ".join(f"{period * 1e12:.2f} {share:.2f} {reference * 1e12:.2f}"
                      for period, share, reference in zip(found.periods, found.fractions, found.references))
          + f"; max step {plan.max_step * 1e12:.2f} ps, stop {plan.stop * 1e9:.3f} ns")
    print(f"# {name}: settled periods before the drop (ps, REF-high share): "
          + ", ".join(f"{period * 1e12:.2f} {share:.2f}" for period, share, _ in found.before))
    print(f"stretch_{name}_pct = {found.pct:.3f}")
    print(f"before_{name}_ps = {found.references[found.stretches.index(found.pct)] * 1e12:.2f}")
    print(f"pin_drop_{name}_mv = {pin_drop:.2f}")
    print(f"sensitivity_{name} = {found.pct / (0.1 * pin_drop / vdd):.3f}")  # % of period per % of supply


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "droop" / corner))
    results, failures, vdd = run_codes(corner, folder)

    print(f"# whole transistor top at {corner}; supply drops {DROP * 1e3:.0f} mV in {DROP_EDGE * 1e12:.0f} ps "
          f"through {GRID_R * 1e3:.0f} mOhm with {GRID_C * 1e12:.0f} pF at the pins, and stays down; "
          "code lines held at the pins; each period on p0 at mid-swing of the pin supply")
    for name, (plan, found, pin_drop) in results.items():
        report(name, plan, found, pin_drop, vdd)
    if not failures:
        code, value = droop.least({name: found.pct for name, (_, found, _) in results.items()})
        print(f"# least stretch at the {code} code")
        print(f"stretch_pct = {value:.3f}")
    print(spice.cpu_line(), flush=True)
    if failures:
        print(f"# failed: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


def check(parts):
    """The three codes with each named part's settings, one part after another, at SIGNOFF_CORNER.

    Each part adds one change to the part before it, so the figures and CPU of consecutive parts
    give each change's own effect.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    failed = False
    for part in parts:
        spent = spice.cpu_seconds()
        results, failures, vdd = run_codes(corner, ROOT / "build" / "droop_check" / corner / part, PARTS[part])
        print(f"# part {part} at {corner}: {PARTS[part]}")
        for name, (plan, found, pin_drop) in results.items():
            report(name, plan, found, pin_drop, vdd)
        print(f"cpu_minutes_{part} = {(spice.cpu_seconds() - spent) / 60:.2f}", flush=True)
        failed = failed or bool(failures)
    return 1 if failed else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", nargs="?", choices=["bench", "check"], default="bench")
    parser.add_argument("--part", action="append", choices=list(PARTS),
                        help="settings to run in the check, each adding one shortcut (default: every part)")
    arguments = parser.parse_args()
    if arguments.mode == "check":
        sys.exit(check(arguments.part or list(PARTS)))
    sys.exit(main())
