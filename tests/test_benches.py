import pytest

from akaread import render, sim, sizes, trip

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
    path.write_text(render.render_cell())
    return path


# CLAMP
def test_bitline_levels_against_the_engine(built, tmp_path):
    low_lrs, high_lrs, low_hrs, high_hrs = sim.run_bench("clamp", "tt_27", tmp_path, ["vbl_v"])["vbl_v"]
    levels = built["predictions"]["clamp"]["levels"]["tt_27"]
    # Each state keeps its side of vbl, and its distance from vbl is held within the ratio.
    assert high_lrs < 0.2 < low_hrs
    assert low_lrs <= high_lrs and low_hrs <= high_hrs
    assert within(levels["lrs_v"] - 0.2, low_lrs - 0.2)
    assert within(levels["hrs_v"] - 0.2, high_hrs - 0.2)


# KICKBACK
def test_kickback_is_a_small_magnitude_in_both_states(tmp_path):
    kicks = sim.run_bench("kickback", "tt_27", tmp_path, ["kick_mv"])["kick_mv"]
    assert len(kicks) == 2
    assert all(0 <= kick < 20 for kick in kicks)


# MARGIN
def test_margin_against_the_trip_script(built, schematic, tmp_path):
    found = sim.run_bench("margin", "tt_27", tmp_path / "bench", ["trip_ua", "margin_ua"])
    lrs_margin, hrs_margin = found["margin_ua"]
    column = render.bench_values(sizes.load_sizes())["column"]
    second = trip.find_trip("tt_27", schematic, tmp_path / "trip")
    assert abs(found["trip_ua"][0] - second["trip_ua"]) < 0.5
    lrs = trip.read_once("tt_27", column["lrs_l"], schematic, tmp_path / "lrs")
    hrs = trip.read_once("tt_27", column["hrs_l"], schematic, tmp_path / "hrs")
    assert lrs["state"] == "lrs" and hrs["state"] == "hrs"
    assert within(lrs_margin, lrs["cell_ua"] - second["trip_ua"])
    assert within(hrs_margin, second["trip_ua"] - hrs["cell_ua"])
