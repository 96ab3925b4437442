import csv
import shutil
import subprocess
from pathlib import Path

import pytest

from kayra import readout

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = Path(__file__).parent / "rtl" / "tb_readout_dump.sv"
CASES = Path(__file__).parent / "cases" / "rtl"
LOGIC = [RTL / name for name in ("kayra_logic.sv", "kayra_registers.sv", "kayra_loop.sv", "kayra_readout.sv",
                                  "kayra_codes.sv", "kayra_watchdog.sv")]


# RTL DUMPS

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    folder = tmp_path_factory.mktemp("readout")
    binary = folder / "dump.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, LOGIC)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return binary


def dump(binary, fcw16):
    out = binary.parent / f"dump_{fcw16}.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+out={out}", f"+fcw16={fcw16}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "PASS tb_readout_dump" in done.stdout, done.stdout + done.stderr
    words, edges = [], []
    for line in out.read_text().splitlines():
        kind, *values = line.split()
        (words if kind == "word" else edges).append([int(value) for value in values])
    return words, edges


@pytest.mark.parametrize("fcw16", [160, 260, 320])
def test_python_copy_matches_rtl(compiled, fcw16):
    words, edges = dump(compiled, fcw16)
    assert len(words) == 4 * 3 * 2048
    for word, n_last, fcw_int, *answers in words:
        expected = []
        for M0 in (1, 2):
            reading = readout.read(word, n_last, fcw_int, M0)
            expected += [reading.F, reading.m, reading.c_ref, reading.N]
        assert answers == expected, f"word {word:03x}, N {n_last}, FCW {fcw_int}"

    # Edge 0 aligns R on the F = 1|2 boundary nearest V + 0.05 UI + preset, the loop runs from edge 1.
    assert len(edges) == 400
    n = r80 = 0
    for k, word, fcw, tenths, F, m, c_ref, rtl_n, rtl_r80, rtl_e80 in edges:
        assert fcw == fcw16
        reading = readout.read(word, n, fcw >> 4)
        assert (F, m, c_ref) == (reading.F, reading.m, reading.c_ref), f"edge {k}"
        if k == 0:
            n = reading.c_ref
            total = reading.F + tenths % 10
            steps = tenths // 10 + (2 if total >= 17 else 1 if total >= 7 else 0)
            r80 = (80 * (n + steps) + 16) % 2**32
        else:
            n = reading.N
            r80 = readout.accumulate(r80, fcw)
        assert (rtl_n, rtl_r80, rtl_e80) == (n, r80, readout.e80(r80, n, reading.F)), f"edge {k}"
    assert rtl_e80 != 0


# KNOWN ANSWERS

def johnson_cases():
    with open(CASES / "johnson_words.csv") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("case", johnson_cases(), ids=lambda case: case["x0_to_x4"])
def test_fraction_of_johnson_and_bubble_words(case):
    x = [int(bit) for bit in case["x0_to_x4"]]
    s = int(case["s4_to_s0"], 2)
    assert [((s >> k) & 1) ^ (k % 2) for k in range(5)] == x
    assert readout.fraction_from_samples(s) == int(case["F"])
    assert readout.decode_f((3 << 7) | (1 << 6) | (s << 1) | 1) == int(case["F"])


def test_fields_of_a_word():
    assert readout.fields(0b1010_1_10010_1) == (1, 0b10010, 1, 0b1010)
    assert readout.fields(0) == (0, 0, 0, 0)
    assert readout.fields(2047) == (1, 31, 1, 15)


def test_count_at_ckr():
    assert readout.count_c(5, 0) == 10
    assert readout.count_c(5, 1) == 9
    assert readout.count_c(0, 1) == 31
    assert readout.count_c(15, 0) == 30
    assert readout.count_c(0, 0) == 0


@pytest.mark.parametrize("F, P, m", [
    (3, 0, 1), (3, 1, 1), (4, 1, 1), (4, 0, 2),
    (5, 1, 1), (5, 0, 2), (8, 1, 1), (8, 0, 2), (9, 0, 2), (9, 1, 2), (0, 1, 1),
])
def test_retimer_delay_rule(F, P, m):
    # C = 10, so C - 1 is odd and agrees with P = 1
    assert readout.m_rule(F, 10, P) == m


def test_retimer_delay_with_m0_two():
    assert readout.m_rule(4, 10, 1, M0=2) == 3
    assert readout.m_rule(4, 10, 0, M0=2) == 2
    assert readout.m_rule(3, 10, 1, M0=2) == 2
    assert readout.m_rule(9, 10, 0, M0=2) == 3


def test_count_at_reference():
    assert readout.count_at_reference(10, 1) == 9
    assert readout.count_at_reference(0, 2) == 30


def test_unwrap_window_edges():
    assert readout.unwrap_step(100, 4, 16) == 100      # d = FCW - 16
    assert readout.unwrap_step(100, 3, 16) == 131      # d = FCW + 15
    assert readout.unwrap_step(1000, 2, 10) == 994     # d = FCW - 16 at FCW 10
    assert readout.unwrap_step(1000, 1, 10) == 1025    # d = FCW + 15 at FCW 10
    assert readout.unwrap_step(2**32 - 16, 4, 20) == 4
    assert readout.unwrap_step(2**32 - 16, 20, 20) == 2**32 - 12


