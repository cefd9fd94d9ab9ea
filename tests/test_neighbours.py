import pytest

from akaread import kit, sim

FIGURES = ["below_reads_hrs_v", "above_reads_lrs_v", "vpref_below_v", "vpref_above_v"]


@pytest.mark.parametrize("corner_name", ["tt_27", "ss_125", "ff_m40"])
def test_slice_follows_its_own_cell_beside_seven_others(tmp_path, corner_name):
    half = kit.corners()[corner_name]["vdd"] / 2
    figures = sim.run_bench("neighbours", corner_name, tmp_path, FIGURES)
    assert figures["below_reads_hrs_v"][0] > half
    assert figures["above_reads_lrs_v"][0] > half
    assert abs(figures["vpref_below_v"][0] - figures["vpref_above_v"][0]) < 0.01
