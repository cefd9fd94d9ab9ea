import json
import math
from pathlib import Path

import numpy as np
import pytest

from akaread import kit, results, tables

CASES = Path(__file__).parent / "cases"
AREA_LAW_TOLERANCE = 0.25
PREDICTION_TOLERANCE = 0.20


@pytest.fixture(scope="module")
def built():
    """The tables that make tables wrote; a missing table fails here rather than skipping."""
    tables.load_pelgrom()
    return tables.TABLES


def relative(value, reference):
    return abs(value / reference - 1)


# AREA LAW

@pytest.mark.parametrize("kind", tables.DEVICES)
def test_area_law_at_small_and_large_pairs(built, kind, tmp_path):
    # Seeds apart from the fit's, so the pairs here are fresh draws.
    for index, side in enumerate((0.5, 4.0)):
        measured = tables.run_pair(kind, side, 7000 + index, 200, tmp_path / f"pair_{side:g}")
        predicted = tables.pair_sigma(kind, side, side)
        for key in ("sigma_vt", "sigma_beta"):
            assert relative(predicted[key], measured[key]) < AREA_LAW_TOLERANCE, (
                f"area law off for {kind} at {side * side:g} um2: {key} predicted {predicted[key]:.4g},"
                f" measured {measured[key]:.4g}"
            )


def test_fit_agrees_with_the_kit_mismatch_parameters(built):
    # The kit draws each device's threshold with sigma delvto_mm/sqrt(WL), so a pair has sqrt(2) times that.
    for kind, fit in tables.load_pelgrom().items():
        assert relative(fit["a_vt"], math.sqrt(2) * fit["kit"]["delvto"]) < 0.10


def test_fit_recovers_a_known_coefficient():
    points = [{"w": side, "l": side, "sigma": 4e-3 / side} for side in (0.5, 1.0, 4.0)]
    coefficient, rms, worst = tables.fit_area_law(points, "sigma")
    assert coefficient == pytest.approx(4e-3)
    assert rms == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_reports_the_worst_residual_in_either_order(order):
    points = [{"w": 1.0, "l": 1.0, "sigma": 1.0}, {"w": 4.0, "l": 4.0, "sigma": 0.25 * 1.2}]
    _, _, worst = tables.fit_area_law(points[::order], "sigma")
    _, _, other = tables.fit_area_law(points, "sigma")
    assert worst == pytest.approx(other)
    assert worst > 0.05


def test_fit_needs_two_areas():
    with pytest.raises(tables.TableError, match="too few"):
        tables.fit_area_law([{"w": 1.0, "l": 1.0, "sigma": 1.0}], "sigma")


def pair_output(weak, strong, samples=3):
    lines = [f"gm_id_weak = {weak}", f"gm_id_strong = {strong}"]
    for index in range(samples):
        lines += [f"log_ratio_weak = {0.01 * index}", f"log_ratio_strong = {0.002 * index}", f"delta_vth = {1e-4 * index}"]
    return "\n".join(lines)


def test_pair_biases_just_apart_enough_pass():
    tables.pair_statistics(pair_output(10.1, 5.0), 3)


def test_pair_biases_too_close_fail():
    with pytest.raises(tables.TableError, match="too close"):
        tables.pair_statistics(pair_output(9.9, 5.0), 3)


def test_pair_output_short_of_samples_fails():
    with pytest.raises(tables.TableError, match="expected 4"):
        tables.pair_statistics(pair_output(20.0, 3.0, samples=3), 4)


def test_pair_output_garbled_fails():
    with pytest.raises(results.ResultError):
        tables.pair_statistics(pair_output(20.0, 3.0).replace("delta_vth = 0.0001", "delta_vth = 1e-4e"), 3)


# PREDICTIONS AGAINST A FRESH OPERATING POINT

@pytest.mark.parametrize(
    "device, corner_name, width, length, fingers, vgs",
    [("nmos", "tt_27", 3.0, 0.35, 2, 0.55), ("pmos", "ff_m40", 6.0, 0.7, 3, 0.6)],
)
def test_gm_and_vdsat_against_the_operating_point(built, tmp_path, device, corner_name, width, length, fingers, vgs):
    corner = kit.corners()[corner_name]
    point = tables.operating_point(device, corner, width, length, fingers, vgs, tmp_path)
    predicted = tables.predict(device, corner, length, point["ids"], width)
    assert relative(predicted["gm"], point["gm"]) < PREDICTION_TOLERANCE
    assert relative(predicted["vdsat"], point["vdss"]) < PREDICTION_TOLERANCE
    assert relative(predicted["ft"], point["fug"]) < PREDICTION_TOLERANCE
    assert relative(predicted["gm_gds"], point["gm"] / point["gds"]) < PREDICTION_TOLERANCE


def test_current_sigma_combines_both_terms(built):
    sigma = tables.pair_sigma("nmos", 2.0, 1.0, gm_id=10.0)
    assert sigma["sigma_current"] == pytest.approx(math.hypot(10.0 * sigma["sigma_vt"], sigma["sigma_beta"]))
    assert sigma["sigma_vt"] == pytest.approx(tables.pair_sigma("nmos", 1.0, 2.0)["sigma_vt"])


# LOOKUP

