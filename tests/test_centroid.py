import runpy
from pathlib import Path

import klayout.db as kdb
import pytest

from akaread.checks import CheckError, centroid, gds, layout_check

CASES = Path(__file__).parent / "cases"
ROWS = runpy.run_path(str(CASES / "centroid_rows.py"))
TOP = ROWS["TOP"]


def build(tmp_path, row, group="MIRROR", offset=None, layers=("Activ", "GatPoly")):
    """A GDS with one unit cell per entry of row, placed in the top cell or in a sub-cell at offset (um)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    parent = top
    if offset is not None:
        parent = layout.create_cell("row")
        top.insert(kdb.DCellInstArray(parent.cell_index(), kdb.DTrans(kdb.DVector(offset, 0))))

    counts = {}
    for device, x in row:
        index = counts.get(device, 0)
        counts[device] = index + 1
        unit = layout.create_cell(f"{TOP}__{group}__{device}__u{index}")
        for name in layers:
            unit.shapes(layout.layer(*gds.LAYERS[name])).insert(kdb.DBox(*ROWS[name.upper()]))
        parent.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(x, 0))))

    path = tmp_path / f"{TOP}.gds"
    layout.write(str(path))
    return path


def only_group(path):
    found = centroid.groups(*gds.load(path))
    assert len(found) == 1
    return found[0]


def offsets(group):
    return {device.name: device.offset for device in group.devices}


def test_symmetric_group_passes(tmp_path):
    group = only_group(build(tmp_path, ROWS["SYMMETRIC"]))
    assert group.name == "MIRROR" and group.centre == pytest.approx(2500)
    assert offsets(group) == pytest.approx({"MP_CELL": 0, "MP_REF": 0})
    assert group.left_dummy and group.right_dummy and group.passed


def test_unit_moved_by_one_pitch_fails(tmp_path):
    group = only_group(build(tmp_path, ROWS["MOVED"]))
    assert offsets(group)["MP_REF"] == pytest.approx(500)
    assert not group.passed


def test_group_without_right_dummy_fails(tmp_path):
    group = only_group(build(tmp_path, ROWS["NO_RIGHT_DUMMY"]))
    assert group.left_dummy and not group.right_dummy
    assert not group.passed


def test_offset_at_the_limit_passes(tmp_path):
    group = only_group(build(tmp_path, ROWS["AT_LIMIT"]))
    assert offsets(group)["MP_REF"] == pytest.approx(centroid.LIMIT)
    assert group.passed


def test_offset_past_the_limit_fails(tmp_path):
    group = only_group(build(tmp_path, ROWS["PAST_LIMIT"]))
    assert offsets(group)["MP_REF"] == pytest.approx(15)
    assert not group.passed


def test_offsets_match_hand_measurement(tmp_path):
    group = only_group(build(tmp_path, ROWS["HAND"]))
    assert group.centre == pytest.approx(2500)
    assert offsets(group) == pytest.approx({"MP_CELL": -1000, "MP_REF": 1000})


@pytest.mark.parametrize("row, offset", [("CELL_LEFT", -2000), ("CELL_RIGHT", 2000)])
def test_farther_device_is_reported_in_either_order(tmp_path, row, offset):
    worst = only_group(build(tmp_path, ROWS[row])).worst
    assert worst.name == "MP_CELL" and worst.offset == pytest.approx(offset)


def test_nested_placement_is_measured_in_top_coordinates(tmp_path):
    group = only_group(build(tmp_path, ROWS["HAND"], offset=7.0))
    assert group.centre == pytest.approx(9500)
    assert offsets(group) == pytest.approx({"MP_CELL": -1000, "MP_REF": 1000})


def test_unit_without_gate_fails(tmp_path):
    path = build(tmp_path, ROWS["SYMMETRIC"], layers=("Activ",))
    with pytest.raises(CheckError, match="lacks GatPoly or Activ"):
        centroid.groups(*gds.load(path))


def test_unit_placed_twice_fails(tmp_path):
    layout, top = gds.load(build(tmp_path, ROWS["SYMMETRIC"]))
    unit = layout.cell(f"{TOP}__MIRROR__DUMMY__u0")
    top.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(kdb.DVector(9, 0))))
    with pytest.raises(CheckError, match="placed more than once"):
        centroid.groups(layout, top)


def test_units_of_another_top_cell_are_not_a_group(tmp_path):
    layout, top = gds.load(build(tmp_path, ROWS["SYMMETRIC"]))
    top.name = "other_slice"
    assert centroid.groups(layout, top) == []


def test_expected_group_that_is_missing_fails(tmp_path):
    layout, top = gds.load(build(tmp_path, ROWS["SYMMETRIC"]))
    rows = layout_check.centroid_rows(layout, top, ["MIRROR", "LATCH"])
    assert ("LATCH group", "missing", "expected", "", "FAIL") in rows
    assert all(row[-1] == "pass" for row in rows if row[0].startswith("MIRROR"))


def test_driver_fails_a_slice_without_the_expected_group(tmp_path, capsys):
    path = gds.write_boxes(CASES / "layout_driver.txt", tmp_path / "driver.gds")
    assert layout_check.main([path], cell="good", groups=["MIRROR"]) == 1
    assert "MIRROR group  missing" in capsys.readouterr().out
