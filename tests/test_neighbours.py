import pytest

from akaread import kit, ngspice, render, results, sizes

FIGURES = ["below_reads_hrs_v", "above_reads_lrs_v", "vpref_below_v", "vpref_above_v"]

@pytest.mark.parametrize("corner_name", ["tt_27", "ss_125", "ff_m40"])
def test_slice_follows_its_own_cell_beside_seven_others(tmp_path, corner_name):
    corner = kit.corners()[corner_name]
    netlist = tmp_path / "csa_slice.spice"
    netlist.write_text(render.render_cell())
    deck = render.render_bench("neighbours", sizes.load_sizes(), standalone=True, corner=corner, cell_netlist=netlist)
    figures = results.parse_figures(ngspice.run_deck(deck, tmp_path / "run"), FIGURES)
    assert figures["below_reads_hrs_v"][0] > corner["vdd"] / 2
    assert figures["above_reads_lrs_v"][0] > corner["vdd"] / 2
    assert abs(figures["vpref_below_v"][0] - figures["vpref_above_v"][0]) < 0.01
