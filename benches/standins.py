
from dataclasses import dataclass

import numpy as np

from kayra import measure, osc, spice

TWO_PI = "6.283185307179586"

# A supply ramp lets every latch settle from zero; a step start from uic took 24 Newton iterations
# a step for the first 100 ps of the whole top, and stopped one read-out slice at ff.
SUPPLY = "Vdd vdd 0 PWL(0 0 50p {vdd})"

REF_EDGE = 30e-12
PAD_C = 50e-15        # pad and ESD capacitance of a clock input pin


def reference_pulse(start, period, edge=REF_EDGE):
    """A square REF source wave starting at `start`."""
    return f"PULSE(0 {{vdd}} {start:.4e} {edge:.1e} {edge:.1e} {period / 2 - edge:.4e} {period:.4e})"


def reference_pin(start, period, edge=REF_EDGE):
    """The reference from 50 ohm with its edges into the pad of ref_in."""
    return ["* REFERENCE PIN"] + spice.driven_pin("ref", "ref_in", reference_pulse(start, period, edge), 50.0, PAD_C)


# Ring codes that each bench measures at its corner before fitting the tuning
TUNING = [(band, fine) for band in (0, 8, 16, 24, 31) for fine in (0, 255)]


@dataclass(frozen=True)
class RingShape:
    """Edge shape of the ring nodes, from the ring's bench at the same corner."""

    rise_ps: float        # 20-80% edge of a ring node
    tap_delay_ps: float   # p0 falling to t0 rising
    tap_rise_ps: float    # 20-80% edge of t0
    drive_ohm: float = 300.0


def sharpness(edge_ps, period_ps):
    """A for which tanh(A sin(2 pi phi)) has the given 20-80% edge."""
    if not 0 < edge_ps < 0.3 * period_ps:
        raise ValueError(f"edge of {edge_ps} ps does not fit a {period_ps} ps period")
    return float(np.arctanh(0.6) / np.sin(np.pi * edge_ps / period_ps))


def ring_lines(shape, period_ps, phase0, period_expr=None, vdd="vdd"):
    """A phase integrator with its five nodes p0..p4 and tap t0.

    v(phi) counts oscillator cycles. With period_expr the period follows the code lines,
    otherwise it is fixed at period_ps. Node k changes at phi = k/10, odd nodes inverted.
    """
    period = period_expr or f"{period_ps * 1e-12:.6e}"
    a_node = sharpness(shape.rise_ps, period_ps)
    a_tap = sharpness(shape.tap_rise_ps, period_ps)
    tap = 0.5 + shape.tap_delay_ps / period_ps
    lines = [
        "* BEHAVIOURAL RING",
        f"Bphi 0 phi I = 1/({period})",
        "Cphi phi 0 1",
        "Rphi phi 0 1e15",
    ]
    for k in range(5):
        sign = "-" if k % 2 else "+"
        lines.append(f"Bp{k} p{k}_src 0 V = {vdd}/2*(1{sign}tanh({a_node:.4f}*sin({TWO_PI}*(v(phi)-{k / 10:.3f}))))")
        lines.append(f"Rp{k} p{k}_src p{k} {shape.drive_ohm}")
    lines.append(f"Bt0 t0_src 0 V = {vdd}/2*(1+tanh({a_tap:.4f}*sin({TWO_PI}*(v(phi)-{tap:.5f}))))")
    lines.append(f"Rt0 t0_src t0 {shape.drive_ohm / 3}")
    return lines, {"phi": phase0}


def line_weights(levels_of, codes, count):
    """Weight of each line in the code, solved from the line levels of every code.

    levels_of(code) lists the levels of the code's lines; a code that is not the weighted sum of
    its levels (a decoder that is not linear) raises.
    """
    levels = np.array([[float(level) for level in levels_of(code)] for code in codes])
    if levels.ndim != 2 or levels.shape[1] != count:
        raise ValueError(f"the code has {levels.shape[-1] if levels.ndim == 2 else 0} lines, expected {count}")
    weights, *_ = np.linalg.lstsq(levels, np.asarray(codes, dtype=float), rcond=None)
    if not np.allclose(levels @ weights, codes, atol=1e-6):
        raise ValueError("the code is not a weighted sum of its line levels")
    return [float(np.round(weight, 6)) for weight in weights]


def code_weights(band_count, fine_count):
    """Band and fine line weights of the ring's own code, as osc.line_levels sets the lines."""
    band = line_weights(lambda code: osc.line_levels(code, 0)[:band_count], range(osc.BANDS + 1), band_count)
    fine = line_weights(lambda code: osc.line_levels(0, code)[band_count:], range(osc.FINE_MAX + 1), fine_count)
    return band, fine


def code_period_expr(fit, band_nodes, fine_nodes, vdd="vdd"):
    """Period of the fitted ring as a B-source expression of the code lines."""
    band_weights, fine_weights = code_weights(len(band_nodes), len(fine_nodes))
    band = "+".join(f"{w:g}*v({node})" for w, node in zip(band_weights, band_nodes))
    fine = "+".join(f"{w:g}*v({node})" for w, node in zip(fine_weights, fine_nodes))
    b = f"(({band})/{vdd})"
    f = f"(({fine})/{vdd})"
    return (f"({fit.t0:.6e}+{fit.a_band:.6e}*{b}+{fit.a_fine:.6e}*{f}"
            f"+{getattr(fit, 'a_cross', 0.0):.6e}*{b}*{f})")


def tap_delay(waves, vdd, start):
    """p0 falling to t0 rising, mean over the waveform after start."""
    falls = measure.crossings(waves["time"], waves["p0"], vdd / 2, "fall")
    rises = measure.crossings(waves["time"], waves["t0"], vdd / 2, "rise")
    delays = [rises[rises > t][0] - t for t in falls if t > start and np.any(rises > t)]
    if not delays:
        raise spice.SimulationError("no p0 fall followed by a t0 rise")
    return float(np.mean(delays))


# DECODED PHASE AGAINST THE WAVEFORM

def oscillator_phase(t0_rises, edge):
    """Oscillator cycles (t0 rising edges) up to a time, with the fraction since the last one."""
    before = t0_rises[t0_rises <= edge]
    if len(before) < 2:
        raise spice.SimulationError("too few t0 edges before the reference edge")
    period = np.median(np.diff(t0_rises))
    return len(before) + (edge - before[-1]) / period


def phase_errors(decoded, truth):
    """Distance of each decoded phase from the waveform's, after the common whole-cycle offset.

    A slipped count shows as about one cycle; the tenths quantiser alone stays under 0.2.
    """
    difference = np.asarray(decoded, dtype=float) - np.asarray(truth, dtype=float)
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise ValueError("no finite phases to compare")
    return np.abs(difference - np.median(np.round(difference)))
