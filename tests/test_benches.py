from pathlib import Path

import pytest

from akaread import ngspice, results, sim, sizes
from akaread.reference import netlist
from akaread.slice import benches, trip

# A bench figure must lie within this ratio of its second source, which a factor of 2 breaks.
RATIO = 1.5


def within(first, second, ratio=RATIO):
    return 1 / ratio < first / second < ratio


@pytest.fixture(scope="module")
def built():
    return sizes.load_sizing()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("benches") / "csa_slice.spice"
    path.write_text(benches.render_cell())
    return path


# CLAMP
def test_bitline_levels_against_the_engine(built, tmp_path):
    low_lrs, high_lrs, low_hrs, high_hrs = benches.run_bench("clamp", "tt_27", tmp_path, ["vbl_v"])["vbl_v"]
    levels = built["predictions"]["clamp"]["levels"]["tt_27"]
    # Each state keeps its side of vbl, and its distance from vbl is held within the ratio.
    assert high_lrs < 0.2 < low_hrs
    assert low_lrs <= high_lrs and low_hrs <= high_hrs
    assert within(levels["lrs_v"] - 0.2, low_lrs - 0.2)
    assert within(levels["hrs_v"] - 0.2, high_hrs - 0.2)


@pytest.mark.xfail(strict=True, reason="listed miss: with eight slices starting a read together VCLAMP sags 4 to 6 mV, "
                                       "and the bitlines sit 1.8 to 2.8 % below the stand-in's at tt_27 (signoff/pending)")
def test_clamp_on_the_block_against_the_stand_in(tmp_path):
    # Eight slices reading together on the reference block must give the stand-in's levels within 2 %.
    stand_in = benches.run_bench("clamp", "tt_27", tmp_path / "stand_in", ["vbl_v"])["vbl_v"]
    block = benches.run_bench("clamp_block", "tt_27", tmp_path / "block", ["vbl_v"],
                             block=netlist.render_block(netlist.load()))["vbl_v"]
    assert len(block) == len(stand_in) == 4
    for first, second in zip(stand_in, block):
        assert abs(second / first - 1) < 0.02


# KICKBACK
def test_kickback_is_a_small_magnitude_in_both_states(tmp_path):
    kicks = benches.run_bench("kickback", "tt_27", tmp_path, ["kick_mv"])["kick_mv"]
    assert len(kicks) == 2
    assert all(0 <= kick < 20 for kick in kicks)


# MARGIN
def test_margin_against_the_trip_script(built, schematic, tmp_path):
    found = benches.run_bench("margin", "tt_27", tmp_path / "bench", ["trip_ua", "margin_ua"])
    lrs_margin, hrs_margin = found["margin_ua"]
    column = benches.bench_values(sizes.load_sizes())["column"]
    second = trip.find_trip("tt_27", schematic, tmp_path / "trip")
    assert abs(found["trip_ua"][0] - second["trip_ua"]) < 0.5
    lrs = trip.read_once("tt_27", column["lrs_l"], schematic, tmp_path / "lrs")
    hrs = trip.read_once("tt_27", column["hrs_l"], schematic, tmp_path / "hrs")
    assert lrs["state"] == "lrs" and hrs["state"] == "hrs"
    assert within(lrs_margin, lrs["cell_ua"] - second["lrs_edge_ua"])
    assert within(hrs_margin, second["hrs_edge_ua"] - hrs["cell_ua"])


# UNRESOLVED READS
# Stand-in slices whose outputs follow the stepped current or cell length alone, with a band where neither
# or both outputs are past half the supply. A read there must split the two brackets, never count as HRS.
CASES = Path(__file__).parent / "cases"
OFFSET_FIGURES = ("lrs_edge_ua", "hrs_edge_ua", "trip_ua", "band_ua", "unresolved", "resolution_ua", "range_edge")
MARGIN_FIGURES = ("lrs_edge_ua", "hrs_edge_ua", "trip_ua", "band_ua", "unresolved", "margin_ua")


