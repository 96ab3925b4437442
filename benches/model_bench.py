import argparse
import math
import multiprocessing
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kayra import osc, spice  # noqa: E402
from kayra.model import cycle, figures, noise, tables  # noqa: E402

F_TARGET = 4.0e9
FCW_JITTER = 16
JITTER_CORNER = "ss"
CASE_PRIORITY = "short"      # each case takes about a minute of CPU or less
SOURCES_USED = ("period", "white_var_s2", "flicker_g2", "receiver_sigma_s", "sampler_sigma_s")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value, comment):
    print(f"# {comment}")
    print(f"{name} = {value}")
    sys.stdout.flush()


# BLOCKS

# Codes between the table's bands, measured in the table's own walks at both ends and at the
# corner's temperature. Band 5, fine 77 is the code the five-code fit missed by 3.2% at tt.
CHECK_CODES = [(5, 77), (6, 200), (12, 128), (15, 30), (24, 160)]
CHECK_LIMIT = 0.01


def measure_blocks(corner, folder):
    source = (f"benches/model_bench.py at corner {corner}, held ring walks on transistors (schematic) "
              f"through the run's header and netlist")
    table, simulated = tables.build(corner, folder / "tables", source, check=CHECK_CODES)
    table.save(folder / "table.json")
    for temp, residue in zip(table.temperatures, table.residues):
        lines = table.fit_at(temp)
        steps = [lines.band_step(band, 128) for band in range(osc.BANDS)]
        print(f"# ring at {temp:g} C (schematic): {1e-9 / lines.period(31, 255):.3f} to "
              f"{1e-9 / lines.period(0, 0):.3f} GHz, fine step {lines.fine_step(0) * 1e15:.1f} fs at band 0 and "
              f"{lines.fine_step(31) * 1e15:.1f} fs at band 31, H at fine 128 from {min(steps):.1f} to "
              f"{max(steps):.1f} fine codes, bands {', '.join(map(str, table.bands))} measured, residue "
              f"{residue:.3f} unit cells")
    droop = table.points["droop"]
    for band, fine, period, *stretches in droop["codes"]:
        print(f"# droop at band {band} fine {fine}, {droop['temp']:g} C (schematic): "
              + ", ".join(f"{depth * 1e3:.0f} mV {100 * stretch:.3f}%" for depth, stretch in zip(droop["depths"],
                                                                                               stretches))
              + f", so 10 mV {100 * table.stretch(band, fine, table.vdd - 0.010):.3f}% in the table")
    print(f"# period supply sensitivity over 35 mV (schematic): {table.supply_sensitivity * 100:.1f} % per V, "
          f"{-table.supply_sensitivity * table.vdd:.2f} %/% of supply")
    check_between(table)
    print(f"# table and check simulations used {simulated:.0f} s of CPU in {sum(table.points['walks'].values())} "
          "walks")
    return table


def check_between(table):
    """The table against the codes measured between its bands; one past CHECK_LIMIT fails the bench."""
    errors = tables.between_errors(table, table.points.get("check", {}))
    error, temp, band, fine = errors[0]
    temps = sorted({item[1] for item in errors})
    print(f"# check between bands (schematic against the table): worst error {100 * error:+.2f}% of the period "
          f"at band {band} fine {fine}, {temp:g} C, over {len(errors)} codes at "
          f"{', '.join(f'{t:g}' for t in temps)} C")
    if abs(error) > CHECK_LIMIT:
        raise ValueError(f"the table misses band {band} fine {fine} at {temp:g} C by {100 * error:+.2f}% of the "
                         f"period, past {100 * CHECK_LIMIT:.0f}%")
    return errors


def measure_noise(corner, table, folder):
    header = spice.corner_header(corner)
    fit = table.fit_at(tables.corner_temperature(header))
    code = fit.codes_for(F_TARGET)
    found = noise.measure_sources(code, fit.period(*code), folder / "noise", header=header)
    table.noise.update(found)
    table.save(folder / "table.json")
    period = found["period"]
    print(f"# noise at band {code[0]} fine {code[1]}, {1e-9 / period:.3f} GHz (schematic): "
          f"ring period jitter {math.sqrt(found['white_var_s2']) * 1e15:.1f} fs rms from white noise, "
          f"flicker g^2 {found['flicker_g2']:.3e}, receiver {found['receiver_sigma_s'] * 1e15:.0f} fs, "
          f"samplers {found['sampler_sigma_s'] * 1e15:.0f} fs, ISF fit residual {found['isf_fit_rms_s'] * 1e15:.1f} fs "
          f"over {noise.KICKS} kicks of {noise.KICK_CHARGE * 1e15:.1f} fC")
    return found


