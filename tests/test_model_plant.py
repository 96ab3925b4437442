import json

import pytest

from kayra import osc, readout
from kayra.model import plant, tables

PS = 1e-12

# Period 250 ps at band 16, fine 128, 0.5 ps a fine code and 5 ps a band, at both ends
FLAT = osc.OscFit(t0=106 * PS, a_band=5 * PS, a_fine=0.5 * PS)
HOT = osc.OscFit(t0=126 * PS, a_band=6 * PS, a_fine=0.6 * PS)


def table(cold=FLAT, hot=FLAT, sensitivity=-1.5, vdd=0.7):
    return tables.OscTable(corner="tt", cold=cold, hot=hot, supply_sensitivity=sensitivity, vdd=vdd,
                           source="test table typed in by hand")


# QUANTISER AND DIGITISED PHASE

def test_quantiser_floors():
    assert plant.tdc_quantise(0.37, 0.1) == pytest.approx(0.3)
    assert plant.tdc_quantise(-0.05, 0.1) == pytest.approx(-0.1)
    assert plant.tdc_quantise(0.1, 0.1) == pytest.approx(0.1)


@pytest.mark.parametrize("res", [0.0, -0.1, float("nan")])
def test_quantiser_rejects_bad_resolution(res):
    with pytest.raises(ValueError):
        plant.tdc_quantise(0.3, res)


def test_digitised_phase_in_lock_reads_tenths():
    assert plant.digitised_phase(12.37, 250 * PS, 16) == pytest.approx(12.3)


def test_digitised_phase_scales_by_fcw_off_lock():
    # 0.3 of a 200 ps period is 60 ps, 16 x 60 ps / 4 ns = 0.24
    assert plant.digitised_phase(12.37, 200 * PS, 16) == pytest.approx(12.24)
    assert plant.digitised_phase(12.37, 200 * PS, 20) == pytest.approx(12.3)


def test_tenths_counts_from_the_rising_edge():
    assert plant.tenths(5.0, 250 * PS) == 0
    assert plant.tenths(5.19, 250 * PS) == 1
    assert plant.tenths(5.999999, 250 * PS) == 9


# ADVANCE

def test_advance_in_lock_moves_fcw_cycles():
    ring = plant.Plant(table(), 25, 0.7, phase_ui=0.15)
    for _ in range(5):
        ring.advance((16, 128), (16, 128))
    assert ring.phase_ui == pytest.approx(0.15 + 5 * 16)
    assert ring.time == pytest.approx(5 * 4e-9)


def test_codes_switch_at_ckr_early_decision():
    # F = 2, M0 = 2: CKR at phase 2.5, 567.5 ps at 250 ps, then 3432.5 ps at 260 ps
    ring = plant.Plant(table(), 25, 0.7, phase_ui=0.23)
    assert ring.ckr_phase() == pytest.approx(2.5)
    ring.advance((16, 128), (16, 148))
    assert ring.phase_ui == pytest.approx(2.5 + 3432.5 / 260)


def test_codes_switch_at_ckr_late_decision():
    # F = 7, M0 = 2: CKR at phase 3.5, 692.5 ps at 250 ps, then 3307.5 ps at 260 ps
    ring = plant.Plant(table(), 25, 0.7, phase_ui=0.73)
    assert ring.ckr_phase() == pytest.approx(3.5)
    ring.advance((16, 128), (16, 148))
    assert ring.phase_ui == pytest.approx(3.5 + 3307.5 / 260)


def test_codes_before_and_after_are_not_interchangeable():
    first = plant.Plant(table(), 25, 0.7, phase_ui=0.23)
    second = plant.Plant(table(), 25, 0.7, phase_ui=0.23)
    first.advance((16, 128), (16, 148))
    second.advance((16, 148), (16, 128))
    assert first.phase_ui == pytest.approx(2.5 + (4000 - 2.27 * 250) / 260)
    assert second.phase_ui == pytest.approx(2.5 + (4000 - 2.27 * 260) / 250)


