import argparse
import json
import math
import multiprocessing
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kayra import osc, spice

TEMPERATURES = (0.0, 105.0)
DROOP = 0.035                   # V below the corner's supply
TUNING = [(0, 0), (0, 255), (16, 128), (31, 0), (31, 255)]
SUPPLY_CODES = [(0, 255), (16, 128), (31, 0)]    # taken from TUNING, so the nominal run is shared


# TABLE

def _fit_from(values, where):
    try:
        fit = osc.OscFit(**{name: float(values[name]) for name in ("t0", "a_band", "a_fine", "a_cross")})
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"{where}: fit needs t0, a_band, a_fine and a_cross ({exc})") from exc
    if not all(math.isfinite(x) for x in (fit.t0, fit.a_band, fit.a_fine, fit.a_cross)):
        raise ValueError(f"{where}: non-finite fit coefficient")
    for band in (0, osc.BANDS):
        for fine in (0, osc.FINE_MAX):
            if not fit.period(band, fine) > 0:
                raise ValueError(f"{where}: period at band {band} fine {fine} is not positive")
    if not (fit.fine_step(0) > 0 and fit.fine_step(osc.BANDS) > 0 and fit.a_band + fit.a_cross * 255 > 0):
        raise ValueError(f"{where}: the period must grow with band and fine codes")
    return fit


@dataclass(frozen=True)
class OscTable:
    """Period-linear ring fits at the two temperature ends of one corner."""

    corner: str
    cold: osc.OscFit
    hot: osc.OscFit
    supply_sensitivity: float     # relative period change per volt of supply, negative
    vdd: float                    # V, the corner's supply
    source: str
    temperatures: tuple = TEMPERATURES
    points: dict = field(default_factory=dict, compare=False)
    noise: dict = field(default_factory=dict, compare=False)

    def __post_init__(self):
        if not (isinstance(self.source, str) and self.source.strip()):
            raise ValueError("a table must name the run that made it")
        if not (math.isfinite(self.vdd) and 0.3 < self.vdd < 1.2):
            raise ValueError(f"supply {self.vdd} V is not plausible")
        if not (math.isfinite(self.supply_sensitivity) and -20 < self.supply_sensitivity < 0):
            raise ValueError(f"supply sensitivity {self.supply_sensitivity} per V must be negative and finite")
        low, high = self.temperatures
        if not high > low:
            raise ValueError("temperature ends out of order")

    def fit_at(self, temp):
        """The fit interpolated linearly in temperature between the two ends."""
        low, high = self.temperatures
        if not (math.isfinite(temp) and low - 1e-9 <= temp <= high + 1e-9):
            raise ValueError(f"temperature {temp} C is outside {low} to {high} C")
        w = (temp - low) / (high - low)
        return osc.OscFit(*((1 - w) * a + w * b for a, b in zip(
            (self.cold.t0, self.cold.a_band, self.cold.a_fine, self.cold.a_cross),
            (self.hot.t0, self.hot.a_band, self.hot.a_fine, self.hot.a_cross))))

    def period(self, band, fine, temp, vdd):
        """Ring period in s at a code, temperature and supply."""
        return self.blend(self.ends(band, fine), self.weights(temp, vdd))

    # The cycle model asks for periods up to twice a cycle while the temperature ramps, so it keeps
    # ends() for each code and weights() for each temperature and supply, and blends them itself.

    def ends(self, band, fine):
        """Period in s at a code at the cold and the hot end, at the corner's supply."""
        if not (0 <= band <= osc.BANDS and 0 <= fine <= osc.FINE_MAX):
            raise ValueError(f"code band {band} fine {fine} is outside the banks")
        cold, hot = self.cold, self.hot
        return (cold.t0 + cold.a_band * band + cold.a_fine * fine + cold.a_cross * band * fine,
                hot.t0 + hot.a_band * band + hot.a_fine * fine + hot.a_cross * band * fine)

    def weights(self, temp, vdd):
        """The hot end's weight at a temperature and the period's factor at a supply."""
        low, high = self.temperatures
        if not (low - 1e-9 <= temp <= high + 1e-9 and math.isfinite(vdd)):
            raise ValueError(f"temperature {temp} C or supply {vdd} V is outside the table")
        return (temp - low) / (high - low), 1 + self.supply_sensitivity * (vdd - self.vdd)

    @staticmethod
    def blend(ends, weights):
        weight, factor = weights
        return ((1 - weight) * ends[0] + weight * ends[1]) * factor

    def fine_step_ui(self, band, fine, temp, vdd, fcw):
        """K, the phase change in UI per reference cycle per fine LSB, at a code."""
        step = self.fit_at(temp).fine_step(band) * (1 + self.supply_sensitivity * (vdd - self.vdd))
        period = self.period(band, fine, temp, vdd)
        return fcw * step / period

    def to_dict(self):
        def fit(f):
            return {"t0": f.t0, "a_band": f.a_band, "a_fine": f.a_fine, "a_cross": f.a_cross}
        return {"corner": self.corner, "vdd": self.vdd, "temperatures": list(self.temperatures),
                "fits": [fit(self.cold), fit(self.hot)], "supply_sensitivity": self.supply_sensitivity,
                "source": self.source, "points": self.points, "noise": self.noise}

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data, where="table"):
        if not isinstance(data, dict):
            raise ValueError(f"{where}: not a JSON object")
        missing = [key for key in ("corner", "vdd", "temperatures", "fits", "supply_sensitivity", "source")
                   if key not in data]
        if missing:
            raise ValueError(f"{where}: missing {', '.join(missing)}")
        fits = data["fits"]
        temps = data["temperatures"]
        if not (isinstance(fits, list) and len(fits) == 2 and isinstance(temps, list) and len(temps) == 2):
            raise ValueError(f"{where}: needs two fits and two temperatures")
        try:
            return cls(corner=str(data["corner"]), cold=_fit_from(fits[0], where), hot=_fit_from(fits[1], where),
                       supply_sensitivity=float(data["supply_sensitivity"]), vdd=float(data["vdd"]),
                       source=data["source"], temperatures=(float(temps[0]), float(temps[1])),
                       points=data.get("points", {}), noise=data.get("noise", {}))
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{where}: {exc}") from exc

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not valid JSON ({exc})") from exc
        return cls.from_dict(data, str(path))


