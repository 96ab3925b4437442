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
from pathlib import Path

import numpy as np

from kayra import osc, spice

TEMPERATURES = (0.0, 105.0)
# Both sides of the 7|8 carry and every band up to 4, where the band step grows fastest, keep the
# bands between within 0.25% of the osc bench's walk of every band in the CI run (fine 0 and 255,
# every corner and both ends). The 15|16 carry was left to the residue, at about 0.08 CPU minutes
# a code.
BANDS = (0, 1, 2, 3, 4, 7, 8, 16, osc.BANDS)
FINES = (0, osc.FINE_MAX)
CODES = [(band, fine) for band in BANDS for fine in FINES]
TOGGLED = ((0, 0), (osc.BANDS, osc.FINE_MAX))     # measured in both REF states, as the osc bench does
DROOPS = (0.020, 0.035)         # V below the corner's supply
SUPPLY_CODES = [(0, osc.FINE_MAX), (16, 0), (osc.BANDS, 0)]    # from CODES, so the nominal walk is shared
SUPPLY_RANGE = (-0.05, 0.07)    # V below the corner's supply over which the stretch must rise
RESIDUES = np.linspace(0.0, 0.25, 251)
FORM = "band lines"


def popcount(band):
    return bin(int(band)).count("1")


# RING AT ONE TEMPERATURE

class BandLines:
    """The ring's period over the codes at one temperature and the corner's supply.

    Each band has a line over the fine code, given by its period at fine 0 and the change from
    there to FINE_MAX.
    """

    def __init__(self, starts, spans):
        self.starts = tuple(float(x) for x in starts)
        self.spans = tuple(float(x) for x in spans)
        if len(self.starts) != osc.BANDS + 1 or len(self.spans) != osc.BANDS + 1:
            raise ValueError(f"need a line for each of the {osc.BANDS + 1} bands")

    def period(self, band, fine):
        return self.starts[band] + self.spans[band] * fine / osc.FINE_MAX

    def frequency(self, band, fine):
        return 1.0 / self.period(band, fine)

    def fine_step(self, band):
        """Period change per fine code in the band, in s (K before scaling to UI)."""
        return self.spans[band] / osc.FINE_MAX

    def band_step(self, band=16, fine=128):
        """Fine codes of this band worth the step to the next band at a fine code (H of that boundary)."""
        if not 0 <= band < osc.BANDS:
            raise ValueError(f"band {band} has no band above it")
        return (self.period(band + 1, fine) - self.period(band, fine)) / self.fine_step(band)

    def codes_for(self, freq_hz):
        """(band, fine) for a frequency: the band whose fine code lies nearest mid-scale."""
        target = 1.0 / freq_hz
        best = None
        for band in range(osc.BANDS + 1):
            fine = round((target - self.starts[band]) / self.fine_step(band))
            if 0 <= fine <= osc.FINE_MAX and (best is None or abs(fine - 128) < abs(best[1] - 128)):
                best = (band, fine)
        if best is None:
            raise ValueError(f"{freq_hz / 1e9:.3f} GHz is outside the tuning range")
        return best


def interpolated_lines(bands, lines, residue):
    """Period at fine 0 and at FINE_MAX of every band, linear between the measured bands.

    The bands are placed at b - residue * popcount(b), their load in unit cells, because each cell
    engaged loses the residue its plate wire left on the node while it was off. A band step that
    carries several bits is therefore longer than one that sets bit 0.
    """
    place = np.array([b - residue * popcount(b) for b in bands])
    every = np.arange(osc.BANDS + 1)
    at = every - residue * np.array([popcount(b) for b in every])
    lines = np.asarray(lines, dtype=float)
    return np.interp(at, place, lines[:, 0]), np.interp(at, place, lines[:, 1])