def test_phase_error_offset_and_limits():
    n, F = 1234, 7
    on_v = readout.phase_v80(n, F)
    assert on_v == 80 * 1234 + 56
    assert readout.e80(on_v, n, F) == -4
    assert readout.e80(on_v + 4, n, F) == 0
    assert readout.e80(on_v + 4 + 10160, n, F) == 10160
    assert readout.e80(on_v + 4 + 10161, n, F) == 10160
    assert readout.e80(on_v + 4 - 10161, n, F) == -10160
    assert readout.e80((on_v + 4 + 2**31 - 1) % 2**32, n, F) == 10160
    # V just below the wrap and R just past it
    n = (2**32 - 80) // 80
    assert readout.phase_v80(n, 0) == 2**32 - 96
    assert readout.e80(100, n, 0) == 96 + 100 - 4
    assert readout.e80(readout.phase_v80(n, 0) + 84, n, 0) == 80
    assert readout.accumulate(2**32 - 1, 256) == 1279
    assert readout.aligned_r80(9, 2) == 736
    assert readout.aligned_r80(9, 7) == 816
    assert readout.e80(readout.aligned_r80(9, 0, 2, 5), 9, 0) == 172


@pytest.mark.parametrize("F", range(10))
def test_alignment_puts_lock_on_the_one_two_boundary(F):
    r80 = readout.aligned_r80(40, F)
    assert r80 % 80 == 16
    assert abs(readout.e80(r80, 40, F)) <= 40
    # the phase that reads F = 1 or 2 against that R gives +-0.05 UI, never 0
    n_lock = (r80 - 16) // 80
    assert readout.e80(r80, n_lock, 1) == 4
    assert readout.e80(r80, n_lock, 2) == -4


def test_alignment_rejects_a_preset_out_of_range():
    with pytest.raises(ValueError):
        readout.aligned_r80(9, 2, 0, 10)
    with pytest.raises(ValueError):
        readout.aligned_r80(9, 2, 128, 0)


GARBLED = [
    (readout.fields, (2048,), ValueError),
    (readout.fields, (-1,), ValueError),
    (readout.fields, (3.0,), TypeError),
    (readout.fields, ("5",), TypeError),
    (readout.fields, (True,), TypeError),
    (readout.fields, (None,), TypeError),
    (readout.decode_f, (4096,), ValueError),
    (readout.fraction_from_samples, (32,), ValueError),
    (readout.count_c, (16, 0), ValueError),
    (readout.count_c, (3, 2), ValueError),
    (readout.m_rule, (10, 0, 0), ValueError),
    (readout.m_rule, (4, 32, 0), ValueError),
    (readout.m_rule, (4, 3, 2), ValueError),
    (readout.unwrap_step, (2**32, 0, 16), ValueError),
    (readout.unwrap_step, (0, 32, 16), ValueError),
    (readout.accumulate, (0, 512), ValueError),
    (readout.e80, (0.5, 0, 0), TypeError),
    (readout.read, ([1, 0], 0, 16), TypeError),
]


@pytest.mark.parametrize("function, arguments, error", GARBLED,
                         ids=[f"{function.__name__}{arguments}" for function, arguments, _ in GARBLED])
def test_garbled_input_is_refused(function, arguments, error):
    with pytest.raises(error):
        function(*arguments)


# ENCODER

@pytest.mark.parametrize("F", range(10))
def test_sampler_word_reads_back(F):
    assert readout.fraction_from_samples(readout.samples_for_fraction(F)) == F


def test_sampler_words_are_johnson_codes():
    words = [readout.samples_for_fraction(F) ^ 0b01010 for F in range(10)]
    assert len(set(words)) == 10
    # neighbouring tenths differ in exactly one node
    for a, b in zip(words, words[1:] + words[:1]):
        assert bin(a ^ b).count("1") == 1


@pytest.mark.parametrize("M0", [1, 2])
def test_encode_reads_back_every_phase(M0):
    for count in range(0, 200, 7):
        for F in range(10):
            for pick in (None, 0, 1):
                late = readout.retimer_late(F, pick)
                word = readout.encode(count, F, late, M0)
                reading = readout.read(word, 0, 0, M0)
                assert reading.F == F
                assert reading.m == M0 + int(late)
                assert reading.c_ref == count % 32


def test_encode_known_word():
    # count 5 at the edge, F = 2, early retimer with M0 = 1: C = 6, q = 0, r = 3, P = 1
    word = readout.encode(5, 2, False, 1)
    assert readout.fields(word) == readout.Fields(q=0, s=readout.samples_for_fraction(2), P=1, r=3)


def test_retimer_follows_fraction_outside_its_window():
    assert [readout.retimer_late(F) for F in range(10)] == [False] * 5 + [True] * 5
    assert readout.retimer_late(2, 1) is False and readout.retimer_late(9, 0) is True
    assert readout.retimer_late(6, 0) is False and readout.retimer_late(4, 1) is True


@pytest.mark.parametrize("bad", [(-1, 0), (0, 10), (0, -1), (1.5, 2)])
def test_encode_rejects_bad_input(bad):
    with pytest.raises((ValueError, TypeError)):
        readout.encode(bad[0], bad[1], False)