def test_lookup_at_a_grid_length_returns_the_table(built):
    table = tables.load("nmos", "tt", 27)
    curve = table.curves[0.5]
    index = len(curve["gm_id"]) // 2
    assert table.lookup(0.5, curve["gm_id"][index], "vdsat") == pytest.approx(curve["vdsat"][index])


def test_lookup_just_outside_gm_id_range_fails(built):
    table = tables.load("pmos", "ss", 125)
    top = table.curves[1.0]["gm_id"][0]
    bottom = table.curves[1.0]["gm_id"][-1]
    table.lookup(1.0, top * 0.999, "id_w")
    table.lookup(1.0, bottom * 1.001, "id_w")
    with pytest.raises(tables.TableError, match="outside"):
        table.lookup(1.0, top * 1.001, "id_w")
    with pytest.raises(tables.TableError, match="outside"):
        table.lookup(1.0, bottom * 0.999, "id_w")


@pytest.mark.parametrize("length", [0.129, 2.001])
def test_length_just_outside_the_table_fails(built, length):
    with pytest.raises(tables.TableError, match="outside 0.13 to 2 um"):
        tables.load("nmos", "tt", 27).lookup(length, 10.0, "id_w")


def test_current_beyond_the_sweep_fails(built):
    table = tables.load("nmos", "ff", -40)
    highest = table.curves[0.13]["id_w"][-1]
    table.bias(0.13, 1.0, highest * 0.99)
    with pytest.raises(tables.TableError, match="id_w"):
        table.bias(0.13, 1.0, highest * 1.01)


def test_temperature_not_in_the_tables_fails(built):
    with pytest.raises(tables.TableError, match="nmos_tt_50.json is missing"):
        tables.load("nmos", "tt", 50)


def test_unknown_device_fails(built):
    with pytest.raises(tables.TableError, match="no device"):
        tables.load("npn", "tt", 27)


def test_garbled_table_file_fails(tmp_path):
    (tmp_path / "nmos_tt_27.json").write_text("{ not json")
    with pytest.raises(tables.TableError, match="nmos_tt_27.json"):
        tables.load("nmos", "tt", 27, folder=tmp_path)


def test_table_without_lengths_fails(tmp_path):
    (tmp_path / "nmos_tt_27.json").write_text(json.dumps({"device": "sg13_lv_nmos", "width": 4.0}))
    with pytest.raises(tables.TableError, match="not a gm/ID table"):
        tables.load("nmos", "tt", 27, folder=tmp_path)


# SWEEP DECKS AND THEIR OUTPUT

def test_corner_not_in_the_model_file_fails():
    with pytest.raises(kit.KitError, match="no section mos_xx"):
        tables.sweep_deck("xx", 27)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        tables.sweep_deck("tt", 27)


def test_sweep_output_is_read():
    columns = tables.read_sweep(CASES / "sweep_three_rows.txt", points=3)
    assert columns["vgs"].tolist() == [0.0, 0.005, 0.01]
    assert columns["n0_ids"][1] == pytest.approx(8.643569514e-11)


def test_sweep_output_short_of_points_fails():
    with pytest.raises(tables.TableError, match="3 rows, expected 241"):
        tables.read_sweep(CASES / "sweep_three_rows.txt")


def test_garbled_sweep_output_fails():
    with pytest.raises(tables.TableError, match="sweep_garbled.txt:3: a field is not a number"):
        tables.read_sweep(CASES / "sweep_garbled.txt", points=3)


def test_empty_sweep_output_fails():
    with pytest.raises(tables.TableError, match="is empty"):
        tables.read_sweep(CASES / "sweep_empty.txt", points=3)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing"):
        tables.read_sweep(tmp_path / "sweep.txt")


def test_sweep_with_other_columns_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text((CASES / "sweep_three_rows.txt").read_text().replace("n0_gm ", "n0_gx "))
    with pytest.raises(tables.TableError, match="header"):
        tables.read_sweep(path, points=3)


def synthetic_columns(peak):
    vgs = np.linspace(0, 1.2, 60)
    gm_id = np.concatenate([np.linspace(10, 30, peak + 1)[:-1], np.linspace(30, 2, 60 - peak)])
    ids = np.exp(np.cumsum(np.full(60, 0.02)))
    return {"vgs": vgs, "n0_ids": ids, "n0_gm": gm_id * ids, "n0_gds": ids / 10, "n0_vdss": vgs, "n0_cgg": ids * 0 + 1e-15}


@pytest.mark.parametrize("peak", [5, 25])
def test_curves_start_at_the_peak_of_gm_id(peak):
    curves = tables.device_curves(synthetic_columns(peak), "n", 0)
    assert curves["gm_id"][0] == pytest.approx(30)
    assert len(curves["gm_id"]) == 60 - peak


def test_curves_with_a_second_rise_fail():
    columns = synthetic_columns(5)
    columns["n0_gm"][40] = columns["n0_gm"][39] * 1.5
    with pytest.raises(tables.TableError, match="monotonically"):
        tables.device_curves(columns, "n", 0)


def test_ngspice_error_fails_the_sweep(tmp_path, monkeypatch):
    from akaread import ngspice
    monkeypatch.setattr(tables, "sweep_deck", lambda process, temp: "* broken\nXM1 a b c d no_such_model\n.op\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        tables.run_sweep("tt", 27, tmp_path)