def residue_of(bands, lines, residues=RESIDUES):
    """The residue that makes the measured bands' slopes over the placed band code smoothest."""
    bands = np.asarray(bands)
    lines = np.asarray(lines, dtype=float)
    if len(bands) < 4:
        raise ValueError("a residue needs at least four measured bands")
    counts = np.array([popcount(b) for b in bands])
    roughness = []
    for residue in residues:
        place = bands - residue * counts
        slopes = np.diff(lines, axis=0) / np.diff(place)[:, None]
        roughness.append(float(np.sum(np.diff(slopes, axis=0) ** 2)))
    return float(residues[int(np.argmin(roughness))])


# SUPPLY

def droop_terms(depths, stretches):
    """Linear and square terms of the period's stretch against the drop below the corner's supply.

    The stretch is taken as zero at the corner's supply and passes through the two measured depths,
    so a shallow droop follows the curvature the two depths show.
    """
    (d1, d2), (s1, s2) = depths, stretches
    if not (0 < d1 < d2):
        raise ValueError(f"droop depths {depths} must be positive and rising")
    square = (s2 / d2 - s1 / d1) / (d2 - d1)
    return s1 / d1 - square * d1, square


# TABLE

class OscTable:
    """Each measured band's period line at the two temperature ends of one corner, and the droop stretch."""

    def __init__(self, corner, vdd, source, bands=None, lines=None, residues=(0.0, 0.0), droop=None,
                 temperatures=TEMPERATURES, points=None, noise=None, cold=None, hot=None, supply_sensitivity=None):
        self.corner = str(corner)
        self.vdd = float(vdd)
        self.source = source
        self.temperatures = tuple(float(t) for t in temperatures)
        self.points = {} if points is None else points
        self.noise = {} if noise is None else noise
        if not (isinstance(source, str) and source.strip()):
            raise ValueError("a table must name the run that made it")
        if not (math.isfinite(self.vdd) and 0.3 < self.vdd < 1.2):
            raise ValueError(f"supply {self.vdd} V is not plausible")
        if len(self.temperatures) != 2 or not self.temperatures[1] > self.temperatures[0]:
            raise ValueError("temperature ends out of order")

        # a table made from period-linear fits, as the settling run's behavioural ring is
        if cold is not None or hot is not None or supply_sensitivity is not None:
            if cold is None or hot is None or supply_sensitivity is None or lines is not None or droop is not None:
                raise ValueError("a table from fits needs the cold and hot fits and a supply sensitivity, "
                                 "and nothing else")
            bands, lines, residues, droop = _from_fits(cold, hot, supply_sensitivity)
        if bands is None or lines is None or droop is None:
            raise ValueError("a table needs its bands, their lines and the droop terms")
        self.bands, self.lines, self.residues = _checked_lines(bands, lines, residues)
        self.droop = _checked_droop(droop, self.temperatures)

        self._starts, self._spans = [], []
        for lines_at, residue in zip(self.lines, self.residues):
            starts, ends = interpolated_lines(self.bands, lines_at, residue)
            self._starts.append(tuple(float(x) for x in starts))
            self._spans.append(tuple(float(x) for x in ends - starts))
        self._droop_end = self.temperatures.index(self.droop["temp"])
        self._droop_periods = np.array(self.droop["periods"])
        self._ends = {}

    def _key(self):
        return (self.corner, self.vdd, self.source, self.temperatures, self.bands, self.lines, self.residues,
                json.dumps(self.droop, sort_keys=True))

    def __eq__(self, other):
        return isinstance(other, OscTable) and self._key() == other._key()

    __hash__ = None

    # RING AT A CODE

    def fit_at(self, temp):
        """The band lines interpolated linearly in temperature between the two ends."""
        weight = self._weight(temp)
        return BandLines([(1 - weight) * a + weight * b for a, b in zip(*self._starts)],
                         [(1 - weight) * a + weight * b for a, b in zip(*self._spans)])

    @property
    def cold(self):
        return self.fit_at(self.temperatures[0])

    @property
    def hot(self):
        return self.fit_at(self.temperatures[1])

    def period(self, band, fine, temp, vdd):
        """Ring period in s at a code, temperature and supply."""
        return self.blend(self.ends(band, fine), self.weights(temp, vdd))

    # The cycle model asks for periods up to twice a cycle while the temperature ramps, so it keeps
    # ends() for each code and weights() for each temperature and supply, and blends them itself.

    def ends(self, band, fine):
        """Period in s at a code at the cold and hot end, and the code's droop terms."""
        if not (0 <= band <= osc.BANDS and 0 <= fine <= osc.FINE_MAX):
            raise ValueError(f"code band {band} fine {fine} is outside the banks")
        found = self._ends.get((band, fine))
        if found is None:
            share = fine / osc.FINE_MAX
            cold = self._starts[0][band] + self._spans[0][band] * share
            hot = self._starts[1][band] + self._spans[1][band] * share
            nominal = (cold, hot)[self._droop_end]
            linear = float(np.interp(nominal, self._droop_periods, self.droop["linear"]))
            square = float(np.interp(nominal, self._droop_periods, self.droop["square"]))
            found = self._ends[(band, fine)] = (cold, hot, linear, square)
        return found

    def _weight(self, temp):
        low, high = self.temperatures
        if not (math.isfinite(temp) and low - 1e-9 <= temp <= high + 1e-9):
            raise ValueError(f"temperature {temp} C is outside {low} to {high} C")
        return (temp - low) / (high - low)

    def weights(self, temp, vdd):
        """The hot end's weight at a temperature, and the supply's drop below the corner's and its square."""
        if not math.isfinite(vdd):
            raise ValueError(f"supply {vdd} V is not a number")
        drop = self.vdd - vdd
        return self._weight(temp), drop, drop * drop

    @staticmethod
    def blend(ends, weights):
        weight, drop, square = weights
        return ((1 - weight) * ends[0] + weight * ends[1]) * (1 + ends[2] * drop + ends[3] * square)

    def stretch(self, band, fine, vdd):
        """Relative period change at a code from the corner's supply to vdd."""
        _, _, linear, square = self.ends(band, fine)
        drop = self.vdd - vdd
        return linear * drop + square * drop * drop

    @property
    def supply_sensitivity(self):
        """Relative period change per volt over the deeper droop, mean over the codes measured (negative)."""
        depth = max(DROOPS)
        return -float(np.mean([linear + square * depth
                               for linear, square in zip(self.droop["linear"], self.droop["square"])]))

    def fine_step_ui(self, band, fine, temp, vdd, fcw):
        """K, the phase change in UI per reference cycle per fine LSB, at a code."""
        step = self.fit_at(temp).fine_step(band) * (1 + self.stretch(band, fine, vdd))
        return fcw * step / self.period(band, fine, temp, vdd)

    def scaled(self, factor, source):
        """The same table with every period stretched by a factor."""
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"scale factor must be finite and positive, got {factor!r}")
        droop = dict(self.droop, periods=[p * factor for p in self.droop["periods"]])
        return OscTable(self.corner, self.vdd, source, self.bands, np.asarray(self.lines) * factor, self.residues,
                        droop, self.temperatures)

    # SAVED FORM

    def to_dict(self):
        return {"form": FORM, "corner": self.corner, "vdd": self.vdd, "temperatures": list(self.temperatures),
                "bands": list(self.bands), "lines": [[list(pair) for pair in end] for end in self.lines],
                "residues": list(self.residues), "droop": self.droop, "source": self.source,
                "points": self.points, "noise": self.noise}

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data, where="table"):
        if not isinstance(data, dict):
            raise ValueError(f"{where}: not a JSON object")
        # the former form held one period-linear fit at each end and one linear supply sensitivity
        former = "fits" in data
        needed = ("fits", "supply_sensitivity") if former else ("form", "bands", "lines", "residues", "droop")
        missing = [key for key in ("corner", "vdd", "temperatures", "source") + needed if key not in data]
        if missing:
            raise ValueError(f"{where}: missing {', '.join(missing)}")
        if not former and data["form"] != FORM:
            raise ValueError(f"{where}: form {data['form']!r} is not {FORM!r}")
        temps = data["temperatures"]
        if not (isinstance(temps, list) and len(temps) == 2):
            raise ValueError(f"{where}: needs two temperatures")
        common = {"corner": data["corner"], "vdd": float(data["vdd"]), "source": data["source"],
                  "temperatures": (float(temps[0]), float(temps[1])), "points": data.get("points", {}),
                  "noise": data.get("noise", {})}
        try:
            if former:
                fits = data["fits"]
                if not (isinstance(fits, list) and len(fits) == 2):
                    raise ValueError("needs two fits")
                return cls(cold=_fit_from(fits[0]), hot=_fit_from(fits[1]),
                           supply_sensitivity=float(data["supply_sensitivity"]), **common)
            return cls(bands=data["bands"], lines=data["lines"], residues=data["residues"], droop=data["droop"],
                       **common)
        except (TypeError, ValueError, KeyError) as exc:
            raise ValueError(f"{where}: {exc}") from exc

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not valid JSON ({exc})") from exc
        return cls.from_dict(data, str(path))


