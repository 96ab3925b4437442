from pathlib import Path

import pytest

from kayra import osc, spice
from kayra.model import tables

CODES = [(31, 255)]


class Decks:
    """Stands in for the held-REF transient: fails the first `failures` runs with `error`."""

    def __init__(self, failures=0, error="doAnalyses: TRAN:  Timestep too small; time = 1.8e-11"):
        self.failures, self.error, self.calls = failures, error, []

    def __call__(self, codes, folder, corner, estimate, margin, both=(), drive="source", max_step=None, **options):
        self.calls.append((Path(folder), max_step))
        if len(self.calls) <= self.failures:
            raise spice.SimulationError(f"osc: ngspice failed (exit 1): {self.error}")
        return [{False: 1.0e9, True: 1.2e9} for _ in codes], estimate


def test_table_deck_keeps_the_rough_lines_step(monkeypatch, tmp_path):
    decks = Decks()
    monkeypatch.setattr(osc, "held_frequencies", decks)
    assert tables._both_states(CODES, tmp_path, "ss", 0.0) == [pytest.approx(1.1e9)]
    estimate = osc.estimate_at("ss", 0.0)
    assert decks.calls == [(tmp_path, osc.step_for(CODES, estimate))]


def test_table_deck_stopped_on_its_step_runs_at_half_the_step(monkeypatch, tmp_path):
    decks = Decks(failures=1)
    monkeypatch.setattr(osc, "held_frequencies", decks)
    assert tables._both_states(CODES, tmp_path, "ss", 0.0) == [pytest.approx(1.1e9)]
    (first, step), (second, half) = decks.calls
    assert first == tmp_path and second == tmp_path / "half_step"
    assert half == pytest.approx(step / 2)


def test_table_deck_stopped_twice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc, "held_frequencies", Decks(failures=2))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        tables._both_states(CODES, tmp_path, "ss", 0.0)


def test_table_deck_with_another_error_is_not_run_again(monkeypatch, tmp_path):
    decks = Decks(failures=1, error="windows failed on a ring 0.80 times its rough period")
    monkeypatch.setattr(osc, "held_frequencies", decks)
    with pytest.raises(spice.SimulationError, match="windows failed"):
        tables._both_states(CODES, tmp_path, "ss", 0.0)
    assert len(decks.calls) == 1


def test_table_deck_reaches_the_transient_with_one_step(monkeypatch, tmp_path):
    # the real held_frequencies between the table and the transient
    class Reached(Exception):
        pass

    def run_codes(codes, folder, corner, estimate, **options):
        raise Reached(options["max_step"])
    monkeypatch.setattr(osc, "run_codes", run_codes)
    with pytest.raises(Reached) as reached:
        tables._both_states(CODES, tmp_path, "ss", 0.0)
    assert reached.value.args[0] == pytest.approx(osc.step_for(CODES, osc.estimate_at("ss", 0.0)))