# HEADER EDITS

def header_at(header, temp=None, vdd=None):
    """The corner header with its .temp line and its vdd parameter replaced."""
    text = header
    if temp is not None:
        text, count = re.subn(r"^\s*\.temp\s+\S+.*$", f".temp {temp:g}", text, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"header has {count} .temp lines, expected one")
    if vdd is not None:
        pattern = r"^(\s*\.param\s+(?:.*\s)?vdd\s*=\s*)([-+0-9.eE]+)"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)}{vdd:.6g}", text, flags=re.M | re.I)
        if count != 1:
            raise spice.SimulationError(f"header sets vdd {count} times, expected once")
    return text


def base_header(corner):
    """The corner's own header, without any change this module made before."""
    return spice.corner_header(corner)


# MEASUREMENT

def _measure(job):
    """One ring transient in its own process, with the edited header passed through the environment.

    Each code is measured in both REF states, inside a phase and clear of its edges, and its
    frequency is the mean of the two, which is what the loop sees over a reference period. A code
    that runs alone and finds no operating point runs again after the first code of its run, which
    has always started, at the step of the two.
    """
    codes, first, folder, corner, header, temp = job
    Path(folder).mkdir(parents=True, exist_ok=True)
    header_path = Path(folder) / "header.sp"
    header_path.write_text(header)
    os.environ["SIGNOFF_HEADER"] = str(header_path.resolve())
    try:
        return _both_states(codes, folder, corner, temp)
    except spice.SimulationError as exc:
        if len(codes) > 1 or codes[0] == first or "operating point" not in str(exc):
            raise
    return _both_states([first] + list(codes), Path(folder) / "after_first", corner, temp)[-1:]


def _both_states(codes, folder, corner, temp):
    # The lines are held through their source resistance rather than kit buffers, since no line
    # switches while a code is measured, and REF is held and toggled once after each code.
    # A ring slower than its rough line runs again on a stretched line, but at the rough line's
    # step: at a step 1.56 times longer the deck stopped 18 ps in with "Timestep too small".
    # A ring off its line can stop there at the line's own step too, at the slowest code, so a
    # deck that stops so runs once more at half the step.
    estimate = osc.estimate_at(corner, temp)
    step = osc.step_for(codes, estimate)
    try:
        found, _ = osc.held_frequencies(codes, folder, corner, estimate, osc.RANGE_MARGIN, both=codes,
                                        drive="source", max_step=step, **osc.COARSE_GUIDE)
    except spice.SimulationError as exc:
        if "Timestep too small" not in str(exc):
            raise
        found, _ = osc.held_frequencies(codes, Path(folder) / "half_step", corner, estimate, osc.RANGE_MARGIN,
                                        both=codes, drive="source", max_step=step / 2, **osc.COARSE_GUIDE)
    return [float(osc.both_states(states)) for states in found]


