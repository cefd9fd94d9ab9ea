import json
import math
import statistics

import pytest

from akaread import kit, sizes
from akaread.reference import benches, engine, netlist

BUILT = netlist.OUT
# A prediction must lie within this ratio of its simulation, which a factor of 2 breaks.
RATIO = 1.5


@pytest.fixture(scope="module")
def built():
    return netlist.load()


# CORNERS
def test_corner_with_an_unknown_hbt_section_fails():
    corner = dict(kit.corners()["tt_27"], hbt="nokit")
    with pytest.raises(kit.KitError, match="hbt_nokit"):
        kit.corner_header(corner)


def test_worst_corner_is_the_same_in_both_orders():
    assert engine.worst({"tt_27": 3.0, "ff_m40": 2.0}) == "ff_m40"
    assert engine.worst({"ff_m40": 2.0, "tt_27": 3.0}) == "ff_m40"
    assert engine.worst({"tt_27": 2.0, "ff_m40": 2.0}) == engine.worst({"ff_m40": 2.0, "tt_27": 2.0}) == "ff_m40"
    with pytest.raises(netlist.BandgapError):
        engine.worst({})


# START-UP
def window(threshold, zero=0.01e-6, operating=2e-6):
    return {"zero": zero, "threshold": threshold, "operating": operating}


def test_startup_threshold_inside_every_window_passes():
    found = engine.check_startup({"tt_27": window(0.3e-6), "ff_m40": window(0.5e-6, operating=1.7e-6)})
    assert found["worst"] == "ff_m40"


@pytest.mark.parametrize("threshold", [0.009e-6, 0.01e-6, 2e-6, 2.01e-6])
def test_startup_threshold_outside_one_corner_is_refused(threshold):
    with pytest.raises(netlist.BandgapError, match="ss_125"):
        engine.check_startup({"tt_27": window(0.3e-6), "ss_125": window(threshold)})


@pytest.mark.parametrize("point", [{"zero": 0.0, "operating": 2e-6}, {"zero": 0.0, "threshold": "x", "operating": 1.0}])
def test_startup_point_missing_or_garbled_is_refused(point):
    with pytest.raises(netlist.BandgapError, match="not a number"):
        engine.check_startup({"tt_27": point})


def test_zero_state_is_the_last_current_before_the_taps_restore():
    q1 = [0.0, 1e-9, 2e-9, 5e-9, 1e-6]
    difference = [0.0, 0.5e-3, 1.0e-3, 2.0e-3, -1e-3]
    assert engine.zero_state_current(q1, difference, 1.5e-3) == 2e-9
    with pytest.raises(netlist.BandgapError):
        engine.zero_state_current(q1, difference, 3e-3)
    with pytest.raises(netlist.BandgapError):
        engine.zero_state_current(q1, difference[:-1], 1.5e-3)
    with pytest.raises(netlist.BandgapError):
        engine.zero_state_current(q1, [2e-3] * 5, 1.5e-3)


# RULES
def ideal_difference(temp):
    return engine.BOLTZMANN * (temp + 273.15) * math.log(8)


def test_zero_tc_ratio_against_a_hand_slope():
    # A slope of -1.8 mV/K at 42.5 C needs R2/R1 = 1.8e-3 / (k/q ln 8), 10.04 by hand, and the curvature then
    # puts the peak at 42.5 C.
    curve = [(temp, 0.7 - 1.8e-3 * (temp - 27) - 2e-6 * (temp - 42.5) ** 2, ideal_difference(temp))
             for temp in range(-40, 130, 5)]
    assert engine.ztc_ratio(curve) == pytest.approx(10.04, rel=1e-3)
    assert engine.peak_temperature(curve, 10.04) in (40, 45)
    with pytest.raises(netlist.BandgapError):
        engine.ztc_ratio([(temp, 0.5 + 1e-3 * temp, ideal_difference(temp)) for temp in range(-40, 130, 5)])