def _fit_from(values):
    try:
        fit = osc.OscFit(**{name: float(values[name]) for name in ("t0", "a_band", "a_fine", "a_cross")})
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"fit needs t0, a_band, a_fine and a_cross ({exc})") from exc
    if not all(math.isfinite(x) for x in (fit.t0, fit.a_band, fit.a_fine, fit.a_cross)):
        raise ValueError("non-finite fit coefficient")
    return fit


def _from_fits(cold, hot, sensitivity):
    """Bands, lines, residues and droop terms of a table that follows two period-linear fits exactly."""
    if not (math.isfinite(sensitivity) and -20 < sensitivity < 0):
        raise ValueError(f"supply sensitivity {sensitivity} per V must be negative and finite")
    bands = list(range(osc.BANDS + 1))
    lines = [[[fit.period(b, 0), fit.period(b, osc.FINE_MAX)] for b in bands] for fit in (cold, hot)]
    droop = {"temp": TEMPERATURES[0], "periods": [cold.period(16, 128)], "linear": [-sensitivity], "square": [0.0]}
    return bands, lines, (0.0, 0.0), droop


def _checked_lines(bands, lines, residues):
    bands = tuple(int(b) for b in bands)
    if len(bands) < 2 or bands[0] != 0 or bands[-1] != osc.BANDS or any(b >= c for b, c in zip(bands, bands[1:])):
        raise ValueError(f"measured bands {bands} must rise from 0 to {osc.BANDS}")
    lines = np.asarray(lines, dtype=float)
    if lines.shape != (2, len(bands), 2):
        raise ValueError(f"need a period at fine 0 and {osc.FINE_MAX} of each of {len(bands)} bands at both ends")
    if not np.all(np.isfinite(lines)) or np.any(lines <= 0) or np.any(lines > 1e-8):
        raise ValueError("periods must be finite, positive and below 10 ns")
    if np.any(lines[:, :, 1] <= lines[:, :, 0]):
        raise ValueError("the period must grow with the fine code in every band")
    if np.any(np.diff(lines, axis=1) <= 0):
        raise ValueError("the period must grow with the band code")
    residues = tuple(float(r) for r in residues)
    if len(residues) != 2 or not all(math.isfinite(r) and 0 <= r < 0.5 for r in residues):
        raise ValueError(f"residues {residues} must be two numbers from 0 to below half a unit cell")
    return bands, tuple(tuple((float(a), float(b)) for a, b in end) for end in lines), residues


