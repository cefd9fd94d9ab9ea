import pytest

from akaread import sizes
from akaread.slice import benches, trip


@pytest.mark.parametrize("out_v, outb_v, state", [
    (0.61, 0.0, "lrs"), (0.59, 0.0, "none"), (0.0, 0.61, "hrs"), (0.0, 0.59, "none"), (0.61, 0.61, "none"),
])
def test_state_needs_exactly_one_output_past_half_the_supply(out_v, outb_v, state):
    assert trip.read_state(out_v, outb_v, 1.2) == state


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(trip.TripError, match="is missing"):
        trip.main(extracted=tmp_path / "csa_slice.spice")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("trip") / "csa_slice.spice"
    path.write_text(benches.render_cell())
    return path


def test_range_without_a_flip_fails(schematic, tmp_path):
    lrs = benches.bench_values(sizes.load_sizes())["column"]["lrs_l"]
    with pytest.raises(trip.TripError, match="no flip"):
        trip.bisect("tt_27", schematic, tmp_path, lrs, lrs * 1.05, lambda state: state == "lrs", 1)


def test_balanced_schematic_trips_at_the_reference_current(schematic, tmp_path):
    # The schematic is matched and has no mismatch, so its trip must lie at the I_REF that the bench measures.
    figures = trip.find_trip("tt_27", schematic, tmp_path, steps=5)
    assert figures["hrs_edge_ua"] <= figures["lrs_edge_ua"]
    assert abs(figures["trip_ua"] - figures["iref_ua"]) < 1.0 + figures["resolution_ua"]
    assert 20 < figures["iref_ua"] < 32
