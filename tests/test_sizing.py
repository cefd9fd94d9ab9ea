import math
from pathlib import Path

import pytest

from akaread import kit, ngspice, results, sim, sizes, tables
from akaread.slice import benches, clamp, engine, estimate, latch, mirrors, spec, trip

CASES = Path(__file__).parent / "cases"
# Every prediction must lie within this ratio of the simulation, which a factor of 2 breaks.
RATIO = 1.5


@pytest.fixture(scope="module")
def built():
    return sizes.load_sizing()


def within(predicted, simulated, ratio=RATIO):
    return 1 / ratio < predicted / simulated < ratio


# PREDICTIONS AGAINST FRESH SIMULATIONS
def wired_cell(folder):
    """The schematic slice with the engine's wiring allowance drawn as capacitors on X and Y."""
    wired = benches.render_cell().replace(".ends", f"C_WIRE_X X VSS {spec.WIRING_X}\nC_WIRE_Y Y VSS {spec.WIRING_X}\n"
                                                  f"C_WIRE_XY X Y {spec.WIRING_XY}\n.ends")
    assert wired.count("C_WIRE_") == 3
    netlist = folder / "csa_slice.spice"
    netlist.write_text(wired)
    return netlist


@pytest.mark.parametrize("name, kind", [("MP_CELL", "pmos"), ("MN_CLAMP", "nmos")])
def test_gm_and_vdsat_against_the_operating_point(built, tmp_path, name, kind):
    point = built["predictions"]["operating_points"][name]
    size = built["device"][name]
    found = tables.operating_point(kind, kit.corners()["tt_27"], size["w"], size["l"], size["ng"], point["vgs_v"], tmp_path)
    assert within(found["ids"], point["current_a"], 1.2)
    assert within(point["gm_s"], found["gm"], 1.2)
    assert within(point["vdsat_v"], found["vdss"], 1.2)


def test_bitline_of_both_states_against_the_trip_bench(built, tmp_path):
    schematic = tmp_path / "csa_slice.spice"
    schematic.write_text(benches.render_cell())
    levels = built["predictions"]["clamp"]["levels"]["tt_27"]
    for state in ("lrs", "hrs"):
        read = trip.read_once("tt_27", built["column"][f"{state}_l"], schematic, tmp_path / state)
        assert read["state"] == state
        # The distance from vbl keeps its sign and is held within the ratio.
        assert within(levels[f"{state}_v"] - 0.2, read["bl_v"] - 0.2)


def test_delay_with_the_wiring_allowance_against_the_schematic_with_that_wiring(built, tmp_path):
    # The engine's delay stands for the extracted slice; the second simulation draws the same allowance
    # as capacitors on X and Y of the schematic.
    deck = benches.render_bench("delay", sizes.load_sizes(), standalone=True, corner=sim.corner("ss_125"),
                                cell_netlist=wired_cell(tmp_path))
    lrs, _ = results.parse_figures(ngspice.run_deck(deck, tmp_path), ["delay_ns"])["delay_ns"]
    assert within(built["predictions"]["delay_ss_125"]["delay_ns"], lrs)


def test_peak_at_sae_against_the_schematic_with_that_wiring(built, tmp_path):
    # The peak rule adds the wiring allowance to the fast estimate; the second simulation draws the allowance
    # as capacitors on X and Y and reads X when SAE is half way up in the LRS read of the delay bench.
    device = sizes.load_sizes()
    design = sizes.design_currents()
    currents = built["currents_ua"]["ff_m40"]
    timing = {"edge_ns": 0.05, "integrate_ns": built["timing"]["integrate_ns"], "load_ff": spec.LOAD * 1e15}
    fast = estimate.estimate("ff_m40", tmp_path / "estimate", device, design | {
        "i_lrs": currents["lrs"] * 1e-6, "i_ref": currents["ref"] * 1e-6}, timing)
    deck = benches.render_bench("delay", device, standalone=True, corner=sim.corner("ff_m40"),
                                cell_netlist=wired_cell(tmp_path))
    at = benches.bench_values(device)["at"]
    probe = f"meas tran x_sae find v(xdut.x) at={at['sae'] + at['edge'] / 2}n\necho \"x_sae = $&x_sae\"\n"
    deck = deck.replace(".endc", probe + ".endc", 1)
    simulated = results.parse_figures(ngspice.run_deck(deck, tmp_path), ["x_sae"])["x_sae"][0]
    assert within(latch.peak_at_sae(fast), simulated)


