import shutil
import sys
import time
from pathlib import Path

import klayout.db as kdb

from akaread import BUILD
from akaread.checks import CheckError, gds as gds_files, layout_rules
from akaread.layout import magic, plan as plans
from akaread.layout.devices import device_lines, fingers, footprint, resistor_footprint
from akaread.layout.netlist import parse_netlist
from akaread.layout.planner import Planner
from akaread.layout.rules import EXTBLOCK_OVER_POLY, LayoutError

RUNS = BUILD / "layout"
GDS = BUILD / "gds"

def build(netlist_path=None, gds_dir=GDS, runs=RUNS, cell="csa_slice"):
    plan = plans.for_cell(cell)
    netlist_path = netlist_path or BUILD / "cells" / f"{cell}.spice"
    netlist, rows = plans.arrange(parse_netlist(netlist_path, cell), plan)
    run = Path(runs) / cell
    if run.exists():
        shutil.rmtree(run)

    # Each device cell is drawn once alone and measured from its .mag file.
    magic.run_magic(magic.script(device_lines(rows, plan), cell), run / "measure", "measure", len(netlist.devices))
    prints = {}
    for side, devices in rows.items():
        for device in devices:
            path = run / "measure" / f"{cell}_{device.name}.mag"
            if side == "resistors":
                prints[device.name] = resistor_footprint(path, device)
            else:
                prints[device.name] = footprint(path, device, fingers(device, plan.finger[side]))

    planner = Planner(netlist, rows, prints, plan)
    drawing = planner.layout()
    places = {item.device.name: (item.x, item.y) for items in planner.rows.values() for item in items}
    gds = Path(gds_dir).resolve() / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    body = device_lines(rows, plan, places) + magic.drawing_lines(drawing)
    magic.run_magic(magic.script(body, cell, gds), run / "draw", cell, len(netlist.devices) + 1)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}")
    if rows.get("resistors"):
        add_extblock(gds, cell, len(rows["resistors"]))
    return gds, drawing.outline


def add_extblock(gds, cell, count):
    """Magic writes no EXTBlock over an rppd, and without it the kit's LVS finds no resistor. It is drawn here
    over every body that our own EXTBlock check finds, enclosing the resistor's whole poly by Rppd.d."""
    try:
        layout, top = gds_files.load(gds, cell)
        bodies = layout_rules.rppd_bodies(layout, top)
        poly = gds_files.region(layout, top, "GatPoly") + gds_files.region(layout, top, "PolyRes", required=False)
    except CheckError as error:
        raise LayoutError(f"{gds}: {error}") from None
    poly.merge()
    if bodies.count() != count:
        raise LayoutError(f"{gds}: {bodies.count()} rppd bodies found for {count} resistors in the netlist")
    grow = round(EXTBLOCK_OVER_POLY / 1000 / layout.dbu)
    cover = kdb.Region()
    for body in bodies.each():
        cover.insert(poly.interacting(kdb.Region(body)).bbox().enlarged(grow, grow))
    cover.merge()
    top.shapes(layout.layer(*gds_files.LAYERS["EXTBlock"])).insert(cover)
    layout.write(str(gds))


def planned_cells():
    cells = [plans.load(path).cell for path in sorted(plans.PLANS.glob("*.toml"))]
    if not cells:
        raise LayoutError(f"no placement plan in {plans.PLANS}")
    return cells


def main(cells=None):
    try:
        cells = cells or planned_cells()
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        start = time.monotonic()
        try:
            gds, outline = build(cell=cell)
        except LayoutError as error:
            print(f"layout: {cell}: {error}", file=sys.stderr)
            return 1
        area = (outline[2] - outline[0]) * (outline[3] - outline[1]) / 1e6
        print(f"layout: wrote {gds} ({area:.1f} um2 drawn outline) in {time.monotonic() - start:.1f} s")
    return 0
