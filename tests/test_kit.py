from pathlib import Path

import pytest

from akaread import kit

CASES = Path(__file__).parent / "cases"


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_limits_with_wrong_kit_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(CASES / "limits_nokit.toml")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_corner_section_not_in_model_file_fails():
    corner = kit.corners(CASES / "limits_bad_section.toml")["xx_27"]
    with pytest.raises(kit.KitError, match="no section mos_xx"):
        kit.corner_header(corner)


def test_locked_corners_are_read():
    corners = kit.corners()
    assert set(corners) == {"tt_27", "ss_125", "ff_m40"}
    assert "res_bcs" in kit.corner_header(corners["ff_m40"])


def test_crossings_name_real_model_sections():
    crossings = kit.corners(kit.CROSSINGS)
    assert {"ss_m40", "ff_125"} <= set(crossings)
    for corner in crossings.values():
        kit.corner_header(corner)


def test_unknown_corner_fails():
    from akaread import sim
    with pytest.raises(kit.KitError, match="no corner nocorner"):
        sim.corner("nocorner")


def test_limits_without_kit_fail():
    with pytest.raises(kit.KitError, match="names kit None"):
        kit.corners(CASES / "limits_no_kit.toml")
