"""Draws the slice's common-centroid mirror group from the built GDS into doc/figures/mirror_group.png.

Run from the project's root after `make layout`:  .venv/bin/python doc/mirror_group_png.py
It uses the klayout Python package in batch and the kit's layer properties (sg13g2.lyp under PDK_ROOT).
The picture is generated; this script is hand-written.
"""
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "csa_slice.gds"
PNG = ROOT / "doc" / "figures" / "mirror_group.png"
UNIT = re.compile(r"^csa_slice__(?P<group>MIRROR)__(?P<device>.+?)__u\d+$")
MARGIN = 0.4  # um around the group's unit cells
WIDTH, HEIGHT = 1600, 520
# Front-end layers and Metal1 only (Activ, GatPoly, Cont, Metal1, pSD, NWell), so that the routing above
# does not hide the fingers.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)}
NOTE = (63, 63)  # a layer of this picture only, for the device name of each unit
SHORT = {"MP_CELL": "C", "MP_CELL_COPY": "CC", "MP_REF": "R", "MP_REF_COPY": "RC", "DUMMY": "D"}


def group_box(layout, top):
    """Box of the group's unit cells, and a note above each unit naming its device (C cell diode, CC cell
    copy, R reference finger, RC reference copy, D dummy)."""
    box = db.DBox()
    notes = top.shapes(layout.layer(*NOTE))
    for instance in top.each_inst():
        found = UNIT.match(instance.cell.name)
        if found:
            unit = instance.dbbox()
            box += unit
            text = db.DText(SHORT.get(found["device"], found["device"]), unit.center().x, unit.top + 0.15)
            text.size = 0.25
            notes.insert(text)
    if box.empty():
        raise SystemExit(f"{GDS}: no unit cell of the MIRROR group under {top.name}")
    return box.enlarged(MARGIN, MARGIN).enlarged(0, 0.2)


def main():
    if not GDS.is_file():
        raise SystemExit(f"{GDS} is missing; run make layout first")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        raise SystemExit(f"{properties} is missing")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = group_box(layout, top)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    note = lay.LayerPropertiesNode()
    note.source = f"{NOTE[0]}/{NOTE[1]}@1"
    note.fill_color = note.frame_color = 0xFFFFFF
    view.insert_layer(view.end_layers(), note)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-font", "0")
    view.set_config("background-color", "#000000")
    view.zoom_box(box)
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
