import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import compare_runs  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, name, rows):
    path = folder / name
    path.write_text(HEADER + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows))
    return path


def test_rows_pair_up_by_row_and_corner(tmp_path):
    base = compare_runs.read_values(values_file(tmp_path, "a.csv", [("range_low", "ff", "2.31", "GHz"),
                                                                   ("range_low", "ss", "1.90", "GHz")]))
    doubled = compare_runs.read_values(values_file(tmp_path, "b.csv", [("range_low", "ss", "1.71", "GHz"),
                                                                      ("range_low", "ff", "2.05", "GHz")]))
    table = compare_runs.side_by_side(base, doubled)
    assert table == [("range_low", "ff", "2.31", "2.05", "GHz"), ("range_low", "ss", "1.90", "1.71", "GHz")]


def test_a_row_missing_from_one_run_reads_none(tmp_path):
    base = compare_runs.read_values(values_file(tmp_path, "a.csv", [("droop_stretch", "tt", "4.6", "%")]))
    doubled = compare_runs.read_values(values_file(tmp_path, "b.csv", [("droop_stretch", "tt", "", "%")]))
    assert compare_runs.side_by_side(base, doubled) == [("droop_stretch", "tt", "4.6", "none", "%")]
    assert compare_runs.side_by_side(doubled, base) == [("droop_stretch", "tt", "none", "4.6", "%")]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        compare_runs.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;figure\nrange_low;2.3\n")
    with pytest.raises(ValueError):
        compare_runs.read_values(garbled)
    with pytest.raises(ValueError):
        compare_runs.side_by_side({}, {})


def test_earlier_rows_keep_what_the_new_run_printed(tmp_path):
    earlier = compare_runs.read_values(values_file(tmp_path, "ci.csv", [
        ("droop_stretch", "tt", "6.15", "%"), ("droop_stretch", "ss", "7.41", "%"),
        ("phase_margin", "ss", "68.3", "deg")]))
    changed = compare_runs.read_values(values_file(tmp_path, "new.csv", [("droop_stretch", "ss temp=0", "6.90", "%")]))
    base = compare_runs.earlier_rows(earlier, changed)
    assert base == {("droop_stretch", "ss temp=0"): ("7.41", "%")}
    assert compare_runs.side_by_side(base, changed) == [("droop_stretch", "ss temp=0", "7.41", "6.90", "%")]


def test_earlier_rows_need_a_new_run(tmp_path):
    earlier = compare_runs.read_values(values_file(tmp_path, "ci.csv", [("droop_stretch", "tt", "6.15", "%")]))
    with pytest.raises(ValueError):
        compare_runs.earlier_rows(earlier, {})


def test_as_is_rows_pair_with_the_changed_places(tmp_path):
    base = compare_runs.read_values(values_file(tmp_path, "a.csv", [("droop_stretch", "ss", "7.41", "%"),
                                                                   ("droop_stretch", "ff", "5.50", "%")]))
    changed = compare_runs.read_values(values_file(tmp_path, "b.csv", [("droop_stretch", "ss temp=0.0", "8.09", "%")]))
    table = compare_runs.side_by_side(compare_runs.same_places(base, changed), changed)
    assert table == [("droop_stretch", "ff", "5.50", "none", "%"), ("droop_stretch", "ss temp=0.0", "7.41", "8.09", "%")]