def test_period_follows_temperature_and_supply_at_a_code_asked_before():
    ring = table(cold=FLAT, hot=HOT)
    p = plant.Plant(ring, 0.0, 0.7)
    cold = p.period((16, 128))
    p.advance((16, 128), (16, 128), temp=105.0)
    assert p.period((16, 128)) == ring.period(16, 128, 105.0, 0.7) > cold
    p.advance((16, 128), (16, 128), vdd=0.665)
    assert p.period((16, 128)) == ring.period(16, 128, 105.0, 0.665)
    assert p.period([16, 129]) == ring.period(16, 129, 105.0, 0.665)


def test_supply_droop_slows_the_ring():
    ring = plant.Plant(table(sensitivity=-1.5), 25, 0.7)
    assert ring.period((16, 128)) == pytest.approx(250 * PS)
    ring.advance((16, 128), (16, 128), vdd=0.665)
    assert ring.period((16, 128)) == pytest.approx(250 * PS * (1 + 1.5 * 0.035))
    assert ring.phase_ui == pytest.approx(16 / (1 + 1.5 * 0.035))


# READ-OUT WORD

@pytest.mark.parametrize("phase, count, F", [(37.73, 37, 7), (37.23, 37, 2), (38.05, 38, 0), (37.95, 37, 9)])
def test_word_decodes_to_the_ring_phase(phase, count, F):
    ring = plant.Plant(table(), 25, 0.7, phase_ui=phase)
    reading = readout.read(ring.word(), n_last=count - 16, fcw_int=16)
    assert (reading.N, reading.F) == (count, F)


def test_random_retimer_takes_both_outcomes_and_reads_the_same_count():
    outcomes = set()
    for seed in range(40):
        ring = plant.Plant(table(), 25, 0.7, phase_ui=53.62, seed=seed, metastable="random")
        outcomes.add(ring.late)
        assert ring.ckr_phase() == pytest.approx(53 + 2.5 + ring.late)
        assert readout.read(ring.word(), 37, 16).N == 53
    assert outcomes == {False, True}


def test_random_retimer_is_repeatable_from_its_seed():
    def run(seed):
        ring = plant.Plant(table(), 25, 0.7, phase_ui=0.45, seed=seed, metastable="random")
        picks = []
        for _ in range(30):
            picks.append(ring.late)
            ring.advance((16, 128), (16, 128))
        return picks
    assert run(3) == run(3)


def test_nominal_retimer_follows_the_threshold():
    assert not plant.Plant(table(), 25, 0.7, phase_ui=0.45).late
    assert plant.Plant(table(), 25, 0.7, phase_ui=0.55).late


def test_unknown_metastable_mode_fails():
    with pytest.raises(ValueError):
        plant.Plant(table(), 25, 0.7, metastable="sometimes")


def test_noise_moves_the_sampled_fraction():
    class Fixed:
        def draw(self):
            return plant.Draw(ring_ui=0.01, reference_s=0.0, sampler_s=30 * PS)
    ring = plant.Plant(table(), 25, 0.7, phase_ui=0.15, noise=Fixed())
    assert (ring.F_true, ring.F) == (1, 2)
    ring.advance((16, 128), (16, 128))
    assert ring.phase_ui == pytest.approx(16.16)


# TABLE

def test_period_interpolates_in_temperature():
    warm = table(hot=HOT)
    cold, hot = FLAT.period(16, 128), HOT.period(16, 128)
    assert warm.period(16, 128, 0, 0.7) == pytest.approx(cold)
    assert warm.period(16, 128, 105, 0.7) == pytest.approx(hot)
    assert warm.period(16, 128, 52.5, 0.7) == pytest.approx((cold + hot) / 2)
    assert warm.period(16, 128, 21, 0.7) == pytest.approx(0.8 * cold + 0.2 * hot)


def test_fine_step_ui():
    # K = FCW step / period = 16 x 0.5 ps / 250 ps
    assert table().fine_step_ui(16, 128, 25, 0.7, 16) == pytest.approx(0.032)


@pytest.mark.parametrize("temp", [-5, 110, float("nan")])
def test_temperature_outside_the_ends_fails(temp):
    with pytest.raises(ValueError):
        table().period(16, 128, temp, 0.7)


def test_code_outside_the_banks_fails():
    with pytest.raises(ValueError):
        table().period(32, 0, 25, 0.7)


