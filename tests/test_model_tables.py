from pathlib import Path

import pytest

from kayra import osc, spice
from kayra.model import tables

CODES = [(31, 0), (31, 255)]


class Decks:
    """Stands in for the held-REF transient: fails the first `failures` runs with `error`."""

    def __init__(self, failures=0, error="doAnalyses: TRAN:  Timestep too small; time = 1.8e-11"):
        self.failures, self.error, self.calls = failures, error, []

    def __call__(self, codes, folder, corner, estimate, margin, both=(), drive="source", max_step=None, **options):
        self.calls.append((Path(folder), max_step, list(both)))
        if len(self.calls) <= self.failures:
            raise spice.SimulationError(f"osc: ngspice failed (exit 1): {self.error}")
        return [{False: 1.0e9, True: 1.2e9} if code in both else {False: 1.0e9} for code in codes], estimate


def walk(tmp_path, toggled=((31, 255),)):
    return osc.walk_part(CODES, tmp_path, "ss", osc.estimate_at("ss", 0.0), toggled)


def test_table_walk_keeps_the_rough_lines_step(monkeypatch, tmp_path):
    decks = Decks()
    monkeypatch.setattr(osc, "held_frequencies", decks)
    assert walk(tmp_path) == {(31, 0): {False: 1.0e9}, (31, 255): {False: 1.0e9, True: 1.2e9}}
    step = osc.step_for(CODES, osc.estimate_at("ss", 0.0), osc.WALK["steps"])
    assert decks.calls == [(tmp_path, step, [(31, 255)])]


def test_table_walk_stopped_on_its_step_runs_at_half_the_step(monkeypatch, tmp_path):
    decks = Decks(failures=1)
    monkeypatch.setattr(osc, "held_frequencies", decks)
    walk(tmp_path)
    (first, step, _), (second, half, _) = decks.calls
    assert first == tmp_path and second == tmp_path / "half_step"
    assert half == pytest.approx(step / 2)


def test_table_walk_stopped_twice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "held_frequencies", Decks(failures=2))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        walk(tmp_path)


def test_table_walk_with_another_error_is_not_run_again(monkeypatch, tmp_path):
    decks = Decks(failures=1, error="windows failed on a ring 0.80 times its rough period")
    monkeypatch.setattr(osc, "held_frequencies", decks)
    with pytest.raises(spice.SimulationError, match="windows failed"):
        walk(tmp_path)
    assert len(decks.calls) == 1


def test_table_walk_reaches_the_transient_with_one_step(monkeypatch, tmp_path):
    # the real held_frequencies between the walk and the transient
    class Reached(Exception):
        pass

    def run_codes(codes, folder, corner, estimate, **options):
        raise Reached(options["max_step"], options["drive"])
    monkeypatch.setattr(osc, "run_codes", run_codes)
    with pytest.raises(Reached) as reached:
        walk(tmp_path)
    step, drive = reached.value.args
    assert step == pytest.approx(osc.step_for(CODES, osc.estimate_at("ss", 0.0), 50))
    assert drive == "source"


def test_walk_parts_keep_each_transient_within_its_spread():
    line = osc.OscFit(t0=100e-12, a_band=10e-12, a_fine=0.1e-12)
    parts = osc.walk_parts([(31, 0), (0, 0), (4, 255), (4, 0), (0, 255), (16, 0)], line)
    assert parts == [[(0, 0), (0, 255), (4, 0)], [(4, 255)], [(16, 0)], [(31, 0)]]
    for part in parts:
        periods = [line.period(*code) for code in part]
        assert max(periods) <= 1.5 * min(periods)
    with pytest.raises(ValueError):
        osc.walk_parts([], line)


def test_walk_means_take_the_ref_step_from_the_toggled_codes():
    # REF high lengthens every period by 2 ps here
    low = {code: 1 / period for code, period in (((0, 0), 100e-12), ((8, 0), 200e-12), ((31, 0), 300e-12))}
    parts = [{(0, 0): {False: low[(0, 0)], True: 1 / 102e-12}, (8, 0): {False: low[(8, 0)]}},
             {(31, 0): {False: low[(31, 0)], True: 1 / 302e-12}}]
    means = osc.walk_means(parts)
    assert means[(8, 0)] == pytest.approx(0.5 * (1 / 200e-12 + 1 / 202e-12))
    with pytest.raises(ValueError):
        osc.walk_means([{(8, 0): {False: low[(8, 0)]}}])


def test_table_codes_span_the_bands_and_share_the_droop_codes():
    assert tables.BANDS[0] == 0 and tables.BANDS[-1] == osc.BANDS
    assert set(tables.SUPPLY_CODES) <= set(tables.CODES)
    assert set(tables.TOGGLED) <= set(tables.CODES)