# MODEL ROWS

class Pool:
    """Model cases spread over one process a slot, submitted longest first.

    Each case computes inside a slot of its own, so the cases and every bench's ngspice runs
    together keep to one process a core.
    """

    def __init__(self, workers=None):
        workers = workers or spice.slot_count()
        self.executor = ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork"))

    def submit(self, function, *args):
        return self.executor.submit(spice.call_in_slot, CASE_PRIORITY, function, *args)

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


def submit_all(pool, table, temp, found, jitter):
    jobs = {}
    for fcw in figures.FCW_ENDS:
        jobs[("ramp", fcw)] = pool.submit(figures.task_ramp, table, fcw)
        jobs[("hop", fcw)] = pool.submit(figures.task_hop_ramp, table, fcw)
    first = [FCW_JITTER] + list(figures.SWEEP_FCWS)
    for fcw in first + [fcw for fcw in figures.FCW_RANGE if fcw not in first]:
        jobs[("loop", fcw)] = pool.submit(figures.task_loop, table, fcw, temp, found, fcw in figures.SWEEP_FCWS,
                                          jitter and fcw == FCW_JITTER, fcw == FCW_JITTER)
    for fcw in figures.FCW_ENDS:
        jobs[("long", fcw)] = pool.submit(figures.task_droop, table, fcw, temp, figures.LONG_DROOP,
                                          figures.LONG_DROOP_LENGTH, figures.LONG_WINDOW)
    for fcw in figures.FCW_ENDS:
        for depth in figures.DROOPS:
            jobs[("droop", fcw, depth)] = pool.submit(figures.task_droop, table, fcw, temp, depth,
                                                      figures.DROOP_LENGTH, figures.MAKEUP_WINDOW)
    for fcw in figures.FCW_RANGE:
        for end in table.temperatures:
            jobs[("lock", fcw, end)] = pool.submit(figures.task_lock, table, fcw, end)
    return jobs


def loop_rows(jobs):
    rows = [jobs[("loop", fcw)].result() for fcw in figures.FCW_RANGE]
    for row in rows:
        print(f"#   FCW {row['fcw']}: band {row['codes'][0]} fine {row['codes'][1]}, K {row['k']:.5f}, "
              f"in-lock wander {row['sigma']:.4f} UI, scale {row['scale']:.4f} ({100 * row['scale_spread']:.1f}% rms "
              f"over {figures.WANDER_DECISIONS} decisions after it converged {row['converged']} decisions from "
              f"lock), {row['bandwidth'] / 1e6:.2f} MHz, {row['margin']:.1f} deg")
    low = min(row["bandwidth"] for row in rows) / 1e6
    high = max(row["bandwidth"] for row in rows) / 1e6
    margin = min(row["margin"] for row in rows)
    comment = ("model: z-domain loop from the controller's calibrated KP and KI, the in-lock scale its LMS reached, "
               "the table's K at the codes it chose and the quantiser gain at the in-lock wander, FCW 10 to 20, "
               f"the scale the mean of {figures.WANDER_DECISIONS} LMS decisions after it converged (from "
               f"{figures.CONVERGE_MIN} decisions after lock, the first at which the means of the last two "
               f"{figures.CONVERGE_WINDOW} agreed within {100 * figures.CONVERGE_TOLERANCE:.2f}%)")
    figure("bw_min_mhz", f"{low:.3f}", comment)
    figure("bw_max_mhz", f"{high:.3f}", comment)
    figure("pm_min_deg", f"{margin:.2f}", comment)

    errors = {}
    for row in rows:
        if "sweep" not in row:
            continue
        sweep = row["sweep"]
        points = ", ".join(f"{f / 1e6:.2f} {abs(g):.3f}" for f, g in zip(sweep["frequencies"], sweep["gains"]))
        crossing = "none in the sweep" if sweep["swept"] is None else f"{sweep['swept'] / 1e6:.2f} MHz"
        errors[row["fcw"]] = 100 * (sweep["fitted"] / row["bandwidth"] - 1)
        print(f"#   swept at FCW {row['fcw']}: fitted loop -3 dB at {sweep['fitted'] / 1e6:.2f} MHz with "
              f"{sweep['margin']:.1f} deg against the figure's {row['bandwidth'] / 1e6:.2f} MHz and "
              f"{row['margin']:.1f} deg, first fall through -3 dB {crossing}, modulation "
              f"{sweep['amplitude_s'] * 1e15:.0f} fs (MHz and |H|: {points})")
    if not errors:
        raise ValueError("no swept check came back from the loop cases")
    where = max(errors, key=lambda fcw: abs(errors[fcw]))
    figure("bw_check_pct", f"{errors[where]:.1f}",
           "model: -3 dB point of the loop fitted to the sweep against the z-domain figure, the larger miss of FCW "
           f"{' and '.join(str(fcw) for fcw in errors)} (at FCW {where}), reference phase modulated at a third of "
           "the in-lock wander in the cycle model, the scale held at the figure's")
    return rows


