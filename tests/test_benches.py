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


@pytest.mark.xfail(strict=True, reason="listed miss: with eight slices reading together VCLAMP sags about 4 mV, and "
                                       "the bitlines sit 2.0 to 2.6 % below the stand-in's at tt_27 (signoff/pending)")
def test_clamp_on_the_block_against_the_stand_in(tmp_path):
    # Eight slices reading together on the reference block must give the stand-in's levels within 2 %.
    stand_in = sim.run_bench("clamp", "tt_27", tmp_path / "stand_in", ["vbl_v"])["vbl_v"]
    block = sim.run_bench("clamp_block", "tt_27", tmp_path / "block", ["vbl_v"])["vbl_v"]
    assert len(block) == len(stand_in) == 4
    for first, second in zip(stand_in, block):
        assert abs(second / first - 1) < 0.02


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