def test_curve_without_a_vbe_difference_is_refused():
    # No k/q ln 8 stands in for a difference that the simulation did not give.
    curve = [(temp, 0.7 - 1.8e-3 * (temp - 27), ideal_difference(temp)) for temp in range(-40, 130, 5)]
    curve[10] = curve[10][:2]
    for rule in (engine.ztc_ratio, lambda points: engine.core_voltage(points, 10.0),
                 lambda points: engine.peak_temperature(points, 10.0)):
        with pytest.raises(netlist.BandgapError, match="no simulated Vbe difference"):
            rule(curve)
    with pytest.raises(netlist.BandgapError, match="no simulated Vbe difference"):
        engine.ratio_correction((0.49, 0.51), 0.5, curve, 10.0, 1.0)


@pytest.mark.parametrize("operating", [{}, {"tt_27": {}}, {"tt_27": {"tap_v": "0.34"}}, {"tt_27": {"tap_v": math.nan}}])
def test_amplifier_monte_carlo_without_a_tap_voltage_is_refused(operating, tmp_path):
    sizing = {"device": {}, "count": {}, "rules": {"unit_ua": 0.65}, "operating": operating}
    with pytest.raises(netlist.BandgapError, match="no tap voltage at tt_27"):
        engine.amplifier_monte_carlo(sizing, tmp_path)


def test_shunt_devices_match_the_load_density():
    assert engine.shunt_devices(11) == 22
    assert engine.shunt_devices(11, tail_units=2) == 11


def test_vbl_follower_and_sinks_against_hand_sizes():
    clamp = {"w": 10.0, "l": 0.25, "ng": 10}
    assert engine.follower_size(clamp) == {"w": 20.0, "l": 0.25, "ng": 10}
    assert engine.follower_size(clamp, share=1.234)["w"] == pytest.approx(12.3)
    # 44 squares at the load's 1 uA per square (4/4 um), four devices of length 1 um.
    assert engine.vbl_sink_size(44e-6, 1e-6) == {"w": 11.0, "l": 1.0, "ng": 1}
    assert engine.vbl_sink_size(44e-6, 2e-6, count=2) == {"w": 11.0, "l": 1.0, "ng": 1}


def test_vbl_follower_current_against_the_operating_point(built):
    # The follower copies the replica's current density, so it carries its share of the replica's current,
    # which at each corner is the replica's units over the branch's three of the sink's per-finger current.
    for name, point in built["operating"].items():
        replica = built["count"]["replica"] / built["count"]["core"] * point["isink_ua"] / built["count"]["sink"]
        assert 1 / 1.25 < point["follower_ua"] / (engine.VBL_FOLLOWER_SHARE * replica) < 1.25, name
        assert abs(point["vbl_v"] - point["replica_source_v"]) < 0.005, name


def test_loop_slope_needs_a_falling_zero_crossing():
    assert engine.loop_slope([0.0, 0.1, 0.2], [1e-3, 0.5e-3, -0.5e-3]) == pytest.approx(-0.01)
    with pytest.raises(netlist.BandgapError):
        engine.loop_slope([0.0, 0.1], [-1e-3, 1e-3])


def test_sizing_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(netlist.BandgapError, match="missing"):
        netlist.load(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{")
    with pytest.raises(netlist.BandgapError):
        netlist.load(broken)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"device": {}}))
    with pytest.raises(netlist.BandgapError, match="count"):
        netlist.load(partial)


def test_report_names_every_corner(built):
    text = engine.report(built)
    for name in engine.CORNERS:
        assert f"bandgap: {name} VREF" in text


# PREDICTIONS AGAINST SIMULATION
def test_trim_stays_small(built):
    # Before the trim the resistors come from the rules alone, so the trim must stay small.
    assert 1 / RATIO < built["trim"]["core_scale"] < RATIO
    assert 1 / RATIO < built["trim"]["vref_scale"] < RATIO


def test_amplifier_offset_against_its_monte_carlo(built, tmp_path):
    offsets = engine.amplifier_monte_carlo(built, tmp_path)
    sigma = statistics.stdev(offsets)
    predicted = built["rules"]["amplifier"]["sigma_mv"]
    assert 1 / RATIO < sigma / predicted < RATIO
    assert 3 * sigma < engine.OFFSET_LIMIT_MV
    assert math.isfinite(statistics.mean(offsets))