def lock_rows(jobs, table):
    found = {(fcw, end): jobs[("lock", fcw, end)].result() for fcw in figures.FCW_RANGE for end in table.temperatures}
    where = max(found, key=found.get)
    worst = found[where]
    limit_us = figures.LOCK_LIMIT / 250
    if math.isinf(worst):
        worst_us, note = limit_us, f"no lock within the {limit_us:.0f} us run at FCW {where[0]}, {where[1]:g} C; figure is the run's length"
    else:
        worst_us, note = worst * 1e6, f"worst at FCW {where[0]}, {where[1]:g} C"
    figure("lock_time_us", f"{worst_us:.2f}",
           f"model: cycle model from reset through calibration to lock, FCW 10 to 20 at 0 and 105 C; {note}")


def ramp_rows(jobs):
    plain = [jobs[("ramp", fcw)].result() for fcw in figures.FCW_ENDS]
    hop = [jobs[("hop", fcw)].result() for fcw in figures.FCW_ENDS]
    for fcw, (peak, lol, hops) in zip(figures.FCW_ENDS, plain):
        print(f"#   FCW {fcw}: ramp from calibration, peak {peak:.3f} UI, {lol} loss-of-lock, {hops} hops")
    for fcw, (peak, lol, hops, band, fine, word) in zip(figures.FCW_ENDS, hop):
        print(f"#   FCW {fcw}: ramp at FCW {word:g} from band {band} fine {fine}, peak {peak:.3f} UI, "
              f"{lol} loss-of-lock, {hops} hops")
    comment = ("model: cycle model locked at 0 C after start-up calibration, 0 to 105 C over 1 ms and back, "
               "worst of FCW 10, 15, 20")
    figure("ramp_phase_ui", f"{max(row[0] for row in plain):.3f}", comment)
    figure("ramp_lol", f"{max(row[1] for row in plain)}", comment)
    comment = ("model: the same ramp from the calibrated gains, at the command word nearest each of FCW 10, 15, 20 "
               "at which a band locks with its fine code a tenth of the range from the end the drift runs toward")
    figure("hop_ramp_phase_ui", f"{max(row[0] for row in hop):.3f}", comment)
    figure("hop_ramp_lol", f"{max(row[1] for row in hop)}", comment)
    figure("hop_ramp_hops", f"{min(row[2] for row in hop)}", comment + ", least hops")


def droop_rows(jobs):
    shares = {(fcw, depth): jobs[("droop", fcw, depth)].result() for fcw in figures.FCW_ENDS for depth in figures.DROOPS}
    where = max(shares, key=shares.get)
    figure("adaptive_makeup_pct", f"{shares[where]:.2f}",
           "model: adaptive mode, droops of 10, 20 and 35 mV for 1 us, share of lost cycles made up "
           f"within 5 us, worst of FCW 10, 15, 20 (at FCW {where[0]}, {where[1] * 1e3:.0f} mV)")
    long = {fcw: jobs[("long", fcw)].result() for fcw in figures.FCW_ENDS}
    where = max(long, key=long.get)
    figure("adaptive_makeup_long_pct", f"{long[where]:.2f}",
           f"model: adaptive mode, a {figures.LONG_DROOP * 1e3:.0f} mV droop for 10 us, share made up "
           f"within 500 us, worst of FCW 10, 15, 20 (at FCW {where})")