def test_peak_at_sae_against_a_hand_calculation():
    # Hand: 0.4 V x 20 / (20 + 10) = 0.2667 V, plus half of 40 mV x 30 / (30 + 10 + 2 x 5) = 12 mV.
    fast = {"common_ff": 20.0, "differential_ff": 30.0, "common_mode_v": 0.4, "difference_mv": 40.0}
    assert latch.peak_at_sae(fast, 10e-15, 5e-15) == pytest.approx(0.2787, abs=1e-4)
    # Swapped: 0.4 V x 20 / 25 = 0.32 V, plus half of 40 mV x 30 / (30 + 5 + 2 x 10) = 10.9 mV. The wiring
    # between X and Y counts twice and in the difference only, so the swap moves the peak.
    assert latch.peak_at_sae(fast, 5e-15, 10e-15) == pytest.approx(0.3309, abs=1e-4)


@pytest.mark.parametrize("node", ["common_ff", "differential_ff"])
def test_peak_at_sae_of_a_garbled_estimate_fails(node):
    fast = {"common_ff": 20.0, "differential_ff": 30.0, "common_mode_v": 0.4, "difference_mv": 40.0, node: 0.0}
    with pytest.raises(spec.SizingError, match="must be positive"):
        latch.peak_at_sae(fast)


@pytest.mark.parametrize("corner_name", ["tt_27", "ff_m40"])
def test_energy_against_a_supply_integration(built, tmp_path, corner_name):
    lrs, hrs = benches.run_bench("energy", corner_name, tmp_path, ["energy_pj"])["energy_pj"]
    predicted = built["predictions"][f"energy_{corner_name}"]
    assert within(predicted["lrs"]["energy_pj"], lrs)
    assert within(predicted["hrs"]["energy_pj"], hrs)
    assert lrs > hrs


def test_mirroring_window_of_both_polarities_is_reported_and_pmos_picked(built):
    windows = built["predictions"]["mirroring_window"]
    assert set(windows) == {"tt_27", "ss_125", "ff_m40"}
    assert all(row["pmos_mv"] > 0 and row["nmos_mv"] > 0 for row in windows.values())
    assert built["choices"]["mirror"] == "pmos" and "grounded" in built["choices"]["mirror_reason"]


def test_headroom_is_left_at_every_corner_and_the_slow_cold_crossing(built):
    headroom = built["predictions"]["headroom_mv"]
    assert set(headroom) == {"tt_27", "ss_125", "ff_m40", "ss_m40"}
    assert min(headroom.values()) >= 50


def test_mirror_group_allows_a_centred_row(built):
    group = built["predictions"]["mirror_group"]["MIRROR"]
    assert len(group["odd"]) <= 1 and group["dummies"] == 2
    assert group["counts"] == {name: built["device"][name]["ng"] for name in group["counts"]}


@pytest.mark.parametrize("finger_units", spec.FINGER_UNITS)
def test_read_switch_covers_the_shared_units(finger_units):
    device = mirrors.device_sizes(finger_units, {"w": 10.0, "l": 0.25}, 2.0)
    behind = sum(device[name]["ng"] for name in ("MP_CELL", "MP_CELL_COPY", "MP_REF_COPY"))
    assert device["MP_READ"]["w"] / behind == pytest.approx(device["MP_REF_SW"]["w"] / device["MP_REF"]["ng"])
    assert device["MP_READ"]["w"] == pytest.approx(8 * spec.SWITCH["w"])


def test_drain_switch_of_y_is_longer_and_as_wide():
    device = mirrors.device_sizes(1, {"w": 10.0, "l": 0.25}, 2.0)
    x, y = device["MP_DRAIN_X"], device["MP_DRAIN_Y"]
    assert (x["w"], x["ng"]) == (y["w"], y["ng"])
    assert x["l"] == spec.SWITCH["l"] and y["l"] == spec.DRAIN_Y_L > x["l"]


def test_latch_pairs_take_their_own_lengths():
    device = mirrors.device_sizes(1, {"w": 10.0, "l": 0.25}, 2.0)
    assert device["MN_LAT_X"]["l"] == device["MN_LAT_Y"]["l"] == spec.LATCH_L["nmos"]
    assert device["MP_LAT_X"]["l"] == device["MP_LAT_Y"]["l"] == spec.LATCH_L["pmos"]


