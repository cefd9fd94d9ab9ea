import math
import shutil
from pathlib import Path

import pytest

from akaread.checks import CheckError, gds, layout_check, layout_rules

CASES = Path(__file__).parent / "cases"
FIXTURES = ("latchup", "rppd", "metal", "metal_only", "driver")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: gds.write_boxes(CASES / f"layout_{name}.txt", folder / f"{name}.gds") for name in FIXTURES}


def latchup(built, cell):
    return layout_rules.latchup(*gds.load(built["latchup"], cell))


def cover(built, cell):
    return layout_rules.extblock_cover(*gds.load(built["rppd"], cell))


def spacing(built, cell, name):
    rule = next(rule for rule in layout_rules.WIDE_RULES if rule.name == name)
    return layout_rules.wide_spacing(*gds.load(built["metal"], cell), rule)


# LU.B

def test_nplus_just_inside_the_limit_passes(built):
    found = latchup(built, "tie_19p9")
    assert found.distance == pytest.approx(19.9, abs=1e-6)
    assert found.passed


def test_nplus_just_past_the_limit_fails(built):
    found = latchup(built, "tie_20p1")
    assert found.distance == pytest.approx(20.1, abs=1e-6)
    assert not found.passed


def test_latchup_distance_matches_hand_measurement(built):
    found = latchup(built, "hand")
    assert found.distance == pytest.approx(math.hypot(12, 13), abs=0.01)
    assert (found.where.x, found.where.y) == pytest.approx((13, 14))


@pytest.mark.parametrize("cell, far_edge", [("worse_left", -24), ("worse_right", 25)])
def test_farther_nplus_is_reported_in_either_order(built, cell, far_edge):
    found = latchup(built, cell)
    assert found.distance == pytest.approx(24, abs=1e-6)
    assert found.where.x == pytest.approx(far_edge)


def test_nplus_without_any_tie_fails(built):
    found = latchup(built, "no_tie")
    assert math.isinf(found.distance)
    assert not found.passed


def test_nplus_inside_nwell_is_left_out(built):
    assert latchup(built, "in_nwell").distance == pytest.approx(5, abs=1e-6)


def test_grid_error_is_small_against_the_limit(built):
    assert latchup(built, "hand").error < 0.005 * layout_rules.LATCHUP_LIMIT


def test_latchup_without_activ_layer_fails(built):
    with pytest.raises(CheckError, match="no Activ layer 1/0"):
        layout_rules.latchup(*gds.load(built["metal_only"]))


# EXTBLOCK OVER RPPD

def test_covered_rppd_body_passes(built):
    found = cover(built, "covered")
    assert len(found.bodies) == 1 and found.bodies[0].area == pytest.approx(1.5)
    assert found.passed


def test_rppd_body_without_extblock_fails(built):
    found = cover(built, "missing")
    assert not found.passed
    assert found.uncovered[0].uncovered == pytest.approx(1.5)


def test_uncovered_area_matches_hand_measurement(built):
    assert cover(built, "half").uncovered[0].uncovered == pytest.approx(0.75)


@pytest.mark.parametrize("cell, left", [("bare_left", 0), ("bare_right", 5)])
def test_barer_body_is_reported_first_in_either_order(built, cell, left):
    found = cover(built, cell).uncovered
    assert [body.uncovered for body in found] == pytest.approx([1.5, 0.75])
    assert found[0].box.left == pytest.approx(left)


def test_rhigh_body_is_not_an_rppd(built):
    assert cover(built, "rhigh").bodies == []


def test_rppd_check_without_gatpoly_layer_fails(built):
    with pytest.raises(CheckError, match="no GatPoly layer 5/0"):
        layout_rules.extblock_cover(*gds.load(built["metal_only"]))


# WIDE-LINE SPACING

@pytest.mark.parametrize("cell, name, margin", [
    ("m1_0p21", "M1.e", -0.01),
    ("m3_0p23_run1p1", "M3.e", -0.01),
    ("m1_wide_0p59", "M1.f", -0.01),
    ("m4_wide_0p59", "M4.f", -0.01),
    ("tm2_4p9", "TM2.bR", -0.1),
])
def test_wide_line_too_close_fails(built, cell, name, margin):
    found = spacing(built, cell, name)
    assert found.margin == pytest.approx(margin, abs=1e-6)
    assert not found.passed


