import math
import random
from pathlib import Path

import numpy as np
import pytest

from kayra import readout
from kayra.model import controller, cycle, figures, plant, tables
from kayra.model.controller import Controller
from kayra.model.plant import Draw

TABLE = tables.OscTable.load(Path(__file__).parent / "cases" / "tables" / "tt.json")


class General(Controller):
    """The copy with every edge through the general path, as before the tracking path."""

    def _loop_edge(self, word, s, *rest):
        self._general_edge(word, s, *rest)


class Jitter:
    """Reference and sampler offsets large enough to move F now and then."""

    def __init__(self, seed):
        self.random = random.Random(seed)

    def draw(self):
        return Draw(0.0, self.random.gauss(0, 3e-12), self.random.gauss(0, 2e-12))


def registers_of(held):
    names = [name for name in vars(held) if name not in ("loop", "readings")]
    return {name: getattr(held, name) for name in names}, dict(vars(held.loop))


def run_both(scenario, kind=Controller, fcw=15, **registers):
    """Run a scenario on the copy and on the general path; return the edges where any register differs."""
    models = [cycle.CycleModel(TABLE, 0.0, figures.registers_for(fcw, **registers), noise=Jitter(7),
                               controller=held) for held in (kind, General)]
    differing = []
    models[0].holding, models[0].scales = [], []
    for index, action in enumerate(scenario()):
        for model in models:
            action(model)
        models[0].holding.append(models[0].controller.loop.holding)
        models[0].scales.append(models[0].controller.loop.lock_scale)
        if registers_of(models[0].controller) != registers_of(models[1].controller):
            differing.append(index)
    return differing, models


def cold_start_and_ramp():
    for _ in range(3200):
        yield lambda model: model.step(temp=0.0)
    ramp = cycle.temperature_ramp(0.0, 105.0, 2000)
    for index in range(4000):
        yield lambda model, index=index: model.step(temp=ramp(index))


def adaptive_droops():
    yield from (lambda model: model.step() for _ in range(3200))
    yield lambda model: model.step(write=("mode", figures.MODE_ADAPTIVE))
    yield from (lambda model: model.step() for _ in range(300))
    for depth, length in ((0.020, 300), (0.060, 900)):
        droop = cycle.supply_droop(TABLE.vdd, depth, 0, length)
        yield from (lambda model, index=index: model.step(vdd=droop(index)) for index in range(length + 400))
    yield lambda model: model.step(write=("mode", 0))
    yield from (lambda model: model.step() for _ in range(200))


def writes_and_a_lost_reference():
    yield from (lambda model: model.step() for _ in range(3200))
    yield lambda model: model.step(write=("mode", 2))
    yield from (lambda model: model.step() for _ in range(200))
    yield lambda model: model.step(write=("fcw", 17 * 16 + 3))
    yield from (lambda model: model.step() for _ in range(3200))
    yield lambda model: model.step(write=("status", 0))
    yield from (lambda model: model.step() for _ in range(20))
    yield lambda model: model.controller.wdclk(9)
    yield from (lambda model: model.step() for _ in range(300))


def gain_control_decisions():
    yield from (lambda model: model.step() for _ in range(2000))
    yield lambda model: model.step(write=("lms_length", 3))
    yield from (lambda model: model.step() for _ in range(3000))
    yield lambda model: model.step(write=("probe_period", 40))
    yield from (lambda model: model.step() for _ in range(2000))


def slow_ramp_with_hops_in_lock():
    for _ in range(3200):
        yield lambda model: model.step(temp=0.0)
    ramp = cycle.temperature_ramp(0.0, 105.0, 16000)
    for index in range(16000):
        yield lambda model, index=index: model.step(temp=ramp(index))


def a_lost_reference_in_acquisition():
    for _ in range(2800):
        yield lambda model: model.step()
    yield lambda model: model.controller.wdclk(9)
    yield from (lambda model: model.step() for _ in range(3500))


def a_start_at_the_rail():
    yield from (lambda model: model.step() for _ in range(4000))


SCENARIOS = {"cold start and ramp": cold_start_and_ramp, "adaptive droops": adaptive_droops,
             "writes and a lost reference": writes_and_a_lost_reference,
             "gain-control decisions": gain_control_decisions,
             "slow ramp with hops in lock": slow_ramp_with_hops_in_lock,
             "a lost reference in acquisition": a_lost_reference_in_acquisition,
             "a start at the rail": a_start_at_the_rail}
RAIL = {"start": 1, "preset_band": 0, "preset_fine": 0, "fcw": 10}


# TRACKING PATH AGAINST THE GENERAL PATH

def hops(model):
    return np.count_nonzero(np.diff(model.record.array("band")[3200:]))


def holds(model):
    """Two holds, one of them timed out at hold_cycles."""
    changes = np.flatnonzero(np.diff(model.holding))
    return len(changes) >= 4 and max(np.diff(changes)[::2]) == model.controller.settings["hold_cycles"]


def relocks_after_loss(model):
    lost = model.record.array("loss_of_lock")[-300:]
    return lost.max() == 1 and model.controller.settings["fcw"] == 17 * 16 + 3


def scale_moves(model):
    scales = model.scales[2000:]
    return sum(a != b for a, b in zip(scales, scales[1:])) >= 10


def corrects_h(model):
    """An edge where the band's H changed with no hop, which only the correction after a hop does."""
    band, h = model.record.array("band"), model.record.array("h")
    return any(h[i] != h[i - 1] and band[i] == band[i - 1] for i in range(3200, len(h)))


def searches_again_and_locks(model):
    states = model.record.array("state").astype(int)
    return controller.SEARCH in states[2800:] and model.record.array("lock")[-1] == 1