def test_latch_offset_against_a_hand_calculation():
    # Hand: 5.6 mV um over sqrt(2 x 0.5 um2) is 5.6 mV, 3.1 mV um over sqrt(2 x 0.25 um2) is 4.38 mV;
    # their root sum of squares over sqrt(2) is 5.03 mV.
    fits = {"nmos": {"a_vt": 5.6e-3}, "pmos": {"a_vt": 3.1e-3}}
    assert mirrors.latch_sigma_v("tt_27", 2.0, fits) == pytest.approx(5.03e-3, rel=2e-3)


# SPECIFICATIONS THAT MUST FAIL
def test_missing_key_fails():
    with pytest.raises(spec.SizingError, match="has no vbl"):
        spec.load_spec(CASES / "spec_missing_vbl.toml")


def test_garbled_spec_fails():
    with pytest.raises(spec.SizingError, match="spec_garbled.toml"):
        spec.load_spec(CASES / "spec_garbled.toml")


def test_missing_spec_fails(tmp_path):
    with pytest.raises(spec.SizingError, match="is missing"):
        spec.load_spec(tmp_path / "readpath.toml")


def test_target_just_past_its_limit_fails():
    with pytest.raises(spec.SizingError, match="energy_pj = 0.301 is past the energy_per_read limit of 0.3"):
        spec.load_spec(CASES / "spec_energy_past_limit.toml")


def test_target_at_its_limit_is_taken():
    assert spec.load_spec(CASES / "spec_energy_at_limit.toml")["target"]["energy_pj"] == pytest.approx(0.3)


def test_pair_off_the_window_fails():
    with pytest.raises(spec.SizingError, match="does not keep the 28 uA window"):
        spec.load_spec(CASES / "spec_broken_window.toml")


def test_unknown_target_fails():
    with pytest.raises(spec.SizingError, match="unknown target speed_ns"):
        spec.load_spec(CASES / "spec_unknown_target.toml")


def test_open_row_without_a_reason_fails():
    with pytest.raises(spec.SizingError, match=r"\[open\] energy_pj needs a written reason"):
        spec.load_spec(CASES / "spec_open_garbled.toml")


def test_unmet_clamp_target_is_refused_with_the_best_figure(tmp_path):
    with pytest.raises(spec.SizingError, match=r"bitline_clamp: best \d+\.\d mV with .* against the 32 mV target"):
        engine.size(spec.load_spec(CASES / "spec_no_open.toml"), runs=tmp_path)


def test_unmet_energy_target_is_refused_with_the_best_figure(tmp_path):
    with pytest.raises(spec.SizingError, match=r"energy_per_read: best 0\.\d+ pJ at ff_m40 against the 0.24 pJ"):
        engine.size(spec.load_spec(CASES / "spec_energy_not_open.toml"), runs=tmp_path)


# PICKS
@pytest.mark.parametrize("values, expected", [({"a": 3.0, "b": 1.0}, "b"), ({"b": 1.0, "a": 3.0}, "b"),
                                              ({"a": 1.0, "b": 1.0}, "a"), ({"b": 1.0, "a": 1.0}, "b")])
def test_least_picks_the_smallest_in_either_order(values, expected):
    assert spec.least(values) == expected


def test_least_of_nothing_fails():
    with pytest.raises(spec.SizingError):
        spec.least({})


@pytest.mark.parametrize("values, expected", [({"a": 3.0, "b": 1.0}, "a"), ({"b": 1.0, "a": 3.0}, "a"),
                                              ({"a": 1.0, "b": 1.0}, "a"), ({"b": 1.0, "a": 1.0}, "b")])
def test_greatest_picks_the_largest_in_either_order(values, expected):
    assert spec.greatest(values) == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(spec.SizingError):
        spec.greatest({})


