import re
from dataclasses import dataclass

import klayout.db as kdb

from akaread.checks import CheckError
from akaread.checks.gds import LAYERS

# The units sit on a 5 nm grid and every arrangement is meant to be exactly symmetric, so the only slack
# allowed is rounding.
LIMIT = 10.0  # nm
DUMMY = "DUMMY"
UNIT_NAME = re.compile(r"^(?P<top>.+?)__(?P<group>.+?)__(?P<device>.+?)__u(?P<index>\d+)$")


@dataclass
class Unit:
    cell: str
    group: str
    device: str
    index: int
    x: float  # nm, gate centre in the top cell

    @property
    def dummy(self):
        return self.device == DUMMY


@dataclass
class Device:
    name: str
    units: int
    centroid: float  # nm
    offset: float  # nm from the group centre

    @property
    def passed(self):
        return abs(self.offset) <= LIMIT


@dataclass
class Group:
    name: str
    centre: float  # nm, midway between the outermost member gates
    devices: list
    left_dummy: bool  # the leftmost unit is a dummy
    right_dummy: bool

    @property
    def worst(self):
        return max(self.devices, key=lambda device: abs(device.offset))

    @property
    def passed(self):
        return self.left_dummy and self.right_dummy and all(device.passed for device in self.devices)


def gate_box(layout, cell):
    """Box around the gates (GatPoly over Activ) drawn in a unit cell."""
    layers = [layout.find_layer(*LAYERS[name]) for name in ("GatPoly", "Activ")]
    if None in layers:
        raise CheckError(f"unit {cell.name} has no gate: the layout lacks GatPoly or Activ")
    gatpoly, activ = (kdb.Region(cell.begin_shapes_rec(index)) for index in layers)
    gate = gatpoly & activ
    if gate.is_empty():
        raise CheckError(f"unit {cell.name} has no gate (GatPoly over Activ)")
    return gate.bbox()


def units(layout, top):
    """Every instance of a unit cell of the top cell, with its gate centre in top coordinates."""
    found = []
    seen = set()
    boxes = {}
    instances = top.begin_instances_rec()
    while not instances.at_end():
        cell = instances.inst_cell()
        match = UNIT_NAME.match(cell.name)
        if match and match["top"] == top.name:
            if cell.name in seen:
                raise CheckError(f"unit {cell.name} is placed more than once")
            seen.add(cell.name)
            if cell.cell_index() not in boxes:
                boxes[cell.cell_index()] = gate_box(layout, cell)
            box = boxes[cell.cell_index()].transformed(instances.trans() * instances.inst_trans())
            x = (box.left + box.right) / 2 * layout.dbu * 1000
            found.append(Unit(cell.name, match["group"], match["device"], int(match["index"]), x))
        instances.next()
    return found


def arrange(name, members):
    """The centroid of every device of one group, and whether each end of the row is a dummy."""
    real = [unit for unit in members if not unit.dummy]
    if not real:
        raise CheckError(f"group {name} has dummies only")
    centre = (min(unit.x for unit in real) + max(unit.x for unit in real)) / 2

    devices = []
    for device in sorted({unit.device for unit in real}):
        positions = [unit.x for unit in real if unit.device == device]
        centroid = sum(positions) / len(positions)
        devices.append(Device(device, len(positions), centroid, centroid - centre))

    # A member level with the outermost dummy fails that end, because the dummy does not shield it
    left = min(unit.x for unit in members)
    right = max(unit.x for unit in members)
    left_dummy = all(unit.dummy for unit in members if unit.x == left)
    right_dummy = all(unit.dummy for unit in members if unit.x == right)
    return Group(name, centre, devices, left_dummy, right_dummy)


def groups(layout, top):
    found = {}
    for unit in units(layout, top):
        found.setdefault(unit.group, []).append(unit)
    return [arrange(name, members) for name, members in sorted(found.items())]
