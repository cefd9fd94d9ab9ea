import re
from pathlib import Path

import pytest

from akaread import layout
from akaread.slice import benches

CASES = Path(__file__).parent / "cases"
PLAN = layout.for_cell("csa_slice")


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
    netlist_path.write_text(benches.render_cell())
    gds, outline = layout.build(netlist_path, gds_dir=tmp_path / "gds", runs=tmp_path / "layout")
    assert gds.stat().st_size > 0
    # The engine's area estimate is held against the drawn outline.
    from akaread import sizes
    from akaread.slice import mirrors
    drawn = (outline[2] - outline[0]) * (outline[3] - outline[1]) / 1e6
    assert abs(mirrors.slice_area(sizes.load_sizes()) / drawn - 1) < 0.1
    script = (tmp_path / "layout" / layout.CELL / "draw" / f"{layout.CELL}.tcl").read_text()
    # A group device is drawn as one cell per unit finger, and the dummies of a group are numbered in turn.
    dummies = {group.name: group.dummies for group in PLAN.groups}
    drawn = {}
    for name in re.findall(r"^\s*device (\S+) ", script, re.M):
        unit = re.fullmatch(r"_(\w+?)__(\w+)__u(\d+)", name)
        if unit:
            name = dummies[unit[1]][int(unit[3])] if unit[2] == "DUMMY" else unit[2]
        drawn[name] = drawn.get(name, 0) + 1
    grouped = {name for group in PLAN.groups for name in group.outward}
    wanted = {device.name: device.ng if device.name in grouped else 1
              for device in layout.parse_netlist(netlist_path).devices}
    assert drawn == wanted