def _checked_droop(droop, temperatures):
    try:
        temp = float(droop["temp"])
        periods = [float(p) for p in droop["periods"]]
        linear = [float(x) for x in droop["linear"]]
        square = [float(x) for x in droop["square"]]
    except (KeyError, TypeError, ValueError) as exc:
        raise ValueError(f"droop needs its temperature, periods, linear and square terms ({exc})") from exc
    if temp not in temperatures:
        raise ValueError(f"droop taken at {temp} C, not at a temperature end")
    if not (len(periods) == len(linear) == len(square) >= 1):
        raise ValueError("droop needs one linear and one square term for each period")
    values = periods + linear + square
    if not all(math.isfinite(x) for x in values) or min(periods) <= 0 or np.any(np.diff(periods) <= 0):
        raise ValueError("droop periods must be finite, positive and rising")
    for a, b in zip(linear, square):
        if not all(a + 2 * b * drop > 0 for drop in SUPPLY_RANGE):
            raise ValueError(f"the period must stretch as the supply falls from {-SUPPLY_RANGE[0] * 1e3:.0f} mV "
                             f"above to {SUPPLY_RANGE[1] * 1e3:.0f} mV below (terms {a:.4g} and {b:.4g})")
    return {"temp": temp, "periods": periods, "linear": linear, "square": square}


