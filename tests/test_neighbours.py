import pytest

from akaread import kit
from akaread.reference import netlist
from akaread.slice import benches

# VPREF is recorded at PRE falling and its swing from SAE to the end of the read (design review D3); a
# missing figure fails the parse.
FIGURES = ["below_reads_hrs_v", "above_reads_lrs_v", "vpref_below_v", "vpref_above_v", "vpref_swing_below_mv",
           "vpref_swing_above_mv"]


@pytest.mark.parametrize("corner_name", ["tt_27", "ss_125", "ff_m40"])
def test_slice_follows_its_own_cell_beside_seven_others(tmp_path, corner_name):
    # Cells 2 uA below and above I_REF at their clamped levels, at the far end of a 1-ohm-per-slice rail.
    half = kit.corners()[corner_name]["vdd"] / 2
    figures = benches.run_bench("neighbours", corner_name, tmp_path, FIGURES,
                               block=netlist.render_block(netlist.load()))
    assert figures["below_reads_hrs_v"][0] > half
    assert figures["above_reads_lrs_v"][0] > half
    assert abs(figures["vpref_below_v"][0] - figures["vpref_above_v"][0]) < 0.01
    assert figures["vpref_swing_below_mv"][0] >= 0 and figures["vpref_swing_above_mv"][0] >= 0