def ring_box(script, layer):
    """Outer box of the four sides drawn on one layer, checked to close into a ring."""
    sides = [tuple(round(float(value) * 1000) for value in found)
             for found in re.findall(rf"^\s*r {layer} (\S+) (\S+) (\S+) (\S+)$", script, re.M)]
    assert len(sides) == 4
    x1, y1 = min(side[0] for side in sides), min(side[1] for side in sides)
    x2, y2 = max(side[2] for side in sides), max(side[3] for side in sides)
    width = layout.RING
    assert sorted(sides) == sorted([(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                    (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)])
    return x1, y1, x2, y2


def test_rings_are_closed_and_hold_their_devices(tmp_path):
    netlist_path = tmp_path / "csa_slice.spice"
    netlist_path.write_text(benches.render_cell())
    layout.build(netlist_path, gds_dir=tmp_path / "gds", runs=tmp_path / "layout")
    script = (tmp_path / "layout" / layout.CELL / "draw" / f"{layout.CELL}.tcl").read_text()
    ptap, ntap = ring_box(script, "psd"), ring_box(script, "nsd")
    found = re.search(r"^\s*r nwell (\S+) (\S+) (\S+) (\S+)$", script, re.M)
    well = [round(float(value) * 1000) for value in found.groups()]
    assert ptap[0] < well[0] < ntap[0] and ntap[2] < well[2] < ptap[2] and ptap[3] > well[3] > ntap[3]
    assert len(re.findall(r"^\s*r psc ", script, re.M)) == 4 and len(re.findall(r"^\s*r nsc ", script, re.M)) == 4
    for model, x, y in re.findall(r"^\s*device \S+ (\S+) \{.*\} (\S+) (\S+)$", script, re.M):
        x, y = round(float(x) * 1000), round(float(y) * 1000)
        if model == "sg13_lv_pmos":
            assert ntap[0] + layout.RING < x < ntap[2] - layout.RING
            assert ntap[1] + layout.RING < y < ntap[3] - layout.RING
        else:
            assert ptap[0] + layout.RING < x < ptap[2] - layout.RING and ptap[1] + layout.RING < y < well[1]


# PACKING
CENTRE = ("X", "Y")


def pack(spans, twins=(), weights=None, floor=0, facing=None):
    return layout.pack_around(dict(spans), CENTRE, twins, weights or {}, floor=floor, facing=facing)


def test_overlapping_spans_take_different_rows():
    for spans in ({"X": (0, 500), "Y": (0, 500), "A": (2000, 3000), "B": (2500, 3500)},
                  {"Y": (0, 500), "X": (0, 500), "B": (2500, 3500), "A": (2000, 3000)}):
        rows, _, _ = pack(spans)
        assert rows["A"] != rows["B"]


def test_disjoint_spans_share_a_row():
    gap = layout.TRACK_SPACE
    spans = {"X": (0, 500), "Y": (0, 500), "A": (2000, 3000), "B": (3000 + gap, 4000)}
    rows, _, _ = pack(spans)
    assert rows["A"] == rows["B"]


def test_spans_closer_than_the_track_space_do_not_share():
    gap = layout.TRACK_SPACE
    rows, _, _ = pack({"X": (0, 500), "Y": (0, 500), "A": (2000, 3000), "B": (3000 + gap - 5, 4000)})
    assert rows["A"] != rows["B"]


def test_centre_nets_take_adjacent_rows_on_one_span():
    rows, span, _ = pack({"X": (0, 4000), "Y": (1000, 5000), "N": (6000, 7000)})
    assert rows["Y"] == rows["X"] + 1 and span == (0, 5000)


def test_centre_starts_on_its_floor_row():
    spans = {"X": (0, 5000), "Y": (0, 5000), "N": (6000, 7000)}
    assert pack(spans, floor=3)[0]["X"] == 3
    assert pack(spans)[0]["X"] in (0, 1)


def test_facing_twins_cover_the_centre_on_both_sides():
    spans = {"X": (0, 10000), "Y": (0, 10000), "A": (1000, 2000), "B": (7000, 9000)}
    rows, _, beside = pack(spans, twins=[("A", "B")], weights={"A": 2, "B": 2}, facing=("A", "B"))
    assert beside == ["A", "B"]
    assert rows["A"] == rows["X"] - 1 and rows["B"] == rows["Y"] + 1


def test_fill_lengthens_a_facing_pair_over_the_whole_centre():
    spans = {"A": (1000, 2000), "B": (7000, 9000)}
    layout.fill_beside(spans, (0, 10000), [("A", "B")])
    assert spans == {"A": (0, 10000), "B": (0, 10000)}


def test_fill_leaves_the_track_space_between_two_pairs():
    spans = {"A": (500, 2000), "B": (1000, 3000), "C": (6000, 7000), "D": (6500, 9000)}
    layout.fill_beside(spans, (0, 10000), [("A", "B"), ("C", "D")])
    assert spans["A"] == (0, 6000 - layout.TRACK_SPACE) and spans["B"] == (0, 6000 - layout.TRACK_SPACE)
    assert spans["C"] == (6000, 10000) and spans["D"] == (6000, 10000)


def test_fill_refuses_pairs_that_overlap_each_other():
    spans = {"A": (500, 2000), "B": (1000, 3000), "C": (2500, 7000), "D": (6500, 9000)}
    with pytest.raises(layout.LayoutError, match="overlap"):
        layout.fill_beside(spans, (0, 10000), [("A", "B"), ("C", "D")])


def test_twins_with_unequal_columns_do_not_face_the_centre():
    spans = {"X": (0, 10000), "Y": (0, 10000), "A": (1000, 2000), "B": (7000, 9000)}
    _, _, beside = pack(spans, twins=[("A", "B")], weights={"A": 3, "B": 2}, facing=("A", "B"))
    assert beside == []


def test_other_twins_go_below_the_centre_in_the_lowest_rows():
    spans = {"X": (0, 10000), "Y": (0, 10000), "F": (0, 1000), "G": (9000, 10000),
             "A": (2000, 3000), "B": (5000, 6000)}
    rows, _, _ = pack(spans, twins=[("F", "G"), ("A", "B")], weights={"F": 1, "G": 1, "A": 1, "B": 1},
                      floor=4, facing=("F", "G"))
    assert rows["A"] == 0 and rows["B"] == 0


def test_a_net_beside_the_centre_stays_guard_rows_away():
    spans = {"X": (0, 10000), "Y": (0, 10000), "N": (3000, 4000), "M": (20000, 21000)}
    rows, _, _ = pack(spans, floor=2)
    assert min(abs(rows["N"] - rows["X"]), abs(rows["N"] - rows["Y"])) >= 2
    assert abs(rows["M"] - rows["X"]) == 1 or abs(rows["M"] - rows["Y"]) == 1


def test_heavier_net_takes_the_nearer_row():
    spans = {"X": (0, 500), "Y": (0, 500), "A": (2000, 3000), "B": (2000, 3000)}
    for weights in ({"A": 1, "B": 5}, {"B": 5, "A": 1}):
        rows, _, _ = pack(spans, weights=weights)
        distance = lambda net: min(abs(rows[net] - rows["X"]), abs(rows[net] - rows["Y"]))
        assert distance("B") <= distance("A")


def test_equalize_lengthens_the_shorter_track_of_a_pair():
    spans = layout.equalize({"X": (0, 4000), "Y": (1000, 4500), "N": (0, 10)}, pairs=[("X", "Y")])
    assert spans["X"] == (0, 4000) and spans["Y"] == (500, 4500) and spans["N"] == (0, 10)


def test_isotonic_pools_violators():
    assert layout.isotonic([1, 3, 2, 4], [1, 1, 1, 1]) == [1, 2.5, 2.5, 4]
    assert layout.isotonic([5, 0], [3, 1]) == [3.75, 3.75]


# SHARED DIFFUSION
def footprint(count, length, width=1000):
    """A device cell shaped like the kit's generator: gate contacts above the diffusion, 380 nm inner strips."""
    pitch = 380 + length
    gates = [(index - (count - 1) / 2) * pitch for index in range(count)]
    strips = [(round((index - count / 2) * pitch), 70, width - 70) for index in range(count + 1)]
    heads = [(round(g) - 80, width + 140, round(g) + 80, width + 300) for g in gates]
    half = max(length, 300) // 2
    return layout.Footprint(strips=strips, heads=heads,
                            diffusion=(strips[0][0] - 150, 0, strips[-1][0] + 150, width),
                            poly=(round(gates[0]) - half, -180, round(gates[-1]) + half, width + 370),
                            metal=(strips[0][0] - 130, 70, strips[-1][0] + 130, width + 300))


def placed(name, drain, gate, source, count, length, width=1000):
    device = layout.Device(name, drain, gate, source, "VSS", "sg13_lv_nmos", width / 1000 * count, length / 1000, 1)
    return layout.Placed(device, footprint(count, length, width), "lower", "VSS")


def test_latch_halves_share_the_tail_diffusion_as_mirror_images():
    items = [placed("MN_LAT_X", "X", "Y", "ntail", 2, 250), placed("MN_TAIL", "ntail", "SAE", "VSS", 4, 130),
             placed("MN_LAT_Y", "Y", "X", "ntail", 2, 250)]
    layout.chain(items, PLAN)
    assert [item.shared for item in items] == [[False, True], [True, True], [True, False]]
    assert items[0].strip_nets() == ["ntail", "X", "ntail"] and items[2].strip_nets() == ["ntail", "Y", "ntail"]
    assert items[0].gate_x < items[0].print.strips[0][0] and items[2].gate_x > items[2].print.strips[-1][0]
    layout.place_row(items)
    assert items[1].x + items[1].print.strips[0][0] == items[0].x + items[0].print.strips[-1][0]


def test_different_finger_widths_keep_their_own_diffusions():
    items = [placed("MN_A", "n1", "g1", "VSS", 1, 130, 1000), placed("MN_B", "n2", "g2", "n1", 1, 130, 500)]
    layout.chain(items, PLAN)
    assert not items[1].shared[0]
    layout.place_row(items)
    assert items[1].extent("diffusion")[0] - items[0].extent("diffusion")[2] >= layout.DIFF_GAP


def test_devices_with_one_gate_share_the_bar():
    items = [placed("MN_RST_X", "X", "PRE", "VSS", 1, 130), placed("MN_EQ", "X", "PRE", "Y", 1, 130),
             placed("MN_RST_Y", "Y", "PRE", "VSS", 1, 130)]
    layout.chain(items, PLAN)
    assert [item.device.name for item in items if item.shared[0]] == ["MN_EQ", "MN_RST_Y"]
    assert items[1].link == "left" and items[1].gate_x is None and items[1].bridge is None


def test_twin_of_a_device_with_a_gate_wire_keeps_its_own():
    items = [placed("MN_RST_X", "X", "PRE", "VSS", 1, 130), placed("MN_EQ", "X", "PRE", "Y", 1, 130),
             placed("MN_RST_Y", "Y", "PRE", "VSS", 1, 130)]
    layout.chain(items, PLAN)
    first, _, last = items
    assert layout.on_supply_strip(first) and layout.on_supply_strip(last)
    assert first.gate_x - first.print.strips[-1][0] == -(last.gate_x - last.print.strips[0][0])


def test_failed_layout_fails_the_command(monkeypatch):
    from akaread import __main__ as command

    def broken(**keywords):
        raise layout.LayoutError("no room")

    monkeypatch.setattr(layout.generate, "build", broken)
    assert command.main(["layout"]) == 1


# GATE WIRES
def test_gate_wire_goes_between_strips_only_where_they_are_far_enough_apart():
    assert layout.between([0, layout.MIDDLE, 2 * layout.MIDDLE]) == [layout.MIDDLE // 2, 3 * layout.MIDDLE // 2]
    assert layout.between([0, layout.MIDDLE - 5, 2000]) == [(layout.MIDDLE - 5 + 2000) // 2]
    assert layout.between([0, 510, 1020]) == []


def test_nearest_point_wins_and_a_tie_goes_to_the_given_side():
    assert layout.pick_nearest([100, 400], 300) == 400
    assert layout.pick_nearest([400, 100], 150) == 100
    assert layout.pick_nearest([100, 500], 300) == 100
    assert layout.pick_nearest([500, 100], 300, "right") == 500


def test_tab_is_dropped_beside_a_neighbour_with_the_same_gate():
    # The latch half has no supply strip, so its gate needs a tab unless the buffer's bar carries it.
    buffer = lambda: placed("MN_BUF_X1", "xbuf", "X", "VSS", 1, 130)
    latch = lambda: placed("MN_LAT_Y", "Y", "X", "ntail", 1, 250)
    left, right = buffer(), latch()
    layout.chain([left, right], PLAN)
    assert right.link == "left" and right.gate_x is None and left.gate_x is not None
    left, right = latch(), buffer()
    layout.chain([left, right], PLAN)
    assert left.link == "right" and left.gate_x is None and right.gate_x is not None


def test_tab_stays_beside_a_neighbour_with_another_gate():
    items = [placed("MN_BUF_Y1", "ybuf", "Y", "VSS", 1, 130), placed("MN_LAT_Y", "Y", "X", "ntail", 1, 250)]
    layout.chain(items, PLAN)
    assert items[1].link is None and layout.has_tab(items[1])


def test_twin_names_map_both_ways():
    assert layout.twin_name("MP_LAT_X", PLAN) == "MP_LAT_Y"
    assert layout.twin_name("MP_LAT_Y", PLAN) == "MP_LAT_X"
    assert layout.twin_name("MP_TAIL", PLAN) is None


def test_mirror_group_is_a_mirror_image_about_its_middle_unit():
    from akaread.layout import plan as plans

    group = PLAN.groups[0]
    order = plans.arrangement(group, {"MP_REF": 1, "MP_REF_COPY": 2, "MP_CELL": 4, "MP_CELL_COPY": 2})
    assert order == order[::-1] and order[len(order) // 2] == "MP_REF"
    assert order[0] == order[-1] == "DUMMY" and len(order) == 11
    assert layout.twin_name("MP_CELL_COPY", PLAN) is None


def test_tail_between_twins_takes_its_gate_from_both_middle_strips():
    items = [placed("MN_LAT_Y", "Y", "X", "ntail", 2, 250), placed("MN_TAIL", "ntail", "SAE", "VSS", 4, 130),
             placed("MN_LAT_X", "X", "Y", "ntail", 2, 250)]
    layout.chain(items, PLAN)
    tail = items[1]
    assert tail.centred and tail.second_gate_x is not None
    assert tail.gate_x + tail.second_gate_x == tail.print.strips[0][0] + tail.print.strips[-1][0]


# RINGS
def ring_drawing(box):
    planner = layout.Planner.__new__(layout.Planner)
    planner.drawing = layout.Drawing()
    planner.draw_ring(layout.Ring("nmos", "VSS", box))
    return planner.drawing


def test_ring_is_drawn_on_four_sides_with_contacts():
    shortest = 2 * layout.RING_CORNER + layout.RING_CONTACT
    drawing = ring_drawing((0, 0, 5000, shortest))
    layers = [shape[0] for shape in drawing.shapes]
    assert layers.count("psd") == 4 and layers.count("m1") == 4 and layers.count("psc") == 4


def test_ring_side_too_short_for_contacts_fails():
    shortest = 2 * layout.RING_CORNER + layout.RING_CONTACT
    with pytest.raises(layout.LayoutError, match="too short"):
        ring_drawing((0, 0, 5000, shortest - 5))


# RESISTOR ROW
@pytest.fixture(scope="module")
def mirror_load(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror_load")
    netlist_path = folder / "mirror_load.spice"
    netlist_path.write_text(benches.render_cell("mirror_load"))
    gds, _ = layout.build(netlist_path, gds_dir=folder / "gds", runs=folder / "layout", cell="mirror_load")
    return gds, (folder / "layout" / "mirror_load" / "draw" / "mirror_load.tcl").read_text()


def test_rppd_is_drawn_without_bar_contacts(mirror_load):
    _, script = mirror_load
    found = re.search(r"^\s*device R_LOAD rppd \{(.*)\} \S+ \S+$", script, re.M)
    assert found and re.search(r"\bbar 0\b", found[1]) and re.search(r"\bw 0\.500 l 4\.000\b", found[1])


def test_rppd_body_is_under_extblock(mirror_load):
    from akaread.checks import gds as gds_files, layout_rules

    cover = layout_rules.extblock_cover(*gds_files.load(mirror_load[0], "mirror_load"))
    assert len(cover.bodies) == 1 and cover.passed
    assert cover.bodies[0].area == pytest.approx(0.5 * 4.0)


def resistor_plan(tmp_path, devices):
    text = (layout.plan.PLANS / "mirror_load.toml").read_text()
    path = tmp_path / "mirror_load.toml"
    path.write_text(text.replace('devices = ["R_LOAD"]', f"devices = {devices}"))
    return layout.load(path)


@pytest.mark.parametrize("devices, cut, message", [
    ('["MN_IN"]', False, "names MN_IN, which the netlist has as no rppd"),
    ("[]", True, "holds no rppd device"),
])
def test_resistor_row_without_rppd_fails(tmp_path, devices, cut, message):
    text = benches.render_cell("mirror_load")
    if cut:
        text = re.sub(r"^XR_LOAD .*\n", "", text, flags=re.M)
    netlist_path = tmp_path / "mirror_load.spice"
    netlist_path.write_text(text)
    netlist = layout.parse_netlist(netlist_path, "mirror_load")
    with pytest.raises(layout.LayoutError, match=message):
        layout.arrange(netlist, resistor_plan(tmp_path, devices))


@pytest.mark.parametrize("size", ["w=0.5u", "l=4.0u"])
def test_rppd_without_a_size_fails(tmp_path, size):
    text = benches.render_cell("mirror_load").replace("w=0.5u l=4.0u", size)
    netlist_path = tmp_path / "mirror_load.spice"
    netlist_path.write_text(text)
    missing = "l" if size.startswith("w") else "w"
    with pytest.raises(layout.LayoutError, match=rf"XR_LOAD has no {missing}; an rppd needs both w and l"):
        layout.parse_netlist(netlist_path, "mirror_load")