@pytest.fixture(scope="module")
def block(tmp_path_factory, built):
    path = tmp_path_factory.mktemp("bandgap") / "bandgap.spice"
    path.write_text(netlist.render_block(built))
    return path


@pytest.fixture(scope="module")
def tempco(tmp_path_factory, block):
    return {name: values[0] for name, values in
            benches.run_bench("tempco", "tt_27", tmp_path_factory.mktemp("tempco"), block=block).items()}


def test_vref_and_reference_current_against_the_tempco_bench(built, tempco):
    # The engine predicts both from the drawn resistor lengths and the simulated Vbe curve.
    predicted = built["predictions"]
    assert 1 / RATIO < tempco["vref_v"] / predicted["vref_v"] < RATIO
    simulated_ref = tempco["isink_ua"] / (engine.COLUMN_SLICES * built["rules"]["share"])
    assert 1 / RATIO < simulated_ref / predicted["i_ref_ua"] < RATIO
    assert tempco["vce_max_v"] < 1.6


def test_zero_tc_ratio_against_the_tempco_bench(built, tempco):
    # The ratio that levels VREF on the block, from the bench's ends, against the rule's choice from the Vbe curves.
    rules = built["rules"]["ztc_ratio"]
    levelling = engine.levelling_ratio((tempco["vref_cold_v"], tempco["vref_hot_v"]), tempco["vref_v"],
                                        built["predictions"]["ratio"], rules["ptat_v_per_k"],
                                        built["predictions"]["core_v"])
    assert 1 / RATIO < levelling / rules["chosen"] < RATIO


def test_levelling_ratio_against_a_hand_case():
    # VREF 0.5 V rising 1.65 mV from -40 to 125 C is 10 uV/K; with a core of 1 V that is 20 uV/K of core, and a
    # PTAT slope of 0.2 mV/K takes 0.1 off a ratio of 7.
    assert engine.levelling_ratio((0.5, 0.50165), 0.5, 7.0, 0.2e-3, 1.0) == pytest.approx(6.9)
    assert engine.levelling_ratio((0.50165, 0.5), 0.5, 7.0, 0.2e-3, 1.0) == pytest.approx(7.1)


def test_block_prediction_against_a_hand_case():
    # Vbe 0.6 V over R2 of 200 kohm and a difference of 0.05 V over R1 of 25 kohm give 3 + 2 = 5 uA.
    fit = {"head": 100.0, "per_um": 1000.0}
    lengths = {"r1": 24.9, "r2_upper": 99.9, "r2_lower": 99.9, "r3_upper": 59.9, "r3_lower": 39.9}
    curve = [(temp, 0.6, 0.05) for temp in (20, 25, 30, 35)]
    found = engine.block_prediction(curve, lengths, fit, 0.25)
    assert found["branch_ua"] == pytest.approx(5.0)
    assert found["vref_v"] == pytest.approx(0.5)
    assert found["i_ref_ua"] == pytest.approx(20.0)
    assert found["ratio"] == pytest.approx(8.0)


@pytest.mark.xfail(strict=True, reason="listed miss: VREF of the block bends upward, so its highest point lies at an "
                                       "end of the range, against the interior peak that the zero-TC rule predicts "
                                       "(signoff/pending)")
def test_peak_temperature_against_the_zero_tc_rule(built, tempco):
    predicted = built["rules"]["ztc_ratio"]["peak_c"]["tt_27"]
    assert abs(tempco["vref_peak_c"] - predicted) <= 40


def test_settling_time_constant_against_the_loop_rule(built, block, tmp_path):
    found = benches.run_bench("settle", "tt_27", tmp_path, block=block)
    predicted = built["rules"]["settling"]["tt_27"]["tau_us"]
    assert 1 / RATIO < found["tau_us"][0] / predicted < RATIO


