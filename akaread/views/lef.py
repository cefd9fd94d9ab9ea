import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from akaread import BUILD, ROOT, kit
from akaread.checks import gds
from akaread.views import ViewError, subckt_ports

CELL = "csa_slice"
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")  # the technology LEF's names
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "supply": "INOUT"}
USES = {"VDD": "POWER", "VSS": "GROUND"}


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: dict = field(default_factory=dict)  # LEF layer: merged kdb.Region


@dataclass
class Macro:
    name: str
    box: kdb.DBox
    pins: list
    obstructions: dict  # LEF layer: merged kdb.Region
    dbu: float


# INPUTS
def doc_directions(document):
    """Direction of every pin in the Pins table of a block's note."""
    document = Path(document)
    if not document.is_file():
        raise ViewError(f"{document} is missing")
    lines = document.read_text().splitlines()
    try:
        start = lines.index("## Pins")
    except ValueError:
        raise ViewError(f"{document} has no '## Pins' section") from None
    directions = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        if line.startswith("#"):
            break
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or set(cells[0]) <= set("-: ") or cells[0] == "Pin":
            continue
        names = re.findall(r"`([^`]+)`", cells[0])
        if not names or cells[1] not in DIRECTIONS:
            raise ViewError(f"{document}:{number}: cannot read pin row '{line.strip()}'")
        for name in names:
            directions[name] = cells[1]
    if not directions:
        raise ViewError(f"{document} has an empty Pins table")
    return directions


def kit_layers(layer_map=None):
    """Drawing layer and the layers that may carry its labels, for every metal of the kit's layer map."""
    if layer_map is None:
        layer_map = kit.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.map"
    layer_map = Path(layer_map)
    if not layer_map.is_file():
        raise ViewError(f"{layer_map} is missing")
    drawing, labels = {}, {metal: set() for metal in METALS}
    for line in layer_map.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, layer, datatype = fields
        metal = purposes.removesuffix("/PIN") if name == "NAME" else name
        if metal not in labels or not (layer.isdigit() and datatype.isdigit()):
            continue
        purposes = set(purposes.split(","))
        if "NET" in purposes:
            drawing[metal] = (int(layer), int(datatype))
        if name == "NAME" or "PIN" in purposes:
            labels[metal].add((int(layer), int(datatype)))
    for metal in METALS:
        if metal not in drawing:
            raise ViewError(f"{layer_map} has no drawing layer for {metal}")
        if drawing[metal] != gds.LAYERS[metal]:
            raise ViewError(f"{layer_map} draws {metal} on {drawing[metal]}, akaread.checks.gds on {gds.LAYERS[metal]}")
    return drawing, labels


# GEOMETRY
def metal_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def top_labels(layout, cell, label_layers):
    """Texts of the top cell on each metal's label layers, as (text, metal, point in dbu)."""
    found = []
    for metal, layers in label_layers.items():
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, metal, kdb.Point(text.x, text.y)))
    return found


def abstract(gds_path, ports, directions, cell=None, layer_map=None):
    """The macro of a block: its bounding box, one pin per port in port order, and the rest of its metal."""
    layout, top = gds.load(gds_path, cell)
    if top.bbox().empty():
        raise ViewError(f"{gds_path}: {top.name} is empty")
    drawing, label_layers = kit_layers(layer_map)
    metals = {metal: metal_region(layout, top, layer) for metal, layer in drawing.items()}

    # PINS
    labels = top_labels(layout, top, label_layers)
    strays = sorted({text for text, _, _ in labels} - set(ports))
    if strays:
        raise ViewError(f"{gds_path}: labels {', '.join(strays)} name no port of {top.name}")
    pins = []
    for port in ports:
        if port not in directions:
            raise ViewError(f"port {port} of {top.name} has no direction")
        pin = Pin(port, DIRECTIONS[directions[port]], USES.get(port, "SIGNAL"))
        for text, metal, point in labels:
            if text != port:
                continue
            marker = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
            shape = metals[metal].interacting(marker)
            if shape.is_empty():
                raise ViewError(f"{gds_path}: label {port} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
                                f" lies on no {metal}")
            pin.shapes[metal] = (pin.shapes.get(metal, kdb.Region()) + shape).merged()
        if not pin.shapes:
            raise ViewError(f"{gds_path}: port {port} has no label on metal in the top cell {top.name}")
        pins.append(pin)

    # OBSTRUCTIONS
    obstructions = {}
    for metal, region in metals.items():
        for pin in pins:
            if metal in pin.shapes:
                region = region - pin.shapes[metal]
        if not region.is_empty():
            obstructions[metal] = region
    return Macro(top.name, top.dbbox(), pins, obstructions, layout.dbu)


# LEF TEXT
def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def geometry(region, dbu, indent):
    """RECT and POLYGON lines of a region. Polygons with holes, such as a ring, are cut into convex pieces,
    because LEF has no holes."""
    lines = []
    pieces = region.decompose_convex_to_region(kdb.Polygon.PO_any)
    for polygon in sorted(pieces.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        if polygon.is_box():
            box = polygon.bbox().to_dtype(dbu)
            lines.append(f"{indent}RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;")
        else:
            points = " ".join(f"{number(point.x)} {number(point.y)}" for point in polygon.to_dtype(dbu).each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(macro, module=__name__, sources=()):
    box = macro.box
    lines = [f"# Generated by {module}" + (f" from {' and '.join(str(source) for source in sources)}" if sources else ""),
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {macro.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  FOREIGN {macro.name} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for metal in METALS:
            if metal in pin.shapes:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(pin.shapes[metal], macro.dbu, "        ")
        lines += ["    END", f"  END {pin.name}"]
    if macro.obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in macro.obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += geometry(macro.obstructions[metal], macro.dbu, "      ")
        lines.append("  END")
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# BLOCK VIEWS
def write(cell=CELL, gds_path=None, netlist=None, document=None, output=None):
    gds_path = Path(gds_path or BUILD / "gds" / f"{cell}.gds")
    netlist = Path(netlist or BUILD / "cells" / f"{cell}.spice")
    document = Path(document or ROOT / "doc" / f"{cell}.md")
    output = Path(output or BUILD / "views" / f"{cell}.lef")
    macro = abstract(gds_path, subckt_ports(netlist, cell), doc_directions(document), cell)
    sources = [relative(gds_path), relative(netlist)]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(lef_text(macro, sources=sources))
    return output, macro


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command(arguments):
    for cell in arguments.cells:
        output, macro = write(cell)
        shapes = sum(len(region.decompose_convex_to_region(kdb.Polygon.PO_any)) for pin in macro.pins
                     for region in pin.shapes.values())
        print(f"lef: wrote {relative(output)}, {macro.name} {number(macro.box.width())} by "
              f"{number(macro.box.height())} um, {len(macro.pins)} pins in {shapes} shapes, "
              f"obstructions on {', '.join(macro.obstructions) or 'no layer'}")