def between_errors(table, measured, vdd=None):
    """(relative error, temperature, band, fine) of each measured code against the table, worst first.

    measured holds {temperature: [[band, fine, Hz], ...]}, at the corner's supply unless vdd is given.
    """
    vdd = table.vdd if vdd is None else vdd
    errors = []
    for temp, codes in measured.items():
        for band, fine, freq in codes:
            if not (math.isfinite(freq) and freq > 0):
                raise ValueError(f"measured frequency {freq!r} at band {band} fine {fine}")
            errors.append((table.period(int(band), int(fine), float(temp), vdd) * freq - 1.0, float(temp),
                           int(band), int(fine)))
    if not errors:
        raise ValueError("no code measured between the bands")
    return sorted(errors, key=lambda error: -abs(error[0]))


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

def _walk(job):
    """One held walk in its own process, with the edited header passed through the environment."""
    codes, toggled, folder, corner, header, estimate = job
    Path(folder).mkdir(parents=True, exist_ok=True)
    header_path = Path(folder) / "header.sp"
    header_path.write_text(header)
    os.environ["SIGNOFF_HEADER"] = str(header_path.resolve())
    return osc.walk_part(codes, folder, corner, estimate, toggled)


def supply_temperature(corner_temp):
    """The temperature end nearest the corner's own, at which the droop is measured."""
    return min(TEMPERATURES, key=lambda t: abs(t - corner_temp))


def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.M | re.I)
    if len(found) != 1:
        raise spice.SimulationError(f"header has {len(found)} .temp lines, expected one")
    return float(found[0])


def walk_jobs(codes, toggled, folder, corner, header, estimate):
    return [(part, toggled, str(Path(folder) / f"part{index}"), corner, header, estimate)
            for index, part in enumerate(osc.walk_parts(codes, estimate))]