def stand_in_bench(bench, case, folder, figures):
    deck = benches.render_bench(bench, sizes.load_sizes(), standalone=True, corner=sim.corner("tt_27"),
                               cell_netlist=CASES / case)
    found = results.parse_figures(ngspice.run_deck(deck, folder, bench), figures)
    return {name: values if name == "margin_ua" else values[0] for name, values in found.items()}


@pytest.mark.parametrize("case", ["offset_band_slice.spice", "offset_both_high_slice.spice"])
def test_offset_read_with_neither_or_both_outputs_is_unresolved(case, tmp_path):
    found = stand_in_bench("offset", case, tmp_path, OFFSET_FIGURES)
    step = found["resolution_ua"]
    assert found["unresolved"] >= 1 and found["range_edge"] == 0
    assert found["lrs_edge_ua"] == pytest.approx(24.6, abs=step)
    assert found["hrs_edge_ua"] == pytest.approx(23.4, abs=step)
    assert found["band_ua"] == pytest.approx(1.2, abs=2 * step)
    assert found["trip_ua"] == pytest.approx(24.0, abs=step)


@pytest.mark.parametrize("case, lrs_edge, hrs_edge", [("offset_far_high_slice.spice", 47.0, 46.6),
                                                     ("offset_far_low_slice.spice", 6.2, 5.8)])
def test_offset_trip_far_from_i_ref_is_found(case, lrs_edge, hrs_edge, tmp_path):
    # The first reads lie 3 uA either side of I_REF and widen by twice each time, bounded by the range.
    found = stand_in_bench("offset", case, tmp_path, OFFSET_FIGURES)
    assert found["range_edge"] == 0 and found["resolution_ua"] < 0.2
    assert found["lrs_edge_ua"] == pytest.approx(lrs_edge, abs=found["resolution_ua"])
    assert found["hrs_edge_ua"] == pytest.approx(hrs_edge, abs=found["resolution_ua"])


def test_offset_without_a_trip_in_the_range_prints_the_edge(tmp_path):
    found = stand_in_bench("offset", "offset_never_lrs_slice.spice", tmp_path, OFFSET_FIGURES)
    assert found["range_edge"] == 1


def test_margin_read_with_neither_output_is_unresolved(tmp_path):
    band = stand_in_bench("margin", "margin_band_slice.spice", tmp_path / "band", MARGIN_FIGURES)
    sharp = stand_in_bench("margin", "margin_sharp_slice.spice", tmp_path / "sharp", MARGIN_FIGURES)
    # The sharp case flips at 16 um, inside the band case's 14 to 18 um.
    assert sharp["unresolved"] == 0 and sharp["band_ua"] == pytest.approx(0, abs=0.5)
    assert band["unresolved"] >= 1
    assert band["hrs_edge_ua"] < sharp["trip_ua"] - 1 < sharp["trip_ua"] + 1 < band["lrs_edge_ua"]
    lrs_margin, hrs_margin = band["margin_ua"]
    lrs_sharp, hrs_sharp = sharp["margin_ua"]
    assert lrs_sharp - lrs_margin == pytest.approx(band["lrs_edge_ua"] - sharp["lrs_edge_ua"], abs=1e-3)
    assert hrs_sharp - hrs_margin == pytest.approx(sharp["hrs_edge_ua"] - band["hrs_edge_ua"], abs=1e-3)


# BOUND OF THE BAND
def test_band_goal_is_within_the_engine_bound(built):
    bound = built["predictions"]["unresolved_band"]["bound_ua"]
    config = sizes.load_toml(sizes.ROOT / "signoff" / "readpath.toml")
    row = next(row for row in config["spec"] if row["name"] == "unresolved_band")
    goal = next(goal for goal in config["goal"] if goal["figure"] == "spec.unresolved_band")
    assert row["max"] == goal["max"] <= bound
