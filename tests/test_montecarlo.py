import pytest

from akaread import sizes
from akaread.slice import montecarlo


def write_samples(folder, offsets, corner="tt_27"):
    for index, offset in enumerate(offsets, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"iref_ua = 23.9\ntrip_ua = {23.9 + offset}\noffset_ua = {offset}\nrange_edge = 0\n")
    return folder


# THE SIGN-OFF RUN
def test_offset_prediction_against_the_signoff_monte_carlo():
    # Read from the run folders of the last sign-off run, never simulated again here.
    predicted = sizes.load_sizing()["predictions"]["offset"]["sigma_ua"]
    found = montecarlo.compare(predicted)
    assert found["samples"] == montecarlo.SAMPLES
    assert found["agrees"], found


# READING
def test_samples_are_read_in_order(tmp_path):
    folder = write_samples(tmp_path, [0.5, -1.0, 1.5])
    assert montecarlo.read_offsets(folder, samples=3) == [0.5, -1.0, 1.5]


def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, [0.5, -1.0])
    with pytest.raises(montecarlo.MonteCarloError, match="sample_3/run.log is missing"):
        montecarlo.read_offsets(folder, samples=3)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="run the sign-off first"):
        montecarlo.read_offsets(tmp_path / "offset")


def test_extra_sample_fails(tmp_path):
    folder = write_samples(tmp_path, [0.5, -1.0, 1.5, 0.2])
    with pytest.raises(montecarlo.MonteCarloError, match="more than 3"):
        montecarlo.read_offsets(folder, samples=3)


def test_garbled_offset_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_ua = -0.5x\nrange_edge = 0\n")
    with pytest.raises(montecarlo.MonteCarloError, match="not a number"):
        montecarlo.read_sample(log)


def test_offset_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_ua = -0.5\noffset_ua = 0.5\nrange_edge = 0\n")
    with pytest.raises(montecarlo.MonteCarloError, match="printed 2 times"):
        montecarlo.read_sample(log)


def test_trip_at_the_range_edge_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_ua = 47.7\nrange_edge = 1\n")
    with pytest.raises(montecarlo.MonteCarloError, match="no trip inside its range"):
        montecarlo.read_sample(log)


# TOLERANCE
@pytest.mark.parametrize("predicted, measured, expected", [
    (1.49, 1.0, True), (1.0, 1.49, True), (1.51, 1.0, False), (1.0, 1.51, False), (2.0, 1.0, False), (1.0, 2.0, False),
])
def test_tolerance_catches_a_factor_of_two_either_way(predicted, measured, expected):
    assert montecarlo.agrees(predicted, measured) is expected


def test_sample_sigma_against_a_hand_calculation(tmp_path):
    # Offsets -1 and +1 around 0: the sample sigma of [-1, 1, -1, 1] is sqrt(4/3).
    folder = write_samples(tmp_path, [-1.0, 1.0, -1.0, 1.0])
    found = montecarlo.compare(1.0, folder, samples=4)
    assert found["sigma_ua"] == pytest.approx((4 / 3) ** 0.5)
    assert found["mean_ua"] == pytest.approx(0.0)
    assert found["agrees"]