def build(corner, folder, source, check=(), workers=None):
    """Measure the ring's band lines at both temperature ends and its droop at two depths, and make the table.

    The codes in `check` are measured in the same walks at both ends, and in one walk of their own
    at the corner's temperature when that is not an end; table.points["check"] holds them. Runs
    under signoff take the header and netlist from the environment; other runs take the kit
    corner's own. Returns the table and the CPU seconds of the simulations.
    """
    folder = Path(folder)
    header = base_header(corner)
    vdd = osc.supply_of(header)
    corner_temp = corner_temperature(header)
    droop_temp = supply_temperature(corner_temp)
    check = sorted({(int(b), int(f)) for b, f in check} - set(CODES))

    # Each end walks its codes band by band in parts of at most 1.5 times in period, each at a
    # fiftieth of its fastest period. A droop walk keeps its three codes in one deck from the
    # fastest, because at low supply the operating point failed at band 16 and band 31 alone at tt,
    # and measures each in both REF states.
    groups = {}
    for temp in TEMPERATURES:
        groups[f"{temp:g}"] = walk_jobs(CODES + check, TOGGLED, folder / f"temp{temp:g}", corner,
                                        header_at(header, temp=temp), osc.estimate_at(corner, temp))
    if check and corner_temp not in TEMPERATURES:
        groups["check"] = walk_jobs(check, (check[0], check[-1]), folder / f"check{corner_temp:g}", corner,
                                    header, osc.estimate_at(corner, corner_temp))
    for depth in DROOPS:
        slower = osc.estimate_at(corner, droop_temp).scaled(1 + 2.5 * depth)
        groups[f"droop{depth * 1e3:.0f}"] = [(SUPPLY_CODES, SUPPLY_CODES, str(folder / f"droop{depth * 1e3:.0f}mV"),
                                             corner, header_at(header, temp=droop_temp, vdd=vdd - depth), slower)]
    jobs = [(name, job) for name, group in groups.items() for job in group]
    jobs.sort(key=lambda item: -osc.walk_cost(item[1][0], item[1][5]))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ProcessPoolExecutor(max_workers=workers or spice.slot_count(),
                             mp_context=multiprocessing.get_context("fork")) as pool:
        found = list(pool.map(_walk, [job for _, job in jobs]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    parts = {name: [] for name in groups}
    for (name, _), result in zip(jobs, found):
        parts[name].append(result)
    means = {name: osc.walk_means(results) for name, results in parts.items() if not name.startswith("droop")}

    # band lines and residues
    lines = [[[1 / means[f"{t:g}"][(b, f)] for f in FINES] for b in BANDS] for t in TEMPERATURES]
    residues = [residue_of(BANDS, end) for end in lines]

    # droop at two depths against the same codes at the corner's supply
    nominal = means[f"{droop_temp:g}"]
    stretches = {code: [] for code in SUPPLY_CODES}
    for depth in DROOPS:
        low = {code: osc.both_states(states) for part in parts[f"droop{depth * 1e3:.0f}"]
               for code, states in part.items()}
        for code in SUPPLY_CODES:
            stretches[code].append(nominal[code] / low[code] - 1)
    order = sorted(SUPPLY_CODES, key=lambda code: 1 / nominal[code])
    terms = [droop_terms(DROOPS, stretches[code]) for code in order]
    droop = {"temp": droop_temp, "periods": [1 / nominal[code] for code in order],
             "linear": [a for a, _ in terms], "square": [b for _, b in terms]}

    points = {"droop": {"temp": droop_temp, "depths": list(DROOPS),
                        "codes": [[b, f, 1 / nominal[(b, f)], *stretches[(b, f)]] for b, f in order]}}
    if check:
        points["check"] = {f"{t:g}": [[b, f, means[f"{t:g}"][(b, f)]] for b, f in check] for t in TEMPERATURES}
        if "check" in means:
            points["check"][f"{corner_temp:g}"] = [[b, f, means["check"][(b, f)]] for b, f in check]
    points["walks"] = {name: len(group) for name, group in groups.items()}
    table = OscTable(corner=corner, vdd=vdd, source=source, bands=BANDS, lines=lines, residues=residues,
                     droop=droop, points=points)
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
        mode = "kit corner header and spice/ netlists"
    source = (f"python3 -m kayra.model.tables build --corner {args.corner} --out {args.out}; "
              f"held ring walks on transistors (schematic, {mode}) of bands "
              f"{', '.join(str(b) for b in BANDS)} at fine 0 and {osc.FINE_MAX}, at {TEMPERATURES[0]:g} and "
              f"{TEMPERATURES[1]:g} C, droops of {' and '.join(f'{d * 1e3:.0f}' for d in DROOPS)} mV")
    started = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    table, cpu = build(args.corner, work, source + f"; run started {started}")
    table.save(args.out)
    print(f"table = {args.out}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
