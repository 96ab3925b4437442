import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kayra import osc, readout
from kayra.model import controller, cycle, figures, plant, tables

PS = 1e-12
FIT = osc.OscFit(t0=106 * PS, a_band=5 * PS, a_fine=0.5 * PS)     # 250 ps at band 16, fine 128
HOT = osc.OscFit(t0=116.6 * PS, a_band=5.5 * PS, a_fine=0.55 * PS)  # 10% slower at 105 C


def table(hot=FIT):
    return tables.OscTable(corner="tt", cold=FIT, hot=hot, supply_sensitivity=-1.5, vdd=0.7,
                           source="test table typed in by hand")


class StandIn:
    """Test-only loop on the read-out word: a PI filter on the phase error with the band held.

    It checks the wiring of the cycle model and is never used for a figure.
    """

    def __init__(self, fcw=256, preset_band=16, preset_fine=128, beta=0.06, gamma=0.0009, k=0.032):
        self.fcw16, self.band, self.start_fine = fcw, preset_band, preset_fine
        self.kp, self.ki = beta / k, gamma / k

    def reset(self):
        self.n = None
        self.clocks = 0
        self.integrator = 0.0
        self.fine = self.start_fine
        self.locked = 0

    def write(self, name, value):
        if name == "fcw":
            self.fcw16 = value

    def clock(self, word, wdclk_edges=0):
        # the first two edges see the word of the first reference edge, so align on the second
        self.clocks += 1
        if self.clocks < 2:
            e80 = 0
        elif self.n is None:
            reading = readout.read(word, 0, self.fcw16 // 16)
            self.n = reading.c_ref
            self.r80 = 80 * self.n + 8 * reading.F + 4
            e80 = 0
        else:
            reading = readout.read(word, self.n, self.fcw16 // 16)
            self.n = reading.N
            self.r80 += 5 * self.fcw16
            e80 = self.r80 - 80 * self.n - 8 * reading.F - 4
        error = e80 / 80
        # a positive error asks for a faster ring, so less fine capacitance
        self.integrator += self.ki * error
        self.fine = int(np.clip(round(self.start_fine - self.integrator - self.kp * error), 0, 255))
        self.locked = self.locked + 1 if abs(error) < 0.25 else 0
        return {"band": self.band, "fine": self.fine, "e80": e80, "lock": int(self.locked >= 64),
                "loss_of_lock": 0, "cal_fail": 0, "state": 6, "k": 0, "h": 0, "integrator": 0}


def model(start_fine=128, **kwargs):
    return cycle.CycleModel(table(), 25, {"fcw": 256}, controller=lambda **registers: StandIn(
        preset_fine=start_fine, **registers), **kwargs)


# CLOSED AROUND A STAND-IN

def test_stand_in_loop_locks_at_the_command_word():
    loop = model(start_fine=140)
    loop.run(1500)
    error = loop.record.phase_error()
    assert loop.record.array("lock")[-1] == 1
    assert np.std(error[-500:]) < 0.1
    assert abs(np.mean(np.diff(loop.record.array("phase")[-500:])) - 16) < 1e-3
    assert np.mean(loop.record.array("fine")[-500:]) == pytest.approx(128, abs=1.5)


def test_record_path_interleaves_ref_and_ckr():
    loop = model()
    loop.run(20)
    times, phases = loop.record.path()
    assert len(times) == 40 and np.all(np.diff(times) > 0) and np.all(np.diff(phases) > 0)
    ckr = loop.record.array("ckr_phase") - np.floor(loop.record.array("ckr_phase"))
    assert np.allclose(ckr, 0.5)


def test_phase_error_follows_fcw_changes():
    loop = model()
    loop.run(10)
    loop.step(write=("fcw", 260))
    loop.run(5)
    fcw = loop.record.array("fcw")
    assert list(fcw[9:12]) == [16, 16.25, 16.25]


def test_missing_controller_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "kayra.model.controller", None)
    with pytest.raises(RuntimeError):
        cycle.controller_class()


def test_gains_scaled_from_registers():
    class Held:
        def __init__(self, **registers):
            pass

        def reset(self):
            pass

        def clock(self, word, wdclk_edges=0):
            return {"band": 16, "fine": 128, "e80": 0, "lock": 0, "loss_of_lock": 0, "cal_fail": 0, "state": 6,
                    "k": 2560, "h": 0, "integrator": 0, "kp_normal": 1 << 24, "ki_normal": 1 << 20}
    loop = cycle.CycleModel(table(), 25, {"fcw": 256}, controller=Held)
    loop.step()
    kp, ki, k = loop.gains()
    assert kp == pytest.approx(80.0)               # 1 fine LSB per 1/80 UI
    assert ki == pytest.approx(5.0)
    assert k == pytest.approx(2560 / 327680)        # tenths per 256 cycles per 128 codes


class LockedModel:
    """A model stand-in that reports fixed registers."""

    def __init__(self, scale=4096, **registers):
        self.registers = {"lock": 1, "state": 6, "mode": 0, "kp_normal": 1 << 24, "ki_normal": 1 << 20}
        self.registers.update(registers)
        self.controller = SimpleNamespace(read=lambda name: {"lock_scale": scale}[name])

    def register(self, name):
        return self.registers[name]


@pytest.mark.parametrize("scale, value", [(16384, 1.0), (4096, 0.25), (1843, 0.11249)])
def test_lock_gains_are_the_normal_gains_and_the_scale(scale, value):
    assert figures.lock_gains(LockedModel(scale)) == pytest.approx((80.0, 5.0, value), rel=1e-4)


@pytest.mark.parametrize("registers", [{"lock": 0}, {"state": 7}, {"state": 5}, {"mode": 2}])
def test_lock_gains_outside_lock_in_pll_mode_fail(registers):
    with pytest.raises(RuntimeError):
        figures.lock_gains(LockedModel(**registers))


# SWEPT CHECK

@pytest.mark.parametrize("centre", [2.2e6, 3.6e6, 3.9e6, 4.5e6, 16e6])
def test_sweep_points_sit_on_whole_cycles_clear_of_the_probe(centre):
    points = figures.sweep_frequencies(centre)
    step = 250e6 / figures.SWEEP_CYCLES
    assert all(np.diff(points) > 0) and len(points) >= 6
    for frequency in points:
        assert frequency / step == pytest.approx(round(frequency / step), abs=1e-9)
        for harmonic in (1, 3, 5, 7):
            probe = harmonic * 250e6 / 64
            assert abs(frequency - probe) >= 0.05 * probe
    assert points[0] < centre < points[-1]


@pytest.mark.parametrize("centre", [0.0, float("nan"), 40e6])
def test_sweep_around_a_bad_centre_fails(centre):
    with pytest.raises(ValueError):
        figures.sweep_frequencies(centre)


def test_fork_runs_on_like_its_parent():
    parent = model()
    parent.run(300)
    fork = parent.fork()
    assert len(fork.record) == 0 and len(parent.record) == 300
    parent.run(50)
    fork.run(50)
    assert fork.record.array("phase") == pytest.approx(parent.record.array("phase")[300:], abs=0)
    assert parent.plant is not fork.plant and parent.controller is not fork.controller


# PROFILES

def test_temperature_ramp_profile():
    temp = cycle.temperature_ramp(0, 105, 100, hold_cycles=10)
    assert [temp(0), temp(10), temp(60), temp(110), temp(160), temp(210), temp(400)] == \
        pytest.approx([0, 0, 52.5, 105, 52.5, 0, 0])


def test_supply_droop_profile():
    vdd = cycle.supply_droop(0.7, 0.035, 5, 3)
    assert [vdd(i) for i in range(10)] == pytest.approx([0.7] * 5 + [0.665] * 3 + [0.7] * 2)


def test_modulation_adds_to_the_base_draws():
    class Base:
        def draw(self):
            return plant.Draw(0.01, 2 * PS, 3 * PS)
    modulation = figures.Modulation(1 * PS, 250e6 / 8, 2, base=Base())
    draws = [modulation.draw() for _ in range(5)]
    assert [d.reference_s for d in draws] == pytest.approx([2 * PS, 2 * PS, 2 * PS, 2 * PS + PS * 0.7071068,
                                                            3 * PS])
    assert all(d.ring_ui == 0.01 and d.sampler_s == 3 * PS for d in draws)


# HOP START

def lock_code(fit, word, band):
    return (4000 * PS / word - fit.t0 - fit.a_band * band) / fit.a_fine


@pytest.mark.parametrize("fcw", [10, 15, 16, 20])
def test_hop_start_sits_a_tenth_from_the_low_end_when_heating_slows_the_ring(fcw):
    word, band, fine = figures.hop_start(table(hot=HOT), fcw, 0)
    assert fine == round(lock_code(FIT, word, band))
    assert abs(fine - 26) <= 1 and 10 <= word <= 20 and (word * 16).is_integer()
    words = [round(4000 * PS / FIT.period(b, 26) * 16) / 16 for b in range(32)]
    legal = [w for w in words if 10 <= w <= 20]
    assert abs(word - fcw) == min(abs(w - fcw) for w in legal)


def test_hop_start_moves_to_the_high_end_when_heating_speeds_the_ring():
    faster = osc.OscFit(t0=96 * PS, a_band=4.5 * PS, a_fine=0.45 * PS)
    word, band, fine = figures.hop_start(table(hot=faster), 16, 0)
    assert fine == round(lock_code(FIT, word, band))
    assert abs(fine - 229) <= 1 and abs(word - 16) < 1


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_hop_start_lands_on_the_word_on_measured_band_lines(corner):
    table = tables.OscTable.load(Path(__file__).parent / "cases" / "tables" / f"{corner}.json")
    low = table.temperatures[0]
    fit = table.fit_at(low)
    for fcw in (10, 15, 20):
        word, band, fine = figures.hop_start(table, fcw, low)
        assert abs(fit.period(band, fine) - 4000 * PS / word) <= fit.fine_step(band)
        assert 16 <= fine <= 239


def test_hop_start_without_a_band_fails():
    slow = osc.OscFit(t0=1000 * PS, a_band=5 * PS, a_fine=0.5 * PS)
    with pytest.raises(ValueError):
        figures.hop_start(tables.OscTable(corner="tt", cold=slow, hot=slow, supply_sensitivity=-1.5, vdd=0.7,
                                          source="test table typed in by hand"), 16, 0)


# WORST LOCK TIME

@pytest.mark.parametrize("times", [{10: 4e-6, 11: 9e-6}, {10: 9e-6, 11: 4e-6}])
def test_worst_lock_time_in_both_orders(monkeypatch, times):
    monkeypatch.setattr(figures, "cold_start", lambda table, fcw, temp, controller: (fcw, temp))
    monkeypatch.setattr(figures, "lock_time_of", lambda run: times[run[0]] + run[1] * 1e-9)
    worst, where = figures.worst_lock_time(table(), fcws=(10, 11))
    slow = max(times, key=times.get)
    assert where == (slow, 105.0)
    assert worst == pytest.approx(9e-6 + 105e-9)


def test_worst_lock_time_keeps_a_run_that_never_locked(monkeypatch):
    monkeypatch.setattr(figures, "cold_start", lambda table, fcw, temp, controller: fcw)
    monkeypatch.setattr(figures, "lock_time_of", lambda run: float("inf") if run == 12 else 5e-6)
    worst, where = figures.worst_lock_time(table(), fcws=(10, 12, 14))
    assert worst == float("inf") and where[0] == 12


def test_phase_error_known_answer():
    record = cycle.Record()
    for k, (phase, fcw) in enumerate([(0.3, 16), (16.2, 16), (32.4, 16.25), (48.5, 16.25)]):
        record.add(time=k * 4e-9, phase=phase, ckr_time=k * 4e-9 + 1e-10, ckr_phase=phase + 1, fcw=fcw, temp=25,
                   vdd=0.7, band=16, fine=128, e80=0, lock=1, loss_of_lock=0, cal_fail=0, state=6, k=0, h=0,
                   integrator=0)
    assert record.phase_error() == pytest.approx([-0.3, -0.2, -0.4, -0.25])


def test_a_long_run_records_what_single_steps_record():
    first = cycle.CycleModel(table(hot=HOT), 0.0, {"fcw": 256})
    second = cycle.CycleModel(table(hot=HOT), 0.0, {"fcw": 256})
    ramp = cycle.temperature_ramp(0.0, 105.0, 1500)
    droop = cycle.supply_droop(0.7, 0.02, 2000, 300)
    first.run(3000, temp=ramp, vdd=droop)
    for index in range(3000):
        second.step(temp=ramp(index), vdd=droop(index))
    assert first.record.rows == second.record.rows
    assert first.codes == second.codes and first.held == second.held
    assert vars(first.controller.loop) == vars(second.controller.loop)


def test_a_continuing_model_runs_on_like_the_loop_it_copies():
    first = cycle.CycleModel(table(), 25.0, {"fcw": 256})
    first.run(2500)
    second = cycle.CycleModel.continuing(first.controller, first.plant, first.held, first.watchdog_phase, first.fcw)
    assert second.controller is not first.controller and second.plant is not first.plant
    first.run(400)
    second.run(400)
    assert second.record.rows == first.record.rows[2500:]


# ADAPTIVE MODE THROUGH A LONG DROOP

def test_adaptive_loss_of_lock_keeps_the_band_and_skips_the_search():
    """A 20 mV droop of 10 us at ss stretches the period past 2%, so adaptive mode flags loss of lock
    and e runs to its limit, which must not restart the search."""
    table = tables.OscTable.load(Path(__file__).parent / "cases" / "tables" / "ss.json")
    model = figures.cold_start(table, 20, 105.0)
    model.step(write=("mode", figures.MODE_ADAPTIVE))
    model.run(cycle.cycles_for(4e-6))
    start = len(model.record)
    model.run(cycle.cycles_for(14e-6), vdd=cycle.supply_droop(table.vdd, 0.020, 4, cycle.cycles_for(10e-6)))
    states = model.record.array("state")[start:].astype(int)
    e80 = model.record.array("e80")[start:]
    assert model.record.array("loss_of_lock")[start:].max() == 1
    assert abs(e80).max() == 10160
    assert set(states) == {controller.ADAPTIVE}
