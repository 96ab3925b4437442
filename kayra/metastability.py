import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kayra import spice

F_CLK = 5.0e9
F_REF = 250e6
SECONDS_PER_YEAR = 365.25 * 24 * 3600
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}

CLK_EDGE = 15e-12     # tap inverter input edge
REF_EDGE = 30e-12     # receiver input edge
# One warm-up edge moved the fitted tau by 4.4% at tt, so the flops keep two edges to settle.
WARMUP_EDGES = 2      # falling clk edges before the one under test
SOURCE_LOAD = 10e-15  # wire and gate of the stage before each driver
FLOPS = 3             # retimer flops on the falling clock edges
COARSE_JOBS = 7       # coarse sweep runs at once
COARSE = np.arange(-60e-12, 40.1e-12, 10e-12)   # data edge offsets that bracket the decision point


class MetastabilityError(RuntimeError):
    pass


# FIT

def fit_regeneration(offsets, delays, captured, growth=5e-12, floor=1e-20):
    """Fit delay = t0 - tau*ln|offset - decision| over the delays that grew.

    offsets are data edge times against the clock edge, delays the clock-to-output delays
    (ignored where captured is false), captured marks the samples that took the new value.
    The new value must be taken on the early side of the decision point.
    Returns tau, t0, the decision point, the aperture and the points used.
    """
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    if not (offsets.shape == delays.shape == captured.shape) or offsets.ndim != 1:
        raise MetastabilityError("offsets, delays and captured must be 1-D arrays of one length")
    if not np.all(np.isfinite(offsets)):
        raise MetastabilityError("non-finite offset")
    if np.any(captured & ~np.isfinite(delays)):
        raise MetastabilityError("a captured sample has no delay")
    if not captured.any() or captured.all():
        raise MetastabilityError("the offsets do not bracket the decision point")

    early = offsets[captured].max()
    late = offsets[~captured].min()
    if early >= late:
        raise MetastabilityError("captured samples are not all earlier than the missed ones")
    decision = 0.5 * (early + late)

    distance = decision - offsets[captured]
    delay = delays[captured]
    nominal = delay[np.argmax(distance)]
    grown = (delay > nominal + growth) & (distance > floor)
    if grown.sum() < 3:
        raise MetastabilityError(f"only {grown.sum()} delays grew by {growth:.1e} s; need 3")

    x = np.log(distance[grown])
    y = delay[grown]
    slope, t0 = np.polyfit(x, y, 1)
    tau = -slope
    if not tau > 0:
        raise MetastabilityError(f"delay does not grow toward the decision point (tau {tau:.3e} s)")
    residual = y - (t0 + slope * x)

    # delay > t exactly when |dt| < exp((t0 - t)/tau), on either side of the decision point
    aperture = 2.0 * math.exp(t0 / tau)
    return {
        "tau": tau,
        "t0": t0,
        "decision": decision,
        "aperture": aperture,
        "nominal": nominal,
        "points": int(grown.sum()),
        "rms_error": float(np.sqrt(np.mean(residual ** 2))),
    }


