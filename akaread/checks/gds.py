from pathlib import Path

import klayout.db as kdb

from akaread.checks import CheckError

# Layers of ihp-sg13g2 (layer, datatype), from the kit's sg13g2.map and sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "SalBlock": (28, 0),
    "PolyRes": (128, 0),
    "EXTBlock": (111, 0),
    "RES": (24, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Substrate": (40, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "TRANS": (26, 0),
    "EmWind": (33, 0),
    "EmWiHV": (156, 0),
    "Activ.mask": (1, 20),
    "Recog.esd": (99, 30),
    "Recog.diode": (99, 31),
    "IND": (27, 0),
    "IND.pin": (27, 2),
}


def load(path, cell=None):
    """A GDS file and its cell (the only top cell when none is named)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name the one to check")
        return layout, tops[0]
    found = layout.cell(cell)
    if found is None:
        raise CheckError(f"{path} has no cell {cell}")
    return layout, found


def region(layout, cell, name, required=True):
    """The merged shapes of a drawing layer over the whole hierarchy of a cell."""
    if name not in LAYERS:
        raise CheckError(f"unknown layer {name}")
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        if required:
            raise CheckError(f"{cell.name} has no {name} layer {LAYERS[name][0]}/{LAYERS[name][1]}")
        return kdb.Region()
    found = kdb.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def drawn(layout, cell, name):
    """The merged shapes of a drawing layer that a check cannot do without."""
    found = region(layout, cell, name)
    if found.is_empty():
        raise CheckError(f"{cell.name} has no {name} shapes")
    return found


def layer_of(name):
    """(layer, datatype) of a kit layer name or of a literal such as 8/2."""
    if name in LAYERS:
        return LAYERS[name]
    try:
        layer, datatype = (int(part) for part in name.split("/"))
    except ValueError:
        raise CheckError(f"unknown layer {name}") from None
    return layer, datatype


def write_boxes(description, path, dbu=0.001):
    """A GDS drawn from a box description and written to path.

    Every line is one of:
      cell NAME            later lines draw into NAME (the first cell is "top" if none is named)
      LAYER x1 y1 x2 y2    a box in um, LAYER being a name of LAYERS or layer/datatype
      place NAME x y       an instance of cell NAME at (x, y) um
    Text after # is a comment.
    """
    description = Path(description)
    layout = kdb.Layout()
    layout.dbu = dbu
    current = None

    def cell_named(name):
        found = layout.cell(name)
        return found if found is not None else layout.create_cell(name)

    for number, line in enumerate(description.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{description}:{number}"
        try:
            if fields[0] == "cell" and len(fields) == 2:
                current = cell_named(fields[1])
            elif fields[0] == "place" and len(fields) == 4:
                current = cell_named("top") if current is None else current
                child = cell_named(fields[1])
                offset = kdb.DVector(float(fields[2]), float(fields[3]))
                current.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(offset)))
            elif len(fields) == 5:
                current = cell_named("top") if current is None else current
                box = kdb.DBox(*(float(value) for value in fields[1:]))
                current.shapes(layout.layer(*layer_of(fields[0]))).insert(box)
            else:
                raise ValueError(line)
        except (ValueError, CheckError):
            raise CheckError(f"{where}: cannot read '{line.strip()}'") from None
    layout.write(str(path))
    return Path(path)
