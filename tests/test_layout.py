import re
from pathlib import Path

import pytest

from akaread import layout, render

CASES = Path(__file__).parent / "cases"


def test_parser_reads_devices_and_ports():
    netlist = layout.parse_netlist(CASES / "layout_inverter.spice")
    assert netlist.ports == ["A", "Y", "VDD", "VSS"]
    pmos, nmos = netlist.devices
    assert (pmos.name, pmos.drain, pmos.gate, pmos.source, pmos.body) == ("MP_INV", "Y", "A", "VDD", "VDD")
    assert pmos.kind == "pmos" and pmos.w == pytest.approx(1.0) and pmos.ng == 1
    assert nmos.kind == "nmos" and nmos.l == pytest.approx(0.13) and nmos.ng == 2


def test_garbled_line_fails():
    with pytest.raises(layout.LayoutError, match=r"layout_garbled.spice:3: .*XMN_INV"):
        layout.parse_netlist(CASES / "layout_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="is missing"):
        layout.parse_netlist(tmp_path / "csa_slice.spice")


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "csa_slice.spice"
    text = (CASES / "layout_inverter.spice").read_text().replace("sg13_lv_pmos", "sg13_hv_pmos")
    path.write_text(text)
    with pytest.raises(layout.LayoutError, match="unknown model sg13_hv_pmos"):
        layout.parse_netlist(path)


def test_wrong_body_fails(tmp_path):
    path = tmp_path / "csa_slice.spice"
    path.write_text((CASES / "layout_inverter.spice").read_text().replace("Y A VSS VSS", "Y A VSS VDD"))
    with pytest.raises(layout.LayoutError, match="body"):
        layout.parse_netlist(path)


def test_tcl_draws_every_device_once(tmp_path):
    netlist_path = tmp_path / "csa_slice.spice"
    netlist_path.write_text(render.render_cell())
    gds, _ = layout.build(netlist_path, gds_dir=tmp_path / "gds", runs=tmp_path / "layout")
    assert gds.stat().st_size > 0
    script = (tmp_path / "layout" / layout.CELL / "slice" / f"{layout.CELL}.tcl").read_text()
    drawn = re.findall(r"^\s*device (\S+) ", script, re.M)
    wanted = [device.name for device in layout.parse_netlist(netlist_path).devices]
    assert sorted(drawn) == sorted(wanted)