def jitter_rows(rows):
    found = next(row for row in rows if row["fcw"] == FCW_JITTER)["jitter"]
    total, floor = found["all"]["jitter"], found["none"]["jitter"]
    alone = {name: found[name]["jitter"] for name in noise.SOURCE_NAMES}
    added = {name: max(value**2 - floor**2, 0.0) for name, value in alone.items()}
    spread = sum(added.values()) or 1.0
    print("#   breakdown with the in-lock scale held at the figure's:")
    print(f"#   no device noise (quantiser, sigma-delta and probe only): {floor * 1e12:.3f} ps rms")
    for name, value in alone.items():
        print(f"#   {name} alone: {value * 1e12:.3f} ps rms, {100 * added[name] / spread:.0f}% of the power "
              "the device sources add over that floor")
    print(f"#   every source with the sigma-delta held off (truncated fine code): "
          f"{found['no_sigma_delta']['jitter'] * 1e12:.3f} ps rms")
    print(f"#   every source with the probe held off: {found['no_probe']['jitter'] * 1e12:.3f} ps rms")
    figure("jitter_ps", f"{total * 1e12:.3f}",
           "model: an estimate from simulated sensitivities and device noise (ring ISF from charge kicks, "
           ".noise at the cycle's bias points, receiver and sampler threshold .noise) with sampler quantisation, "
           f"cycle model at FCW {FCW_JITTER} with the probe and LMS running after the scale settled, 10 kHz to 100 MHz")
    return found["all"]


def spur_rows(rows, stretch=None):
    if stretch is None:
        stretch = next(row for row in rows if row["fcw"] == FCW_JITTER)["spur"]
    reference, probe = stretch["spur"], stretch["probe"]
    print(f"#   sideband at 250 MHz offset (reference): {reference:.2f} dBc")
    print(f"#   sideband at {figures.PROBE_FREQUENCY / 1e6:.3f} MHz offset (the loop-gain probe): {probe:.2f} dBc")
    which = "the probe's" if probe > reference else "the reference's"
    figure("spur_dbc", f"{max(reference, probe):.2f}",
           "model: the larger sideband of the reference (250 MHz offset) and the loop-gain probe (the reference "
           f"over 64), here {which}, from the ring's phase path through every REF and CKR edge, cycle model locked "
           f"at FCW {FCW_JITTER} with the device noise, after the scale settled")


# BENCH

def saved_blocks(path):
    """A table and noise sources saved by an earlier run of this bench, for its model rows alone."""
    table = tables.OscTable.load(path)
    missing = [name for name in SOURCES_USED if name not in table.noise]
    if missing:
        raise ValueError(f"{path}: the saved table holds no {', '.join(missing)} from the noise decks")
    print(f"# table and noise sources from {path}, not simulated again: {table.source}")
    return table, dict(table.noise)


def bench(corner, folder, saved=None):
    started = cpu_seconds()
    if saved is None:
        table = measure_blocks(corner, folder)
        found = measure_noise(corner, table, folder)
    else:
        table, found = saved_blocks(saved)
        if table.corner != corner:
            raise ValueError(f"{saved}: the table is for corner {table.corner}, not {corner}")
    print(f"# block simulations and fits took {cpu_seconds() - started:.0f} s of CPU")
    rows_started = cpu_seconds()

    cycle.controller_class()
    temp = tables.corner_temperature(spice.corner_header(corner))
    pool = Pool()
    try:
        jobs = submit_all(pool, table, temp, found, corner == JITTER_CORNER)
        rows = loop_rows(jobs)
        lock_rows(jobs, table)
        ramp_rows(jobs)
        droop_rows(jobs)
        stretch = jitter_rows(rows) if corner == JITTER_CORNER else None
        spur_rows(rows, stretch)
    finally:
        pool.close()
    print(f"# cycle model cases took {cpu_seconds() - rows_started:.0f} s of CPU")
    print(f"# model bench CPU in all, its own and its simulators', from the process")
    print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: ring tables, noise sources and the cycle model rows")
    parser.add_argument("--table", type=Path, help="rows only, from the table.json of an earlier run at the corner")
    arguments = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / "bench" / corner))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench(corner, folder, arguments.table)
    except (spice.SimulationError, RuntimeError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