@pytest.mark.parametrize("swap", [False, True])
def test_clamp_error_is_the_largest_of_every_corner_and_state(monkeypatch, tmp_path, swap):
    # Unequal bitline errors at two corners, in both orders: the clamp must be judged at the larger.
    corners = {"tt_27": kit.corners()["tt_27"], "ss_125": kit.corners()["ss_125"]}
    away = {"tt_27": 0.02, "ss_125": 0.035}
    if swap:
        away = {"tt_27": 0.035, "ss_125": 0.02}

    def levels(corner, clamps, lengths, folder, vbl):
        return [{"lrs_v": vbl - away[corner["name"]], "hrs_v": vbl + 0.001} for _ in clamps]

    monkeypatch.setattr(clamp, "clamp_levels", levels)
    options = clamp.clamp_options({"vbl": 0.2}, {}, corners, {"nmos": {"a_vt": 0.0}}, tmp_path)
    assert all(option["spread_mv"] == pytest.approx(35.0) for option in options)
    assert options[0]["worst"] == ("tt_27 lrs" if swap else "ss_125 lrs")


def test_two_odd_unit_counts_are_refused(monkeypatch):
    monkeypatch.setattr(mirrors, "CELL_UNITS", 3)
    device = mirrors.device_sizes(1, {"w": 10.0, "l": 0.25}, 2.0)
    with pytest.raises(spec.SizingError, match="odd unit counts"):
        mirrors.mirror_group(device)
    with pytest.raises(spec.SizingError, match="odd unit counts"):
        mirrors.slice_area(device)


def test_group_member_missing_from_the_sizes_fails():
    device = mirrors.device_sizes(1, {"w": 10.0, "l": 0.25}, 2.0)
    del device["MP_DUMMY_R"]
    with pytest.raises(spec.SizingError, match="no MP_DUMMY_R"):
        mirrors.mirror_group(device)


def test_rail_shift_against_a_hand_calculation():
    # 78 uA per reading slice; the far slice's drop is 28 segment currents, the average 17.5.
    rail = mirrors.rail_terms({"lrs": 40e-6, "ref": 24e-6}, 1)
    assert rail["near_ua"] == pytest.approx(-0.25 * 17.5 * 78e-3, rel=1e-6)
    assert rail["far_ua"] == pytest.approx(0.25 * 10.5 * 78e-3, rel=1e-6)
    assert rail["worst_ua"] == rail["near_ua"]


def test_area_estimate_grows_with_a_longer_row():
    device = mirrors.device_sizes(1, {"w": 10.0, "l": 0.25}, 2.0)
    wider = dict(device, MN_CLAMP={"w": 20.0, "l": 0.25, "ng": 20})
    assert mirrors.slice_area(wider) > mirrors.slice_area(device)


def test_clamp_levels_against_the_follower_model(built, tmp_path):
    # The simulated stack and the table's follower must agree on which side of vbl each state sits.
    corner = kit.corners()["ss_125"]
    size = built["device"]["MN_CLAMP"]
    currents = {key: value * 1e-6 for key, value in built["currents_ua"]["ss_125"].items()}
    simulated = clamp.clamp_levels(corner, [size], built["column"], tmp_path, 0.2)[0]
    for state in ("lrs", "hrs"):
        modelled = clamp.follower_bitline(corner, size["w"], currents[state], currents["replica"], 0.2)
        assert within(modelled - 0.2, simulated[f"{state}_v"] - 0.2)


def test_clamp_level_follows_the_current():
    corner = kit.corners()["tt_27"]
    low = clamp.follower_bitline(corner, 10.0, 40e-6, 22e-6, 0.2)
    high = clamp.follower_bitline(corner, 10.0, 12e-6, 22e-6, 0.2)
    assert low < 0.2 < high


# UNRESOLVED BAND
def test_unresolved_band_against_a_hand_calculation():
    # 14 uA of difference resolved in 0.6 ns with a 100 ps time constant leaves 14 exp(-4) = 0.256 uA on
    # either side when the outputs are read 1 ns after SAE.
    slow = {"delay_ns": 0.6, "tau_ps": 100.0}
    found = latch.unresolved_band(slow, {"lrs": 38e-6, "ref": 24e-6}, 1.0)
    assert found["least_difference_ua"] == pytest.approx(14 * math.exp(-4))
    assert found["bound_ua"] == pytest.approx(2 * 14 * math.exp(-4))
    with pytest.raises(spec.SizingError, match="before the"):
        latch.unresolved_band(slow, {"lrs": 38e-6, "ref": 24e-6}, 0.59)


@pytest.mark.parametrize("text", ["vbl = 0.2\n", "[timing]\nhold_ns = \"1\"\n", "[timing\n"])
def test_bench_timing_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "column.toml"
    path.write_text(text)
    with pytest.raises((spec.SizingError, sizes.SizeError)):
        spec.bench_timing(path)
