from pathlib import Path

import klayout.db as kdb
import pytest

from akaread import BUILD
from akaread.checks import CheckError, gds
from akaread.views import ViewError, lef

CASES = Path(__file__).parent / "cases"
DIRECTIONS = {"A": "input", "B": "output", "VDD": "supply", "VSS": "supply"}

# FIXTURE, um
STRIP_A = (0.0, 0.0, 2.0, 0.5)
STRIP_B = (0.0, 1.0, 3.0, 1.5)
CROSSING = (0.5, -0.5, 1.0, 2.0)  # Metal2, unlabelled


def draw(path, boxes, labels=()):
    """A one-cell GDS of boxes (layer name, x1, y1, x2, y2) and labels (text, layer/datatype, x, y), in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strips")
    for name, *corners in boxes:
        top.shapes(layout.layer(*gds.layer_of(name))).insert(kdb.DBox(*corners))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*gds.layer_of(layer))).insert(kdb.DText(text, x, y))
    layout.write(str(path))
    return path


@pytest.fixture
def strips(tmp_path):
    return draw(tmp_path / "strips.gds", [("Metal1", *STRIP_A), ("Metal1", *STRIP_B), ("Metal2", *CROSSING)],
                [("A", "8/25", 1.0, 0.25), ("B", "8/25", 2.0, 1.25)])


def statements(text):
    """LEF statements as token lists, comments dropped."""
    body = "\n".join(line.split("#", 1)[0] for line in text.splitlines())
    found = []
    for line in body.splitlines():
        tokens = line.replace(";", " ; ").split()
        if tokens:
            found.append([token for token in tokens if token != ";"])
    return found


def read_macro(text):
    """SIZE, ORIGIN, pins in order with their direction, use and RECTs, and the OBS RECTs."""
    size = origin = None
    pins, obstructions, current, layer = {}, {}, None, None
    for tokens in statements(text):
        keyword = tokens[0]
        if keyword == "SIZE":
            size = (float(tokens[1]), float(tokens[3]))
        elif keyword == "ORIGIN":
            origin = (float(tokens[1]), float(tokens[2]))
        elif keyword == "PIN":
            current = pins.setdefault(tokens[1], {"rects": {}})
        elif keyword == "OBS":
            current = {"rects": obstructions}
        elif keyword in ("DIRECTION", "USE") and current is not None:
            current[keyword] = tokens[1]
        elif keyword == "LAYER" and current is not None:
            layer = tokens[1]
        elif keyword == "RECT":
            current["rects"].setdefault(layer, []).append(tuple(float(value) for value in tokens[1:5]))
        elif keyword == "POLYGON":
            raise AssertionError(f"unexpected POLYGON {tokens}")
    return size, origin, pins, obstructions


def fixture_lef(path, ports=("A", "B")):
    return lef.lef_text(lef.abstract(path, list(ports), DIRECTIONS))


# SIZE AND SHAPES
def test_size_is_the_bounding_box_by_hand(strips):
    size, origin, _, _ = read_macro(fixture_lef(strips))
    assert size == pytest.approx((3.0, 2.5))
    assert origin == pytest.approx((0.0, 0.5))


def test_pins_and_obstructions_are_the_drawn_rectangles(strips):
    _, _, pins, obstructions = read_macro(fixture_lef(strips))
    assert pins["A"]["rects"] == {"Metal1": [pytest.approx(STRIP_A)]}
    assert pins["B"]["rects"] == {"Metal1": [pytest.approx(STRIP_B)]}
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert pins["B"]["DIRECTION"] == "OUTPUT"
    assert obstructions == {"Metal2": [pytest.approx(CROSSING)]}


def test_shape_5nm_past_the_box_grows_the_size(tmp_path):
    path = draw(tmp_path / "past.gds", [("Metal1", *STRIP_A), ("Metal1", *STRIP_B), ("Metal2", 0.5, -0.505, 1.0, 2.0)],
                [("A", "8/25", 1.0, 0.25), ("B", "8/25", 2.0, 1.25)])
    size, origin, _, obstructions = read_macro(fixture_lef(path))
    assert size == pytest.approx((3.0, 2.505))
    assert origin == pytest.approx((0.0, 0.505))
    assert obstructions["Metal2"] == [pytest.approx((0.5, -0.505, 1.0, 2.0))]


@pytest.mark.parametrize("ports", [("A", "B"), ("B", "A")])
def test_pins_follow_port_order(strips, ports):
    _, _, pins, _ = read_macro(fixture_lef(strips, ports))
    assert tuple(pins) == ports
    assert pins["B"]["rects"]["Metal1"] == [pytest.approx(STRIP_B)]


def test_pin_is_the_whole_connected_shape_on_its_layer(tmp_path):
    path = draw(tmp_path / "joined.gds", [("Metal1", *STRIP_A), ("Metal1", 1.5, 0.0, 2.5, 0.5), ("Metal1", *STRIP_B)],
                [("A", "8/2", 0.2, 0.2), ("B", "8/0", 2.0, 1.25)])
    _, _, pins, obstructions = read_macro(fixture_lef(path))
    assert pins["A"]["rects"] == {"Metal1": [pytest.approx((0.0, 0.0, 2.5, 0.5))]}
    assert obstructions == {}


def test_ring_pin_is_cut_into_rectangles_of_its_area(tmp_path):
    ring = [("Metal1", 0, 0, 4, 0.5), ("Metal1", 0, 3.5, 4, 4), ("Metal1", 0, 0, 0.5, 4), ("Metal1", 3.5, 0, 4, 4)]
    path = draw(tmp_path / "ring.gds", ring + [("Metal2", 1, 1, 3, 3)], [("VSS", "8/25", 2, 0.25)])
    _, _, pins, obstructions = read_macro(lef.lef_text(lef.abstract(path, ["VSS"], DIRECTIONS)))
    rects = pins["VSS"]["rects"]["Metal1"]
    assert pins["VSS"]["USE"] == "GROUND"
    assert sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects) == pytest.approx(16 - 9)
    assert obstructions == {"Metal2": [pytest.approx((1, 1, 3, 3))]}


# FAILURES
def test_port_without_label_fails(strips):
    with pytest.raises(ViewError, match="port C has no label on metal in the top cell strips"):
        lef.abstract(strips, ["A", "B", "C"], {**DIRECTIONS, "C": "input"})


def test_label_off_metal_fails(tmp_path):
    path = draw(tmp_path / "off.gds", [("Metal1", *STRIP_A)], [("A", "10/25", 1.0, 0.25)])
    with pytest.raises(ViewError, match=r"label A at \(1, 0.25\) lies on no Metal2"):
        lef.abstract(path, ["A"], DIRECTIONS)


def test_label_of_no_port_fails(strips):
    with pytest.raises(ViewError, match="labels B name no port of strips"):
        lef.abstract(strips, ["A"], DIRECTIONS)


def test_port_without_direction_fails(strips):
    with pytest.raises(ViewError, match="port B of strips has no direction"):
        lef.abstract(strips, ["A", "B"], {"A": "input"})


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="strips.gds is missing"):
        lef.abstract(tmp_path / "strips.gds", ["A", "B"], DIRECTIONS)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "strips.gds"
    path.write_bytes(b"MACRO strips\n" * 40)
    with pytest.raises(CheckError, match="is not a readable GDS"):
        lef.abstract(path, ["A", "B"], DIRECTIONS)


def test_missing_layer_map_fails(strips, tmp_path):
    with pytest.raises(ViewError, match="sg13g2.map is missing"):
        lef.abstract(strips, ["A", "B"], DIRECTIONS, layer_map=tmp_path / "sg13g2.map")


# PORTS AND DIRECTIONS
def test_ports_are_read_across_continuation_lines():
    assert lef.subckt_ports(CASES / "lef_ports.spice", "strips") == ["A", "B", "VDD", "VSS"]


def test_netlist_without_the_subckt_fails():
    with pytest.raises(ViewError, match="has no .subckt csa_slice"):
        lef.subckt_ports(CASES / "lef_ports.spice", "csa_slice")


def test_directions_come_from_the_pins_table_only():
    assert lef.doc_directions(CASES / "lef_pins.md") == DIRECTIONS


def test_garbled_pin_row_fails():
    with pytest.raises(ViewError, match=r"lef_pins_garbled.md:8: cannot read pin row .*sideways"):
        lef.doc_directions(CASES / "lef_pins_garbled.md")


def test_note_without_pins_section_fails():
    with pytest.raises(ViewError, match="has no '## Pins' section"):
        lef.doc_directions(CASES / "lef_ports.spice")


# SLICE
def test_slice_lef_matches_its_gds(tmp_path):
    output, macro = lef.write(output=tmp_path / "csa_slice.lef")
    text = output.read_text()
    layout, top = gds.load(BUILD / "gds" / "csa_slice.gds")
    box = top.dbbox()
    size, origin, pins, obstructions = read_macro(text)
    assert text.splitlines()[0].startswith("# Generated by akaread.views.lef from build/gds/csa_slice.gds")
    assert size == pytest.approx((box.width(), box.height()), abs=5e-4)
    assert origin == pytest.approx((-box.left, -box.bottom), abs=5e-4)
    assert list(pins) == lef.subckt_ports(BUILD / "cells" / "csa_slice.spice", "csa_slice")
    assert (pins["VDD"]["USE"], pins["VSS"]["USE"]) == ("POWER", "GROUND")
    assert set(obstructions) <= set(lef.METALS)
