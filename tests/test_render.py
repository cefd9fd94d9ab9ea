from pathlib import Path

import pytest

from akaread import kit, render, sizes
from akaread.slice import benches

CASES = Path(__file__).parent / "cases"


def test_cell_has_every_device_once():
    device = sizes.load_sizes()
    netlist = benches.render_cell()
    lines = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    assert sorted(lines) == sorted(f"X{name}" for name in device)
    assert " m=" not in netlist


def test_missing_size_key_fails():
    with pytest.raises(sizes.SizeError, match="MP_CELL has no w"):
        sizes.load_sizes(CASES / "sizes_missing_w.toml")


def test_device_missing_from_sizes_fails(tmp_path):
    import json
    table = sizes.load_sizing()
    del table["device"]["MN_CLAMP"]
    path = tmp_path / "csa_slice.json"
    path.write_text(json.dumps(table))
    with pytest.raises(render.RenderError, match="MN_CLAMP"):
        benches.render_cell(sizes_path=path)


def test_garbled_sizes_fail():
    with pytest.raises(sizes.SizeError, match="sizes_garbled.toml"):
        sizes.load_sizes(CASES / "sizes_garbled.toml")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="is missing"):
        sizes.load_sizes(tmp_path / "none.toml")


def test_finger_under_kit_minimum_fails():
    with pytest.raises(sizes.SizeError, match="finger width"):
        sizes.check_device("MN_TEST", {"w": 0.29, "l": 0.13, "ng": 2})


def test_standalone_bench_holds_corner_models():
    device = sizes.load_sizes()
    corner = kit.corners()["ss_125"]
    deck = benches.render_bench("delay", device, standalone=True, corner=corner, cell_netlist=Path("cell.spice"))
    assert "mos_ss" in deck and "res_wcs" in deck and ".temp 125" in deck
    assert deck.splitlines()[0].startswith("*")


def test_signoff_bench_has_no_models():
    deck = benches.render_bench("delay", sizes.load_sizes())
    assert ".lib" not in deck and ".include" not in deck


def test_finger_at_kit_minimum_passes():
    assert sizes.check_device("MN_TEST", {"w": 0.3, "l": 0.13, "ng": 2})["ng"] == 2


def test_fractional_finger_count_fails():
    with pytest.raises(sizes.SizeError, match="whole number"):
        sizes.check_device("MN_TEST", {"w": 1.0, "l": 0.13, "ng": 1.5})


def test_negative_length_fails():
    with pytest.raises(sizes.SizeError, match="positive"):
        sizes.check_device("MN_TEST", {"w": 1.0, "l": -0.13, "ng": 1})
