import math
from collections import namedtuple

import numpy as np

from kayra import readout

F_REF = 250e6
T_REF = 1 / F_REF
TENTHS = 10
METASTABLE = ("nominal", "random")

# Offsets of one reference cycle, drawn by a noise source: extra ring phase over the cycle in UI,
# the reference edge's time error at the samplers, and the samplers' own decision offset, in s.
Draw = namedtuple("Draw", "ring_ui reference_s sampler_s")
QUIET = Draw(0.0, 0.0, 0.0)


# PHASE DIGITISATION

def tdc_quantise(value, res):
    """out = res * floor(in / res)."""
    if not (res > 0 and math.isfinite(res) and math.isfinite(value)):
        raise ValueError("quantiser input and resolution must be finite, resolution positive")
    return res * math.floor(value / res)


def digitised_phase(phase_ui, period, fcw):
    """Oscillator phase as the read-out reports it: count by the floor, fraction by the quantiser.

    The fraction is the time since the last rising edge of t0, quantised in tenths of the ring
    period, normalised by T_ref and scaled by FCW. In lock FCW T_osc = T_ref and it reads F/10.
    """
    count = math.floor(phase_ui)
    elapsed = (phase_ui - count) * period
    return count + fcw * tdc_quantise(elapsed, period / TENTHS) / T_REF


def tenths(phase_ui, period):
    """F, the samplers' fraction of the ring period since the last rising edge of t0."""
    if not period > 0:
        raise ValueError("the ring period must be positive")
    res = period / TENTHS
    elapsed = (phase_ui - math.floor(phase_ui)) * period
    # the quantiser's floor itself, since res * k / res rounds back to k for k up to 10
    return min(math.floor(elapsed / res), TENTHS - 1)


_WORDS = {}
NOMINAL_LATE = tuple(readout.retimer_late(F) for F in range(TENTHS))


def words(M0):
    """Read-out word of every count modulo 32, fraction and retimer decision, for one M0."""
    if M0 not in _WORDS:
        _WORDS[M0] = tuple(readout.encode(count, F, late, M0) for count in range(readout.COUNT_MODULO)
                           for F in range(TENTHS) for late in (False, True))
    return _WORDS[M0]


# PLANT

class Plant:
    """The ring's phase in oscillator cycles, advanced one reference period at a time."""

    def __init__(self, table, temp, vdd, phase_ui=0.0, M0=readout.M0, seed=1, metastable="nominal", noise=None,
                 codes=(16, 128)):
        if metastable not in METASTABLE:
            raise ValueError(f"metastable must be one of {METASTABLE}, got {metastable!r}")
        if not (math.isfinite(phase_ui) and phase_ui >= 0):
            raise ValueError("starting phase must be finite and not negative")
        self.table = table
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.M0 = M0
        self.metastable = metastable
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.phase_ui = float(phase_ui)
        self.time = 0.0
        self.cycle = 0
        self.codes = tuple(codes)
        self.words = words(M0)
        self._ends = {}
        self._weights_at = None
        self._draw = self._next_draw()
        self._sample()

    def _next_draw(self):
        return self.noise.draw() if self.noise is not None else QUIET

    def _sample(self, period=None):
        """What the samplers, the parity flop and the retimer take at this reference edge."""
        if period is None:
            period = self.period(self.codes)
        self.current_period = period
        draw = self._draw
        at_reference = self.phase_ui + draw.reference_s / period
        self.count = math.floor(at_reference)
        self.F_true = tenths(at_reference, period)
        if draw.sampler_s:
            self.F = tenths(at_reference + draw.sampler_s / period, period)
        else:
            self.F = self.F_true
        # the retimer decides on the ring's own phase, not on the samplers' word
        if self.metastable == "random":
            self.late = readout.retimer_late(self.F_true, bool(self.random.integers(2)))
        else:
            self.late = NOMINAL_LATE[self.F_true]

    def period(self, codes):
        if self._weights_at != (self.temp, self.vdd):
            self._weights = self.table.weights(self.temp, self.vdd)
            self._weights_at = (self.temp, self.vdd)
        try:
            ends = self._ends[codes]
        except (KeyError, TypeError):
            ends = self.table.ends(*codes)
            if type(codes) is tuple:
                self._ends[codes] = ends
        return self.table.blend(ends, self._weights)

    def word(self):
        """Read-out word o[10:0] for the current reference edge."""
        return self.words[((self.count & 31) * TENTHS + self.F) * 2 + self.late]

    def ckr_phase(self):
        """Ring phase at CKR: the (M0 + 1/2)th or (M0 + 3/2)th falling edge of t0 after the count."""
        return self.count + self.M0 + (1 if self.late else 0) + 0.5

    def advance(self, codes_before, codes_after, temp=None, vdd=None):
        """One reference period on, the codes switching from before to after at CKR."""
        if temp is not None:
            self.temp = float(temp)
        if vdd is not None:
            self.vdd = float(vdd)
        before = self.period(codes_before)
        after = before if codes_after == codes_before else self.period(codes_after)
        ckr = self.ckr_phase()
        to_ckr = (ckr - self.phase_ui) * before
        if not 0 < to_ckr < T_REF:
            raise ValueError(f"CKR falls {to_ckr * 1e9:.3f} ns after the reference edge, outside one period")
        self.phase_ui = ckr + (T_REF - to_ckr) / after + self._draw.ring_ui
        self.time += T_REF
        self.cycle += 1
        self.codes = tuple(codes_after)
        self._draw = self._next_draw()
        self._sample(after)
        return self.phase_ui

    def digitised(self, fcw):
        """The book's digitised phase at this edge, for the phase record."""
        return digitised_phase(self.phase_ui, self.period(self.codes), fcw)