@pytest.mark.parametrize("name, reached, registers", [
    ("cold start and ramp", hops, {}), ("adaptive droops", holds, {}),
    ("writes and a lost reference", relocks_after_loss, {}),
    ("gain-control decisions", scale_moves, {}),
    ("slow ramp with hops in lock", corrects_h, {}),
    ("a lost reference in acquisition", searches_again_and_locks, {}),
    ("a start at the rail", lambda model: model.record.array("lock")[-1] == 1, RAIL)])
def test_tracking_path_matches_the_general_path_edge_for_edge(name, reached, registers):
    differing, models = run_both(SCENARIOS[name], **registers)
    assert differing == []
    assert models[0].record.rows == models[1].record.rows
    states = set(models[0].record.array("state").astype(int))
    assert {controller.ACQUIRE, controller.PLL} <= states
    assert reached(models[0])
    assert models[0].controller.loop.frozen == 0


def test_truncated_sigma_delta_matches_too():
    truncating = figures.without_sigma_delta()

    class GeneralTruncating(truncating):
        def _loop_edge(self, word, s, *rest):
            self._general_edge(word, s, *rest)

    rows = []
    for kind in (truncating, GeneralTruncating):
        model = cycle.CycleModel(TABLE, 0.0, figures.registers_for(15), noise=Jitter(3), controller=kind)
        model.run(3000)
        rows.append(model.record.rows)
    assert rows[0] == rows[1]


def test_comparison_catches_a_swapped_sign():
    # Deliberate test bug: the tracking path's frequency error has its sign swapped, which must show.
    class Swapped(Controller):
        def _tracking_edge(self, word, s):
            history = list(self.loop.df_history)
            super()._tracking_edge(word, s)
            self.loop.df_history[0] = -self.loop.df_history[0]
            assert self.loop.df_history[1:] == history[:15]

    differing, _ = run_both(cold_start_and_ramp, kind=Swapped)
    assert differing


# LEAN STEPS

def test_lean_step_records_what_the_snapshot_holds():
    model = cycle.CycleModel(TABLE, 0.0, figures.registers_for(15))
    assert model.lean
    for _ in range(2600):
        model.step()
        assert model.record.rows[-1][7:] == tuple(map(int, cycle.RECORDED(vars(model.state))))


def test_run_hands_until_the_state_after_each_step():
    model = cycle.CycleModel(TABLE, 0.0, figures.registers_for(15))
    seen = []
    steps = model.run(5000, until=lambda state: seen.append(state.lock) or state.lock)
    assert steps == len(seen) == len(model.record) and seen[-1] == 1 and not any(seen[:-1])


def test_edge_refuses_a_garbled_word():
    held = Controller()
    for word, error in ((2048, ValueError), (-1, ValueError), (3.0, TypeError)):
        with pytest.raises(error):
            held.edge(word)


# PLANT TABLES

def test_word_table_is_the_encoder():
    ring = plant.Plant(TABLE, 25, 0.7)
    for count in (0, 1, 31, 32, 1000, 2**32 + 5):
        for F in range(10):
            for late in (False, True):
                ring.count, ring.F, ring.late = count, F, late
                assert ring.word() == readout.encode(count % readout.WRAP, F, late, readout.M0)


def test_tenths_is_the_quantised_fraction():
    rng = random.Random(11)
    for _ in range(20000):
        period = rng.uniform(150e-12, 450e-12)
        phase = rng.uniform(0, 1e6)
        res = period / 10
        quantised = plant.tdc_quantise((phase - math.floor(phase)) * period, res)
        assert plant.tenths(phase, period) == min(round(quantised / res), 9)
    assert plant.tenths(3.0999, 250e-12) == 0 and plant.tenths(3.1001, 250e-12) == 1


@pytest.mark.parametrize("period", [0.0, -250e-12, float("nan")])
def test_tenths_refuses_a_bad_period(period):
    with pytest.raises(ValueError):
        plant.tenths(3.5, period)


def test_table_period_known_answer():
    # band 10 lies between the measured bands 8 and 16, placed by their set bits, and at 52.5 C the
    # two ends weigh equally; 35 mV low adds the droop terms of the code's period at 0 C
    band, fine = 10, 100
    bands = list(TABLE.bands)
    low, high = bands.index(8), bands.index(16)
    at = []
    for end, residue in zip(TABLE.lines, TABLE.residues):
        places = [code - residue * bin(code).count("1") for code in (8, 10, 16)]
        share = (places[1] - places[0]) / (places[2] - places[0])
        start = end[low][0] + share * (end[high][0] - end[low][0])
        stop = end[low][1] + share * (end[high][1] - end[low][1])
        at.append(start + (stop - start) * fine / 255)
    droop = TABLE.droop
    linear = np.interp(at[0], droop["periods"], droop["linear"])
    square = np.interp(at[0], droop["periods"], droop["square"])
    expected = (at[0] + at[1]) / 2 * (1 + linear * 0.035 + square * 0.035 ** 2)
    assert TABLE.period(band, fine, 52.5, 0.665) == pytest.approx(expected, rel=1e-12)
    assert TABLE.period(band, fine, 0.0, 0.7) == pytest.approx(at[0], rel=1e-12)
    with pytest.raises(ValueError):
        TABLE.period(band, 256, 25.0, 0.7)
    with pytest.raises(ValueError):
        TABLE.period(band, fine, 106.0, 0.7)


def test_plant_period_follows_a_temperature_set_by_hand():
    ring = plant.Plant(TABLE, 0.0, 0.7)
    first = ring.period((16, 128))
    ring.temp = 105.0
    assert ring.period((16, 128)) == TABLE.period(16, 128, 105.0, 0.7) != first
