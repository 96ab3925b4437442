from collections import namedtuple

WORD_BITS = 11
COUNT_MODULO = 32
WRAP = 2**32
E_LIMIT = 127 * 80      # 1/80 UI
LOCK_OFFSET = 4         # 0.05 UI in 1/80 UI
M0 = 2                  # t0 rises from REF to CKR with REF before the retimer's decision (three flops)

Fields = namedtuple("Fields", "q s P r")
Reading = namedtuple("Reading", "F C m c_ref N")


def _integer(name, value, low, high):
    if type(value) is int and low <= value <= high:
        return value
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


def m_rule(F, C, P, M0=M0):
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


def aligned_r80(n, F, preset_ui=0, preset_tenths=0):
    """R80 set on the aligning edge: the F = 1|2 boundary nearest V + 0.05 UI + the preset.

    R80 is 16 modulo 80, so e80 in lock alternates between +4 and -4 whatever F is on the
    aligning edge. The preset is whole UI and tenths, as in its register.
    """
    _integer("N", n, 0, WRAP - 1)
    _integer("F", F, 0, 9)
    _integer("preset_ui", preset_ui, -128, 127)
    _integer("preset_tenths", preset_tenths, 0, 9)
    total = F + preset_tenths
    steps = preset_ui + (2 if total >= 17 else 1 if total >= 7 else 0)
    return (80 * (n + steps) + 16) % WRAP


def e80(r80, n, F):
    """Phase error R - V - 0.05 UI in 1/80 UI, from 32-bit wrapping registers, saturated at 127 UI."""
    _integer("r80", r80, 0, WRAP - 1)
    raw = (r80 - phase_v80(n, F) - LOCK_OFFSET) % WRAP
    if raw >= WRAP // 2:
        raw -= WRAP
    return max(-E_LIMIT, min(E_LIMIT, raw))


def read(word, n_last, fcw_int, M0=M0):
    """Items of one cycle from a read-out word: F, C, m, c_ref and the unwrapped N."""
    q, s, P, r = fields(word)
    F = fraction_from_samples(s)
    C = count_c(r, q)
    m = m_rule(F, C, P, M0)
    c_ref = count_at_reference(C, m)
    return Reading(F, C, m, c_ref, unwrap_step(n_last, c_ref, fcw_int))


# ENCODER

def samples_for_fraction(F):
    """Bubble-free sampler word s[4:0] that reads as F tenths."""
    _integer("F", F, 0, 9)
    slot = (F + 5) % 10
    ones = slot + 1 if slot < 5 else 9 - slot
    x = (1 << ones) - 1 if slot < 5 else ((1 << ones) - 1) << (5 - ones)
    return x ^ 0b01010


def retimer_late(F, metastable_pick=None):
    """Whether CKR comes one oscillator cycle later (m = M0 + 1) for a reference edge at F.

    For F = 4 to 8 the retimer may decide either way; metastable_pick gives that outcome,
    and when it is None the decision follows the nominal threshold between F = 4 and 5.
    """
    _integer("F", F, 0, 9)
    if 4 <= F <= 8 and metastable_pick is not None:
        return bool(metastable_pick)
    return F >= 5


def encode(count_at_ref, F, late, M0=M0):
    """Read-out word o[10:0] for a reference edge after count_at_ref t0 rising edges, at F tenths.

    The count at CKR is C = count_at_ref + m, q is its least bit, r = (C + q) / 2 and P is the
    parity of the count at the reference edge.
    """
    _integer("count_at_ref", count_at_ref, 0, WRAP - 1)
    _integer("M0", M0, 0, 6)
    s = samples_for_fraction(F)
    m = M0 + (1 if late else 0)
    C = (count_at_ref + m) % COUNT_MODULO
    q = C & 1
    r = ((C + q) // 2) % 16
    P = count_at_ref & 1
    return q | s << 1 | P << 6 | r << 7