def code_folder(code):
    return f"b{code[0]}f{code[1]}"


def supply_temperature(corner_temp):
    """The temperature end nearest the corner's own, at which the supply step is measured."""
    return min(TEMPERATURES, key=lambda t: abs(t - corner_temp))


def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.M | re.I)
    if len(found) != 1:
        raise spice.SimulationError(f"header has {len(found)} .temp lines, expected one")
    return float(found[0])


def build(corner, folder, source, workers=None):
    """Measure the ring at both temperature ends and at a lowered supply, and fit the table.

    Runs under signoff take the header and netlist from the environment; other runs take the kit
    corner's own. Returns the table and the CPU seconds of the simulations.
    """
    folder = Path(folder)
    header = base_header(corner)
    vdd = osc.supply_of(header)
    corner_temp = corner_temperature(header)
    droop_temp = supply_temperature(corner_temp)

    # One deck a code at the temperature ends, so each runs at a sixtieth of its own period rather
    # than of the fastest code's. The supply step keeps one deck through its codes, because at low
    # supply the operating point failed at band 16 and band 31 alone at tt, and the switch from the
    # first code at the coarser step failed at ss.
    supply = (SUPPLY_CODES, SUPPLY_CODES[0], str(folder / "supply_low"), corner,
              header_at(header, temp=droop_temp, vdd=vdd - DROOP), droop_temp)
    jobs = [supply] + [([code], TUNING[0], str(folder / f"temp{int(t)}" / code_folder(code)), corner,
                        header_at(header, temp=t), t) for t in TEMPERATURES for code in TUNING]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ProcessPoolExecutor(max_workers=workers or spice.slot_count(),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        found = list(pool.map(_measure, jobs))
    results = [sum(found[1 + index * len(TUNING):1 + (index + 1) * len(TUNING)], [])
               for index in range(len(TEMPERATURES))]
    results.append(found[0])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    fits = [osc.fit(TUNING, freqs) for freqs in results[:2]]
    at_end = dict(zip(TUNING, results[TEMPERATURES.index(droop_temp)]))
    nominal, low = [at_end[code] for code in SUPPLY_CODES], results[2]
    sensitivity = float(np.mean([(f_nom / f_low - 1) / -DROOP for f_nom, f_low in zip(nominal, low)]))
    points = {f"{t:g}": [[b, f, hz] for (b, f), hz in zip(TUNING, freqs)]
              for t, freqs in zip(TEMPERATURES, results[:2])}
    points["supply"] = {"temp": droop_temp, "low_vdd": vdd - DROOP,
                        "codes": [[b, f, hz_nom, hz_low] for (b, f), hz_nom, hz_low in zip(SUPPLY_CODES, nominal, low)]}
    points["fit_error"] = [osc.fit_error(fit, TUNING, freqs) for fit, freqs in zip(fits, results[:2])]
    table = OscTable(corner=corner, cold=fits[0], hot=fits[1], supply_sensitivity=sensitivity, vdd=vdd,
                     source=source, points=points)
    return table, cpu


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kayra.model.tables")
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("build", help="measure the ring at a corner and write its table")
    make.add_argument("--corner", required=True, choices=sorted(spice.MODEL_FILES))
    make.add_argument("--out", required=True)
    make.add_argument("--work", help="run folder (default build/model/tables/CORNER)")
    args = parser.parse_args(argv)

    work = Path(args.work or spice.ROOT / "build" / "model" / "tables" / args.corner)
    if os.environ.get("SIGNOFF_HEADER"):
        mode = "signoff header and netlist"
    else:
        mode = "kit corner header, spice/ netlists and the kit buffer converted from the kit's cell netlist"
    source = (f"python3 -m kayra.model.tables build --corner {args.corner} --out {args.out}; "
              f"ring transients on transistors (schematic, {mode}) at {TEMPERATURES[0]:g} and "
              f"{TEMPERATURES[1]:g} C, supply step of {DROOP * 1e3:.0f} mV")
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    table, cpu = build(args.corner, work, source + f"; run started {started}")
    table.save(args.out)
    print(f"table = {args.out}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
