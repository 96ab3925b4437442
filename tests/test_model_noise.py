from pathlib import Path

import numpy as np
import pytest

from kayra import spice
from kayra.model import measures, noise

PS = 1e-12
NS = 1e-9
VDD = 0.7
PERIOD = 250 * PS


def ring_wave(delays_at, period=PERIOD, step=0.5 * PS):
    """p0 of a ring whose phase jumps back by delays_at(phase) at each kick time."""
    times = noise.kick_times(period)
    centres = np.array(times) + noise.KICK_WIDTH / 2
    span = times[-1] + (noise.KICK_SPACING + 1) * period
    t = np.arange(0, span, step)
    phase = t / period
    applied = []
    for centre in centres:
        delay = delays_at((centre / period) % 1.0)
        applied.append(delay)
        phase = phase - np.where(t > centre, delay / period, 0.0)
    return t, VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase))), times, np.array(applied)


# IMPULSE SENSITIVITY

def test_kick_response_recovers_delays_and_their_sign():
    def shape(phase):
        return 0.8 * PS * np.sin(2 * np.pi * phase) + 0.3 * PS
    t, p0, times, applied = ring_wave(shape)
    phases, delays, period, residual = noise.kick_response(t, p0, VDD, times, 1.02 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert delays == pytest.approx(applied, abs=0.02 * PS)
    lag = np.concatenate([[0.0], np.cumsum(applied)[:-1]])
    expected = ((np.array(times) + noise.KICK_WIDTH / 2 - lag) / PERIOD) % 1
    assert phases == pytest.approx(expected, abs=1e-3)
    assert residual < 0.05 * PS


def test_kicks_cover_the_cycle():
    phases = sorted((np.array(noise.kick_times(1.0)) % 1.0).round(6))
    assert len(set(phases)) == noise.KICKS
    assert np.max(np.diff(phases)) <= 1.5 / noise.KICKS


def test_kick_response_with_too_few_edges_fails():
    t, p0, times, _ = ring_wave(lambda phase: 0.0)
    with pytest.raises(spice.SimulationError):
        noise.kick_response(t[: len(t) // 3], p0[: len(t) // 3], VDD, times, PERIOD)


def test_kick_source_carries_the_charge():
    line = noise.kick_source([1e-9], charge=2e-15, width=4e-12)
    values = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(i, t) == pytest.approx(2e-15)
    assert line.startswith("Ikick 0 p0 ")      # current into the node


def test_isf_deck_holds_the_reference_and_adds_kicks():
    deck = "x\nVref ref_src 0 PULSE(0 1 1n 30p 30p 2n 4n)\nR1 a b 1\n.control\ntran 1p 1n\n.endc\n"
    import kayra.osc as osc
    original = osc.bench_deck
    osc.bench_deck = lambda *args, **kwargs: deck
    try:
        text, times, stop = noise.isf_deck((16, 128), PERIOD, "", "")
    finally:
        osc.bench_deck = original
    assert "Vref ref_src 0 0\n" in text and "PULSE" not in text
    assert text.index("Ikick") < text.index(".control")
    assert len(times) == noise.KICKS and stop > times[-1]


def test_isf_deck_has_no_time_points_through_reference_edges():
    text, times, stop = noise.isf_deck((16, 128), PERIOD, "* header", "* cells")
    assert "Vref ref_src 0 0\n" in text
    assert "Vguide" not in text and "Ikick" in text


def test_isf_deck_holds_the_code_lines_without_kit_buffers():
    import kayra.osc as osc
    text, _, _ = noise.isf_deck((16, 128), PERIOD, "* header", "* cells")
    assert osc.BUFFER not in text
    for line in osc.LINES:
        assert f"R{line} {line}_src {line} {osc.BUFFER_OUTPUT:g}\n" in text


def test_isf_deck_without_reference_fails():
    import kayra.osc as osc
    original = osc.bench_deck
    osc.bench_deck = lambda *args, **kwargs: "x\n.control\n.endc\n"
    try:
        with pytest.raises(spice.SimulationError):
            noise.isf_deck((16, 128), PERIOD, "", "")
    finally:
        osc.bench_deck = original


# STAGE NOISE

def test_white_and_flicker_fit():
    freqs = np.logspace(3, 10, 36)
    white, flicker = noise.white_and_flicker(freqs, 1.6e-23 + 5e-18 / freqs)
    assert white == pytest.approx(1.6e-23, rel=0.01)
    assert flicker == pytest.approx(5e-18, rel=0.01)


def test_white_and_flicker_rejects_garbage():
    freqs = np.logspace(3, 10, 36)
    psd = 1.6e-23 + 5e-18 / freqs
    psd[4] = np.nan
    with pytest.raises(ValueError):
        noise.white_and_flicker(freqs, psd)
    with pytest.raises(ValueError):
        noise.white_and_flicker(freqs[:20], (1.6e-23 + 5e-18 / freqs)[:20])   # misses the white range


def test_stage_noise_deck_holds_stage_zero():
    text = noise.stage_noise_deck((3, 40), 0.1, 0.5, "* header", "* netlist")
    assert "Vin p4 0 0.100000 ac 1" in text and "Vhold hold 0 0.500000" in text
    assert "Vsense p0 hold 0" in text and "noise v(sense) Vin" in text
    assert "Vb1 b1 0 {vdd}" in text and "Vb2 b2 0 0" in text      # band 3 is 00011
    assert "Vf3 f3 0 {vdd}" in text and "Vf0 f0 0 0" in text     # fine 40 is 8 + one thermometer line


def test_period_jitter_known_answer():
    h = np.full(200, 2e3)           # 2 ps per fC
    w = np.full(200, 1.6e-23)
    assert noise.period_jitter(h, w, PERIOD) == pytest.approx(5 * 0.8e-23 * 4e6 * PERIOD)
    assert noise.period_jitter(2 * h, w, PERIOD) == pytest.approx(4 * noise.period_jitter(h, w, PERIOD))


def test_flicker_gain_uses_the_mean_sensitivity():
    assert noise.flicker_gain(np.full(10, 2e3), np.full(10, 4e-18)) == pytest.approx(5 * (2e3 * 2e-9)**2)
    # a symmetric sensitivity cancels the upconversion
    assert noise.flicker_gain(np.array([2e3, -2e3]), np.full(2, 4e-18)) == pytest.approx(0.0)


# RECEIVER AND SAMPLERS

def test_threshold_crossing():
    v_in = np.linspace(0, 0.8, 801)
    v_out = VDD / (1 + np.exp(-(v_in - 0.33) / 0.01))
    assert noise.threshold(v_in, v_out, VDD) == pytest.approx(0.33, abs=1e-3)
    with pytest.raises(spice.SimulationError):
        noise.threshold(v_in, np.zeros_like(v_in), VDD)


def test_total_from_log():
    log = "stuff\ninoise_total = 2.500000e-09\nonoise_total = 1e-8\n"
    assert noise.total_from_log(log, "inoise_total") == 2.5e-9
    with pytest.raises(spice.SimulationError):
        noise.total_from_log("onoise_total = 1e-8\n", "inoise_total")
    with pytest.raises(spice.SimulationError):
        noise.total_from_log("inoise_total = -1e-8\n", "inoise_total")


def test_node_slew_of_a_ramp():
    t = np.linspace(0, 100 * PS, 1001)
    v = np.clip((t - 40 * PS) / (20 * PS) * VDD, 0, VDD)
    assert noise.node_slew(t, v, VDD, 0.0) == pytest.approx(VDD / (20 * PS), rel=1e-3)


# DRAWS

def test_white_draws_have_the_period_variance():
    sources = noise.NoiseSources(cycles=20000, period=PERIOD, fcw=16, white_var=(0.1 * PS)**2)
    ring = np.array([sources.draw().ring_ui for _ in range(20000)])
    assert np.std(ring) == pytest.approx(0.1 * PS * 4 / PERIOD, rel=0.03)    # 16 periods a cycle


def test_draws_repeat_from_the_seed():
    a = noise.NoiseSources(cycles=100, period=PERIOD, fcw=16, white_var=1e-26, reference_sigma=PS, seed=3)
    b = noise.NoiseSources(cycles=100, period=PERIOD, fcw=16, white_var=1e-26, reference_sigma=PS, seed=3)
    assert [a.draw() for _ in range(100)] == [b.draw() for _ in range(100)]


def test_reference_and_sampler_draws():
    sources = noise.NoiseSources(cycles=10000, period=PERIOD, fcw=16, reference_sigma=0.7 * PS,
                                 sampler_sigma=0.3 * PS)
    draws = [sources.draw() for _ in range(10000)]
    assert np.std([d.reference_s for d in draws]) == pytest.approx(0.7 * PS, rel=0.05)
    assert np.std([d.sampler_s for d in draws]) == pytest.approx(0.3 * PS, rel=0.05)
    assert all(d.ring_ui == 0 for d in draws)


def test_flicker_series_has_a_one_over_f_spectrum():
    series = noise.flicker_series(np.random.default_rng(1), 2**18, 250e6)
    freqs, psd = measures.phase_spectrum(series, 250e6, 2**14)
    band = (freqs > 1e5) & (freqs < 1e7)
    slope = np.polyfit(np.log10(freqs[band]), np.log10(psd[band]), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.1)
    assert np.median(psd[band] * freqs[band]) == pytest.approx(1.0, rel=0.25)


MEASURED = {"period": 233 * PS, "white_var_s2": (0.15 * PS)**2, "flicker_g2": 0.0, "receiver_sigma_s": 0.0,
            "sampler_sigma_s": 0.0}


def ring_wander(fcw, cycles=20000):
    sources = noise.sources_from(MEASURED, cycles, fcw, "ring_white")
    return np.std([sources.draw().ring_ui for _ in range(cycles)])


@pytest.mark.parametrize("fcw", [10, 20])
def test_ring_wander_per_cycle_follows_the_command_words_own_period(fcw):
    # timing wander per reference cycle as measured at 233 ps, in UI of the word's own period
    seconds = 0.15 * PS * np.sqrt(4 * NS / (233 * PS))
    assert ring_wander(fcw) == pytest.approx(seconds * fcw / (4 * NS), rel=0.03)


def test_ring_wander_per_cycle_doubles_from_fcw_10_to_20():
    assert ring_wander(20) / ring_wander(10) == pytest.approx(2.0, rel=1e-9)


def test_ring_wander_in_the_plant_at_fcw_10_and_20():
    from kayra.model.plant import Plant
    from kayra.model.tables import OscTable

    table = OscTable.load(Path(__file__).parent / "cases" / "tables" / "ss.json")
    spread = {}
    codes = (16, 128)
    for fcw in (10, 20):
        plant = Plant(table, 105.0, table.vdd, noise=noise.sources_from(MEASURED, 4001, fcw, "ring_white"),
                      codes=codes)
        phases = [plant.advance(codes, codes) for _ in range(4000)]
        spread[fcw] = np.std(np.diff(phases))
    seconds = 0.15 * PS * np.sqrt(4 * NS / (233 * PS))
    assert spread[10] == pytest.approx(seconds * 10 / (4 * NS), rel=0.05)
    assert spread[20] == pytest.approx(seconds * 20 / (4 * NS), rel=0.05)


def test_own_period_of_a_bad_word_fails():
    with pytest.raises(ValueError):
        noise.own_period(0)
    with pytest.raises(ValueError):
        noise.sources_from(dict(MEASURED, period=float("nan")), 10, 16)


def test_seek_takes_over_another_runs_place():
    first = noise.sources_from(MEASURED, 100, 16, "ring_white")
    taken = [first.draw() for _ in range(30)]
    second = noise.sources_from(MEASURED, 100, 16, "ring_white")
    second.seek(first.drawn)
    assert first.drawn == 30 and second.draw() == first.draw()
    assert taken[0] != taken[1]
    for bad in (-1, 101, 2.5):
        with pytest.raises(ValueError):
            second.seek(bad)


def test_a_copy_keeps_its_own_place():
    import copy

    sources = noise.sources_from(MEASURED, 100, 16, "ring_white")
    sources.draw()
    clone = copy.deepcopy(sources)
    assert clone.draw() == sources.draw()
    clone.draw()
    assert clone.drawn == 3 and sources.drawn == 2


def test_noise_record_exhausted_fails():
    sources = noise.NoiseSources(cycles=2, period=PERIOD, fcw=16)
    sources.draw()
    sources.draw()
    with pytest.raises(IndexError):
        sources.draw()


@pytest.mark.parametrize("bad", [dict(white_var=-1.0), dict(reference_sigma=float("nan")), dict(period=0.0)])
def test_bad_source_values_fail(bad):
    values = dict(cycles=10, period=PERIOD, fcw=16)
    values.update(bad)
    with pytest.raises(ValueError):
        noise.NoiseSources(**values)


def test_glitch_on_an_edge_counts_once():
    rises = np.array([100e-12, 352e-12, 600e-12])
    falls = np.array([225e-12, 350e-12, 480e-12])     # a kick pushed the falling node back for 2 ps
    clean_rises, clean_falls = noise.clean_edges(rises, falls, 0.15 * PERIOD)
    assert list(clean_rises) == pytest.approx([100e-12, 600e-12])
    assert list(clean_falls) == pytest.approx([225e-12, 480e-12])


def test_kick_response_through_a_glitch():
    def shape(phase):
        return 0.5 * PS
    t, p0, times, applied = ring_wave(shape)
    # a kick on a falling edge: the node dips across mid-supply, is pushed back, and falls for good
    falling = np.nonzero((p0[:-1] > VDD / 2) & (p0[1:] <= VDD / 2))[0][20]
    p0 = p0.copy()
    p0[falling - 5:falling - 2] = 0.4 * VDD
    phases, delays, period, residual = noise.kick_response(t, p0, VDD, times, PERIOD)
    assert delays == pytest.approx(applied, abs=0.05 * PS)


def test_bias_points_stay_inside_the_rails():
    t = np.linspace(0, 3 * PERIOD, 3001)
    p_out = VDD / 2 * (1 + 1.01 * np.sin(2 * np.pi * t / PERIOD))      # overshoots both rails
    phases, v_in, v_out = noise.bias_points(t, -p_out + VDD, p_out, VDD, 0.0, PERIOD)
    assert np.all((v_out >= 0) & (v_out <= VDD)) and np.all((v_in >= 0) & (v_in <= VDD))
    assert v_out[0] == pytest.approx(VDD / 2, abs=0.01)


def test_bias_points_past_the_rails_are_held_a_margin_inside():
    t = np.linspace(0, 3 * PERIOD, 3001)
    p_out = VDD / 2 * (1 + 1.5 * np.sin(2 * np.pi * t / PERIOD))
    phases, v_in, v_out = noise.bias_points(t, -p_out + VDD, p_out, VDD, 0.0, PERIOD)
    assert v_out.max() == pytest.approx(VDD - noise.RAIL_MARGIN) and v_out.min() == pytest.approx(noise.RAIL_MARGIN)
    assert v_in.max() == pytest.approx(VDD - noise.RAIL_MARGIN) and v_in.min() == pytest.approx(noise.RAIL_MARGIN)


def fake_stage_runs(monkeypatch, failures):
    """spice.run that fails with each message of `failures` in turn, then writes a W + K/f spectrum."""
    decks, failures = [], list(failures)

    def run(deck, folder, name="deck", **_):
        decks.append(deck)
        if failures:
            raise spice.SimulationError(failures.pop(0))
        freqs = np.logspace(3, 10, 36)
        psd = np.sqrt(1e-24 + 1e-18 / freqs)
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "noise.txt").write_text("".join(f"{f:.6e} {p:.6e}\n" for f, p in zip(freqs, psd)))
        return ""

    monkeypatch.setattr(spice, "run", run)
    return decks


def held_level(deck):
    return float(next(line for line in deck.splitlines() if line.startswith("Vhold")).split()[-1])


@pytest.mark.parametrize("v_out, moved", [(0.30, 0.302), (0.45, 0.448)])
def test_stage_noise_moves_a_failed_bias_point_toward_mid_supply(monkeypatch, tmp_path, v_out, moved):
    decks = fake_stage_runs(monkeypatch, ["noise: Error: The operating point could not be simulated successfully."])
    white, flicker, held = noise.stage_noise((16, 128), 0.6, v_out, "* header", "* cells", tmp_path, 0.735)
    assert [held_level(deck) for deck in decks] == pytest.approx([v_out, moved])
    assert held == pytest.approx(moved)
    assert white == pytest.approx(1e-24, rel=0.05) and flicker == pytest.approx(1e-18, rel=0.2)


def test_stage_noise_keeps_a_bias_point_that_converges(monkeypatch, tmp_path):
    decks = fake_stage_runs(monkeypatch, [])
    *_, held = noise.stage_noise((16, 128), 0.6, 0.30, "* header", "* cells", tmp_path, 0.735)
    assert len(decks) == 1 and held == 0.30


def test_stage_noise_tries_larger_nudges_in_turn(monkeypatch, tmp_path):
    failed = "noise: Error: The operating point could not be simulated successfully."
    decks = fake_stage_runs(monkeypatch, [failed, failed])
    *_, held = noise.stage_noise((8, 97), 0.6, 0.30, "* header", "* cells", tmp_path, 0.735)
    assert [held_level(deck) for deck in decks] == pytest.approx([0.30, 0.302, 0.306])
    assert held == pytest.approx(0.306)


@pytest.mark.parametrize("failures", [["noise: transient stopped at 1 ns"],
                                      ["operating point failed", "operating point failed", "transient stopped"],
                                      ["operating point failed"] * 4])
def test_stage_noise_fails_on_other_errors_and_past_the_last_nudge(monkeypatch, tmp_path, failures):
    decks = fake_stage_runs(monkeypatch, failures)
    with pytest.raises(spice.SimulationError):
        noise.stage_noise((16, 128), 0.6, 0.30, "* header", "* cells", tmp_path, 0.735)
    assert len(decks) == len(failures)