@pytest.mark.parametrize("cell, name, margin", [
    ("m1_0p23", "M1.e", 0.01),
    ("m3_0p25_run1p1", "M3.e", 0.01),
    ("m1_wide_0p61", "M1.f", 0.01),
    ("m4_wide_0p61", "M4.f", 0.01),
    ("tm2_5p1", "TM2.bR", 0.1),
])
def test_wide_line_far_enough_passes(built, cell, name, margin):
    found = spacing(built, cell, name)
    assert found.margin == pytest.approx(margin, abs=1e-6)
    assert found.passed


def test_short_parallel_run_is_not_held_to_the_wide_rule(built):
    found = spacing(built, "m3_0p23_run0p9", "M3.e")
    assert found.wide == 1 and found.margin is None
    assert found.passed


def test_wide_pair_at_0p59_still_meets_the_narrow_rule(built):
    assert spacing(built, "m1_wide_0p59", "M1.e").passed


@pytest.mark.parametrize("cell, left, right", [("m1_worse_left", -0.2, 0.0), ("m1_worse_right", 0.31, 0.51)])
def test_closer_neighbour_is_reported_in_either_order(built, cell, left, right):
    found = spacing(built, cell, "M1.e")
    assert found.margin == pytest.approx(-0.02, abs=1e-6)
    assert (found.pair.left, found.pair.right) == pytest.approx((left, right))


def test_margin_matches_hand_measurement(built):
    found = spacing(built, "hand", "M1.e")
    assert found.margin == pytest.approx(0.08, abs=1e-6)
    assert (found.pair.left, found.pair.right) == pytest.approx((0.5, 0.8))


def test_narrow_line_has_nothing_to_check(built):
    layout, cell = gds.load(built["metal_only"])
    found = layout_rules.wide_spacing(layout, cell, layout_rules.WIDE_RULES[0])
    assert found.present and found.wide == 0 and found.passed


def test_spacing_without_metal1_layer_fails(built):
    with pytest.raises(CheckError, match="no Metal1 layer 8/0"):
        layout_rules.wide_spacings(*gds.load(built["latchup"], "hand"))


# FILES AND CELLS

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        gds.load(tmp_path / "csa_slice.gds")


def test_text_file_named_gds_fails(tmp_path):
    path = shutil.copy(CASES / "layout_metal.txt", tmp_path / "csa_slice.gds")
    with pytest.raises(CheckError, match="not a readable GDS"):
        gds.load(path)


def test_truncated_gds_fails(built, tmp_path):
    path = tmp_path / "csa_slice.gds"
    data = built["metal"].read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(CheckError, match="not a readable GDS"):
        gds.load(path, "hand")


def test_unknown_cell_fails(built):
    with pytest.raises(CheckError, match="no cell nocell"):
        gds.load(built["metal"], "nocell")


def test_file_of_many_top_cells_needs_a_cell_name(built):
    with pytest.raises(CheckError, match="top cells"):
        gds.load(built["metal"])


# DRIVER

def test_driver_passes_a_clean_cell(built, capsys):
    assert layout_check.main([built["driver"]], cell="good") == 0
    printed = capsys.readouterr().out
    assert "5.000 um" in printed and "margin +0.020 um" in printed and "no common-centroid group" in printed


def test_driver_fails_a_cell_past_lu_b(built, capsys):
    assert layout_check.main([built["driver"]], cell="far") == 1
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("LU.b"))
    assert "20.500 um" in row and row.endswith("FAIL")


def test_driver_fails_a_check_that_cannot_run(built, capsys):
    assert layout_check.main([built["metal_only"]]) == 1
    assert "no Activ layer" in capsys.readouterr().out


def test_driver_fails_a_missing_file(tmp_path, capsys):
    assert layout_check.main([tmp_path / "csa_slice.gds"]) == 1
    assert "is missing" in capsys.readouterr().err
