from collections import namedtuple

WORD_BITS = 11
COUNT_MODULO = 32
WRAP = 2**32
E_LIMIT = 127 * 80      # 1/80 UI
LOCK_OFFSET = 4         # 0.05 UI in 1/80 UI

Fields = namedtuple("Fields", "q s P r")
Reading = namedtuple("Reading", "F C m c_ref N")


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer, got {type(value).__name__}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return value


def fields(word):
    """Split a read-out word o[10:0] into q, s[4:0], P and r[3:0]."""
    _integer("word", word, 0, 2**WORD_BITS - 1)
    return Fields(q=word & 1, s=(word >> 1) & 0x1F, P=(word >> 6) & 1, r=(word >> 7) & 0xF)


def fraction_from_samples(s):
    """F in tenths from the sampler bits s[4:0] (bit k is ring node pk), bubble tolerant."""
    _integer("s", s, 0, 31)
    x = s ^ 0b01010     # odd nodes inverted
    ones = bin(x).count("1")
    slot = ones - 1 if x & 1 else 9 - ones
    return (slot + 5) % 10


def decode_f(word):
    return fraction_from_samples(fields(word).s)


def count_c(r, q):
    """Count of t0 rising edges at CKR, C = 2r - q mod 32."""
    _integer("r", r, 0, 15)
    _integer("q", q, 0, 1)
    return (2 * r - q) % COUNT_MODULO


def m_rule(F, C, P, M0=1):
    """Retimer delay in oscillator cycles between the reference edge and CKR."""
    _integer("F", F, 0, 9)
    _integer("C", C, 0, COUNT_MODULO - 1)
    _integer("P", P, 0, 1)
    _integer("M0", M0, 0, 6)
    if 4 <= F <= 8:
        return M0 if (C - M0) % 2 == P else M0 + 1
    return M0 if F <= 4 else M0 + 1


def count_at_reference(C, m):
    _integer("C", C, 0, COUNT_MODULO - 1)
    _integer("m", m, 0, 7)
    return (C - m) % COUNT_MODULO


def unwrap_step(n_last, c_ref, fcw_int):
    """N[k] = N[k-1] + d, with d = c_ref - N[k-1] mod 32 taken inside FCWint - 16 to FCWint + 15."""
    _integer("n_last", n_last, 0, WRAP - 1)
    _integer("c_ref", c_ref, 0, COUNT_MODULO - 1)
    _integer("fcw_int", fcw_int, 0, 31)
    low = fcw_int - 16
    d = low + (c_ref - n_last - low) % COUNT_MODULO
    return (n_last + d) % WRAP


def accumulate(r80, fcw16):
    """Reference phase after one cycle, R80 + 5 FCW16, wrapping at 32 bits."""
    _integer("r80", r80, 0, WRAP - 1)
    _integer("fcw16", fcw16, 0, 511)
    return (r80 + 5 * fcw16) % WRAP


def phase_v80(n, F):
    _integer("N", n, 0, WRAP - 1)
    _integer("F", F, 0, 9)
    return (80 * n + 8 * F) % WRAP


def aligned_r80(n, F, preset_phase):
    """R80 set on the aligning edge so that e80 equals the preset phase."""
    _integer("preset_phase", preset_phase, -32768, 32767)
    return (phase_v80(n, F) + LOCK_OFFSET + preset_phase) % WRAP


def e80(r80, n, F):
    """Phase error R - V - 0.05 UI in 1/80 UI, from 32-bit wrapping registers, saturated at 127 UI."""
    _integer("r80", r80, 0, WRAP - 1)
    raw = (r80 - phase_v80(n, F) - LOCK_OFFSET) % WRAP
    if raw >= WRAP // 2:
        raw -= WRAP
    return max(-E_LIMIT, min(E_LIMIT, raw))


def read(word, n_last, fcw_int, M0=1):
    """Items of one cycle from a read-out word: F, C, m, c_ref and the unwrapped N."""
    q, s, P, r = fields(word)
    F = fraction_from_samples(s)
    C = count_c(r, q)
    m = m_rule(F, C, P, M0)
    c_ref = count_at_reference(C, m)
    return Reading(F, C, m, c_ref, unwrap_step(n_last, c_ref, fcw_int))