def test_save_and_load(tmp_path):
    made = table(hot=HOT)
    made.save(tmp_path / "t.json")
    again = tables.OscTable.load(tmp_path / "t.json")
    assert again == made
    assert again.period(10, 40, 33, 0.68) == pytest.approx(made.period(10, 40, 33, 0.68))


@pytest.mark.parametrize("damage", ["drop_source", "empty_source", "drop_band", "falling_band", "flat_fine",
                                    "text_number", "residue", "rising_supply", "form", "droop_elsewhere"])
def test_garbled_table_fails(tmp_path, damage):
    data = table().to_dict()
    if damage == "drop_source":
        del data["source"]
    elif damage == "empty_source":
        data["source"] = " "
    elif damage == "drop_band":
        data["bands"] = data["bands"][:-1]
    elif damage == "falling_band":
        data["lines"][0][5] = data["lines"][0][4][::-1]
    elif damage == "flat_fine":
        data["lines"][1][3][1] = data["lines"][1][3][0]
    elif damage == "text_number":
        data["lines"][1][3][1] = "fast"
    elif damage == "residue":
        data["residues"] = [0.05, 0.6]
    elif damage == "rising_supply":
        data["droop"]["linear"] = [-1.5]
    elif damage == "form":
        data["form"] = "period fit"
    elif damage == "droop_elsewhere":
        data["droop"]["temp"] = 25.0
    (tmp_path / "t.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        tables.OscTable.load(tmp_path / "t.json")


def test_table_in_the_former_form_loads_as_its_fits(tmp_path):
    former = {"corner": "tt", "vdd": 0.7, "temperatures": [0, 105], "source": "test table typed in by hand",
              "fits": [{"t0": FLAT.t0, "a_band": FLAT.a_band, "a_fine": FLAT.a_fine, "a_cross": 0.0},
                       {"t0": HOT.t0, "a_band": HOT.a_band, "a_fine": HOT.a_fine, "a_cross": 0.0}],
              "supply_sensitivity": -1.5}
    (tmp_path / "t.json").write_text(json.dumps(former))
    loaded = tables.OscTable.load(tmp_path / "t.json")
    assert loaded == table(hot=HOT, sensitivity=-1.5) == table(hot=HOT)
    former["fits"][0]["a_band"] = -1e-12
    (tmp_path / "t.json").write_text(json.dumps(former))
    with pytest.raises(ValueError, match="grow with the band"):
        tables.OscTable.load(tmp_path / "t.json")


def test_truncated_table_file_fails(tmp_path):
    table().save(tmp_path / "t.json")
    text = (tmp_path / "t.json").read_text()
    (tmp_path / "t.json").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        tables.OscTable.load(tmp_path / "t.json")


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.OscTable.load(tmp_path / "none.json")


# HEADER EDITS

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param cap_scale=1.0\n"


def test_header_temperature_and_supply_replaced():
    text = tables.header_at(HEADER, temp=105, vdd=0.665)
    assert ".temp 105\n" in text and ".temp 25" not in text
    assert ".param vdd=0.665\n" in text
    assert tables.corner_temperature(text) == 105


def test_header_without_temperature_fails():
    with pytest.raises(Exception, match="temp"):
        tables.header_at(HEADER.replace(".temp 25\n", ""), temp=0)


def test_header_with_two_supplies_fails():
    with pytest.raises(Exception, match="vdd"):
        tables.header_at(HEADER + ".param vdd=0.8\n", vdd=0.6)


def test_supply_step_taken_at_the_nearer_end():
    assert tables.supply_temperature(25) == 0
    assert tables.supply_temperature(105) == 105
    assert tables.supply_temperature(0) == 0


# BAND LINES

# Bands 0, 4 and 31 measured: 100 ps at band 0, 10 ps a placed band code, 0.1 ps a fine code at
# band 0 and 0.2 ps at band 31, and a residue of 0.1 unit cell for each band bit set
LINES = [[100 * PS, 125.5 * PS], [139 * PS, 165.7 * PS], [409.5 * PS, 460.5 * PS]]


def band_table(residue=0.1, linear=2.0, square=8.0):
    droop = {"temp": 0.0, "periods": [100 * PS, 400 * PS], "linear": [linear, linear + 1], "square": [square, 0.0]}
    hot = [[1.2 * start, 1.2 * end] for start, end in LINES]
    return tables.OscTable(corner="tt", vdd=0.7, source="test table typed in by hand", bands=[0, 4, 31],
                           lines=[LINES, hot], residues=[residue, residue], droop=droop)


def test_band_lines_interpolate_in_the_placed_band_code():
    ring = band_table()
    # band 3 sits at 3 - 0.2 = 2.8 of the 3.9 units from band 0 to band 4
    assert ring.period(3, 0, 0, 0.7) == pytest.approx(100 * PS + 39 * PS * 2.8 / 3.9)
    assert ring.period(3, 255, 0, 0.7) == pytest.approx(125.5 * PS + 40.2 * PS * 2.8 / 3.9)
    assert ring.period(3, 255, 105, 0.7) == pytest.approx(1.2 * ring.period(3, 255, 0, 0.7))
    # the carry 15 to 16 clears three more bits than 16 to 17 sets, so its step is 0.4 units longer
    lines = ring.fit_at(0)
    carry = lines.period(16, 0) - lines.period(15, 0)
    plain = lines.period(17, 0) - lines.period(16, 0)
    assert carry - plain == pytest.approx(0.4 * (409.5 - 139) / (31 - 0.5 - 3.9) * PS)
    assert ring.period(4, 100, 52.5, 0.7) == pytest.approx(1.1 * ring.period(4, 100, 0, 0.7))


def test_band_lines_give_k_and_h_of_each_band():
    lines = band_table(residue=0.0).fit_at(0)
    assert lines.fine_step(0) == pytest.approx(0.1 * PS)
    assert lines.fine_step(4) == pytest.approx(26.7 / 255 * PS)
    assert lines.band_step(0, 0) == pytest.approx(9.75 * PS / (0.1 * PS))
    assert lines.codes_for(1 / lines.period(2, 130)) == (2, 130)
    with pytest.raises(ValueError):
        lines.band_step(31, 0)


def test_droop_stretch_follows_both_depths_and_the_code():
    ring = band_table()
    for drop in (0.009, 0.020, 0.035):
        assert ring.period(0, 0, 0, 0.7 - drop) == pytest.approx(100 * PS * (1 + 2.0 * drop + 8.0 * drop ** 2))
    # interpolated in period between the two codes measured
    share = (165.7 - 100) / 300
    assert ring.stretch(4, 255, 0.665) == pytest.approx((2.0 + share) * 0.035 + 8.0 * (1 - share) * 0.035 ** 2)
    assert ring.supply_sensitivity == pytest.approx(-(2.5 + 4.0 * 0.035))
    assert ring.fine_step_ui(0, 0, 0, 0.665, 16) == pytest.approx(16 * 0.1 / 100)


def test_droop_terms_pass_through_both_depths():
    linear, square = tables.droop_terms((0.020, 0.035), (0.04664, 0.08470))
    assert linear * 0.020 + square * 0.020 ** 2 == pytest.approx(0.04664)
    assert linear * 0.035 + square * 0.035 ** 2 == pytest.approx(0.08470)
    assert square > 0       # convex, as at ss
    with pytest.raises(ValueError):
        tables.droop_terms((0.035, 0.020), (0.08470, 0.04664))


def test_droop_that_shortens_the_period_fails():
    with pytest.raises(ValueError, match="stretch"):
        band_table(linear=2.0, square=-20.0)


def test_residue_found_from_the_measured_bands():
    bands = [0, 1, 2, 3, 4, 7, 8, 16, 31]
    for residue in (0.0, 0.05, 0.12):
        lines = [[(100 + 10 * (b - residue * tables.popcount(b))) * PS,
                  (130 + 11 * (b - residue * tables.popcount(b))) * PS] for b in bands]
        assert tables.residue_of(bands, lines) == pytest.approx(residue)
    with pytest.raises(ValueError):
        tables.residue_of([0, 16, 31], lines[:3])


def test_scaled_table_stretches_every_period():
    ring = band_table()
    longer = ring.scaled(1.25, "stretched for a test")
    assert longer.period(9, 33, 40, 0.68) == pytest.approx(1.25 * ring.period(9, 33, 40, 0.68))
    assert longer.source == "stretched for a test"
    with pytest.raises(ValueError):
        ring.scaled(0.0, "none")