# The rule's step on each line against the largest excursion of either read in the sign-off's clamp_block run
# at tt_27, eight slices reading together on the block.
@pytest.mark.parametrize("line, key", [
    pytest.param("vclamp", "clamp_step_mv", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the rule takes a 40 mV step of the clamps' sources, but each clamp's source floats up between "
        "reads and falls onto the bitline when EN rises, so VCLAMP moves about 2.8 times the prediction "
        "(signoff/pending)"))),
    ("vbl", "vbl_step_mv"),
])
def test_decoupling_against_the_sign_off_column(built, line, key):
    swings = [engine.read_signoff_figure("clamp_block", f"{line}_{read}_swing_mv") for read in ("lrs", "hrs")]
    assert 1 / 2 < max(swings) / built["rules"]["decoupling"][key] < 2


@pytest.mark.parametrize("figure, key", [
    pytest.param("vref_v", "vref_pct", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the sign-off's 40 samples give a VREF spread about 1.5 times the prediction (signoff/pending)"))),
    ("isink_ua", "sink_pct"),
])
def test_spread_against_the_sign_off_monte_carlo(built, figure, key):
    values = engine.read_samples(figure)
    measured = statistics.stdev(values) / statistics.mean(values) * 100
    assert 1 / RATIO < measured / built["rules"]["spread"][key] < RATIO


def test_sign_off_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(netlist.BandgapError, match="missing"):
        engine.read_samples("vref_v", tmp_path / "none")
    for index in range(1, 3):
        (tmp_path / f"tt_27_sample_{index}").mkdir()
        (tmp_path / f"tt_27_sample_{index}" / "run.log").write_text("vref_v = 0.5\n")
    assert engine.read_samples("vref_v", tmp_path, samples=2) == [0.5, 0.5]
    (tmp_path / "tt_27_sample_2" / "run.log").write_text("vref_v = x\n")
    with pytest.raises(Exception, match="not a number"):
        engine.read_samples("vref_v", tmp_path, samples=2)
    (tmp_path / "tt_27_sample_2" / "run.log").write_text("vref_v = 0.5\nvref_v = 0.6\n")
    with pytest.raises(netlist.BandgapError, match="2 times"):
        engine.read_samples("vref_v", tmp_path, samples=2)
    (tmp_path / "tt_27_sample_3").mkdir()
    with pytest.raises(netlist.BandgapError, match="more than"):
        engine.read_samples("vref_v", tmp_path, samples=2)


@pytest.mark.parametrize("corner_name, leakage", [("tt_27", 50e-9), ("ss_125", 1e-6)])
def test_block_draws_only_leakage_while_disabled(built, tmp_path, corner_name, leakage):
    found = engine.block_op(built, kit.corners()[corner_name], tmp_path, sizes.load_sizes(), enabled=False)
    assert 0 <= found["idd"][0] < leakage
    assert found["vref"][0] < 0.01


def test_sign_off_figure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(netlist.BandgapError, match="missing"):
        engine.read_signoff_figure("clamp_block", "vbl_lrs_swing_mv", folder=tmp_path)
    run = tmp_path / "clamp_block" / "tt_27"
    run.mkdir(parents=True)
    with pytest.raises(netlist.BandgapError, match="run.log is missing"):
        engine.read_signoff_figure("clamp_block", "vbl_lrs_swing_mv", folder=tmp_path)
    (run / "run.log").write_text("vbl_lrs_swing_mv = 5.7\n")
    assert engine.read_signoff_figure("clamp_block", "vbl_lrs_swing_mv", folder=tmp_path) == 5.7
    (run / "run.log").write_text("vbl_lrs_swing_mv = 5.7mV\n")
    with pytest.raises(Exception, match="not a number"):
        engine.read_signoff_figure("clamp_block", "vbl_lrs_swing_mv", folder=tmp_path)
    (run / "run.log").write_text("vbl_hrs_swing_mv = 5.7\n")
    with pytest.raises(Exception, match="no value printed"):
        engine.read_signoff_figure("clamp_block", "vbl_lrs_swing_mv", folder=tmp_path)
