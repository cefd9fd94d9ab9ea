import math

import pytest

from akaread import kit, ngspice, results, sizes
from akaread.slice import benches, estimate

# The estimate must catch a factor of 2 in either direction.
TOLERANCE = 1.4


def test_lrs_delay_agrees_with_estimate_at_tt(tmp_path):
    lrs, hrs = benches.run_bench("delay", "tt_27", tmp_path / "delay", ["delay_ns"])["delay_ns"]
    predicted = estimate.estimate("tt_27", folder=tmp_path / "estimate")["delay_ns"]
    assert 1 / TOLERANCE < lrs / predicted < TOLERANCE, (lrs, predicted)
    assert hrs > 0


def point(scale_capacitance=1.0, scale_current=1.0):
    values = {}
    for probe in estimate.probes():
        prefix = f"{probe.name}_{probe.bias}_"
        values.update({
            prefix + "gm": 300e-6, prefix + "ids": 30e-6 * scale_current, prefix + "cgg": 2e-15 * scale_capacitance,
            prefix + "cgsol": 1e-15 * scale_capacitance, prefix + "cgdol": 1e-15 * scale_capacitance,
            prefix + "cjd": 0.5e-15 * scale_capacitance,
        })
    return values


TIMING = {"edge_ns": 0.05, "integrate_ns": 0.25, "load_ff": 5.0}


def test_time_constant_follows_capacitance():
    small = estimate.lrs_delay(point(), 20e-15, 0.3, 0.05, TIMING, 1.2)
    large = estimate.lrs_delay(point(), 40e-15, 0.3, 0.05, TIMING, 1.2)
    assert large["tau_ps"] == pytest.approx(2 * small["tau_ps"])


def test_regeneration_shrinks_with_a_larger_start():
    slow = estimate.lrs_delay(point(), 20e-15, 0.3, 0.01, TIMING, 1.2)
    fast = estimate.lrs_delay(point(), 20e-15, 0.3, 0.1, TIMING, 1.2)
    assert slow["regeneration_ps"] > fast["regeneration_ps"]
    assert slow["regeneration_ps"] - fast["regeneration_ps"] == pytest.approx(slow["tau_ps"] * math.log(10))


def test_start_beyond_the_split_needs_no_regeneration():
    parts = estimate.lrs_delay(point(), 20e-15, 0.3, 0.5, TIMING, 1.2)
    assert parts["regeneration_ps"] == 0


def test_common_mode_overlaps_count_only_differentially():
    common, differential = estimate.node_capacitance(point())
    assert differential - common == pytest.approx(4 * 2e-15)


def test_missing_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run_deck", lambda *arguments, **keywords: "MN_LAT_X_cm_gm = 1e-4\n")
    with pytest.raises(results.ResultError, match="no value printed"):
        estimate.operating_points(sizes.load_sizes(), kit.corners()["tt_27"], tmp_path, 0.3)


def test_common_mode_above_the_slew_target_leaves_no_slew():
    parts = estimate.lrs_delay(point(), 20e-15, 1.0, 0.05, TIMING, 1.2)
    assert parts["slew_ps"] == 0
    below = estimate.lrs_delay(point(), 20e-15, 0.3, 0.05, TIMING, 1.2)
    assert below["slew_ps"] > 0