def setup_time(offsets, delays, captured, push=0.1):
    """Latest data arrival before the clock edge whose delay is within push of the nominal delay."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    captured = np.asarray(captured, dtype=bool)
    if not (offsets.shape == delays.shape == captured.shape) or not np.all(np.isfinite(offsets)):
        raise MetastabilityError("offsets must be finite and match delays and captured")
    if not captured.any():
        raise MetastabilityError("no captured sample")
    order = np.argsort(offsets)
    offsets, delays, captured = offsets[order], delays[order], captured[order]
    nominal = delays[captured][0]
    good = captured & (delays <= nominal * (1 + push))
    if not good.any():
        raise MetastabilityError("no sample within the push-out limit")
    return -offsets[good].max()


def mtbf_years(tau, aperture, t_res, f_clk=F_CLK, f_ref=F_REF, flops=FLOPS):
    """MTBF in years of a chain of flops on one clock, each with the first flop's constants.

    The first flop fails to resolve within t_res at a rate A*exp(-t_res/tau)*f_clk*f_ref, which
    for two flops gives exp(t_res/tau) / (A*f_clk*f_ref). A late flop hands the next one an edge
    at a delay t after its clock with a density (A/tau)*exp(-t/tau) a second, and that flop fails
    when the edge falls within the A*exp(-t_res/tau) it leaves, so each flop beyond the second
    multiplies the rate by (A/tau)*exp(-t_res/tau).
    """
    values = (tau, aperture, t_res, f_clk, f_ref)
    if not all(math.isfinite(value) for value in values):
        raise MetastabilityError("tau, aperture, resolution time and frequencies must be finite")
    if tau <= 0 or aperture <= 0 or f_clk <= 0 or f_ref <= 0:
        raise MetastabilityError("tau, aperture and frequencies must be positive")
    if isinstance(flops, bool) or not isinstance(flops, int) or flops < 2:
        raise MetastabilityError(f"a synchroniser has at least two flops, got {flops!r}")
    log_rate = (math.log(aperture * f_clk * f_ref) - t_res / tau
                + (flops - 2) * (math.log(aperture / tau) - t_res / tau))
    log_years = -log_rate - math.log(SECONDS_PER_YEAR)
    if log_years > 700:
        return math.inf
    return math.exp(log_years)


# SIMULATION

def _deck(corner, offset, edge, f_clk, step, warmup=WARMUP_EDGES):
    period = 1.0 / f_clk
    first = 0.1e-9
    test = first + warmup * period
    stop = test + 0.9 * period
    before, after = ("{vdd}", "0") if edge == "rise" else ("0", "{vdd}")
    arrival = test + offset
    clk = (f"pulse(0 {{vdd}} {first - CLK_EDGE / 2:.6e} {CLK_EDGE:.4e} {CLK_EDGE:.4e} "
           f"{period / 2 - CLK_EDGE:.6e} {period:.6e})")
    # the ref driver inverts, so its source moves the other way
    ref = (f"pulse({before} {after} {arrival - REF_EDGE / 2:.15e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
           f"{2 * stop:.4e} {4 * stop:.4e})")
    took_new = "q_end > half" if edge == "rise" else "q_end < half"
    return stop, test, "\n".join([
        "* retimer metastability",
        spice.corner_header(corner),
        spice.netlist_text(["retimer"]),
        ".subckt driver a y vdd vss n=2",
        "N1 y a vss vss nmos_lvt l=20n nfin={n}",
        "N2 y a vdd vdd pmos_lvt l=20n nfin={n}",
        ".ends driver",
        "Vdd vdd 0 {vdd}",
        *spice.driven_pin("clk", "clk_source", clk, load=SOURCE_LOAD),
        "Xclk clk_source clk vdd 0 driver n=4",
        "Cclk_in clk 0 {3e-15*cap_scale}",
        *spice.driven_pin("ref", "ref_source", ref, load=SOURCE_LOAD),
        "Xref ref_source ref vdd 0 driver n=8",
        "Cref_in ref 0 {4e-15*cap_scale}",
        "Xretimer clk ref ckr vdd 0 retimer",
        "Cckr ckr 0 {8e-15*cap_scale}",
        spice.TRANSIENT_OPTIONS,
        f".tran 1e-12 {stop:.6e} 0 {step:.3e}",
        ".control",
        "run",
        "let half = vdd/2",
        f"meas tran clk_edge when v(clk)=half fall={warmup + 1}",
        f"meas tran ref_edge when v(ref)=half {edge}=1",
        f"meas tran q_end find v(xretimer.q1) at={stop - 2e-12:.6e}",
        f"if {took_new}",
        f"meas tran q_edge when v(xretimer.q1)=half {edge}=1 td={test - 0.5 * period:.6e}",
        "end",
        "let tran_end = time[length(time)-1]",
        "print tran_end",
        ".endc",
        ".end",
        "",
    ])


def simulate_offset(corner, offset, folder, edge="rise", f_clk=F_CLK, step=0.25e-12, warmup=WARMUP_EDGES):
    """One run of the first flop with the ref edge at offset from the tested falling clk edge."""
    if edge not in ("rise", "fall"):
        raise MetastabilityError(f"edge must be rise or fall, not {edge!r}")
    if isinstance(warmup, bool) or not isinstance(warmup, int) or warmup < 1:
        raise MetastabilityError(f"at least one warm-up clock edge is needed, got {warmup!r}")
    stop, _, deck = _deck(corner, offset, edge, f_clk, step, warmup)
    log = spice.run(deck, folder, "metastability", stop_ns=stop * 1e9)
    values = spice.figures(log)
    for name in ("clk_edge", "ref_edge", "q_end"):
        if name not in values:
            raise MetastabilityError(f"measure {name} failed at offset {offset:.4e} s")
    vdd = VDD.get(corner)
    if vdd is None:
        vdd = 2 * values["q_end"] if values["q_end"] > 0 else 0.7
    final_high = values["q_end"] > 0.5 * vdd
    took_new = final_high if edge == "rise" else not final_high
    if abs(values["q_end"] - 0.5 * vdd) < 0.25 * vdd:
        raise MetastabilityError(f"first flop still unresolved at the end of the run (offset {offset:.4e} s)")
    delay = math.nan
    if took_new:
        if "q_edge" not in values or not values["q_edge"] > values["clk_edge"]:
            raise MetastabilityError(f"no output edge after the clock edge at offset {offset:.4e} s")
        delay = values["q_edge"] - values["clk_edge"]
    return {"offset": offset, "captured": took_new, "delay": delay,
            "data_lead": values["clk_edge"] - values["ref_edge"]}


def sweep(corner, folder, edge="rise", f_clk=F_CLK, coarse=COARSE, resolution=1e-20, step=0.25e-12,
          warmup=WARMUP_EDGES):
    """Coarse sweep to bracket the decision point, then bisection down to resolution."""
    # the coarse offsets are independent, so they run side by side, each in its own folder
    with ThreadPoolExecutor(max_workers=COARSE_JOBS) as pool:
        samples = list(pool.map(lambda item: simulate_offset(corner, float(item[1]), Path(folder) / f"coarse{item[0]}",
                                                             edge, f_clk, step, warmup), enumerate(coarse)))
    taken = [s["offset"] for s in samples if s["captured"]]
    missed = [s["offset"] for s in samples if not s["captured"]]
    if not taken or not missed:
        raise MetastabilityError("coarse sweep does not bracket the decision point")
    early, late = max(taken), min(missed)
    if early > late:
        raise MetastabilityError("outcome is not monotonic in the coarse sweep")
    while late - early > resolution:
        middle = early + 0.5 * (late - early)
        if middle in (early, late):
            break
        sample = simulate_offset(corner, middle, folder, edge, f_clk, step, warmup)
        samples.append(sample)
        if sample["captured"]:
            early = middle
        else:
            late = middle
    return samples


def measure(corner="tt", folder="metastability", edges=("rise",), f_clk=F_CLK, f_ref=F_REF,
            resolution=1e-20, flops=FLOPS, coarse=COARSE, warmup=WARMUP_EDGES):
    """tau, aperture, resolution time and MTBF of the retimer at one corner.

    Each flop has one clock period less the setup time to resolve before the next samples it.
    The setup is taken from the first flop at ref, whose input stage makes it longer than that
    of the later flops, and every flop is given the first flop's tau and aperture.
    """
    folder = Path(folder)
    fits = {}
    setups = []
    for edge in edges:
        samples = sweep(corner, folder / edge, edge, f_clk, coarse, resolution, warmup=warmup)
        offsets = [s["offset"] for s in samples]
        delays = [s["delay"] for s in samples]
        captured = [s["captured"] for s in samples]
        fits[edge] = fit_regeneration(offsets, delays, captured)
        leads = {s["offset"]: s["data_lead"] for s in samples}
        setup_offset = -setup_time(offsets, delays, captured)
        setups.append(leads[setup_offset])
        nearest = min(leads, key=lambda offset: abs(offset - fits[edge]["decision"]))
        fits[edge]["decision_lead"] = leads[nearest]
        fits[edge]["samples"] = samples
    t_setup = max(setups)
    t_res = 1.0 / f_clk - t_setup
    chains = {count: sum(1.0 / mtbf_years(fit["tau"], fit["aperture"], t_res, f_clk, f_ref, count)
                         for fit in fits.values()) for count in (2, flops)}
    mtbf, two_flops = (math.inf if chains[count] == 0 else 1.0 / chains[count] for count in (flops, 2))
    return {
        "tau": max(fit["tau"] for fit in fits.values()),
        "aperture": sum(fit["aperture"] for fit in fits.values()),
        "t_setup": t_setup,
        "t_res": t_res,
        "mtbf_years": mtbf,
        "mtbf_two_flops_years": two_flops,
        "flops": flops,
        "fits": fits,
    }
