import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from akaread import BUILD, kit

CELL = "csa_slice"
NETLIST = BUILD / "cells" / f"{CELL}.spice"
RUNS = BUILD / "layout"
GDS = BUILD / "gds"

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)

# PLACEMENT
# Each row holds islands from left to right, each island one kind of device inside its own ring. The four
# mirror devices stay side by side in the upper row, so that they can later become an ABBA group with a
# dummy at each end. A device that no island names joins the first island of its kind.
ROWS = {
    "upper": [("pmos", ("MP_EN_INV", "MP_CELL_COPY_SW", "MP_READ", "MP_CELL", "MP_CELL_COPY", "MP_REF_COPY",
                        "MP_REF", "MP_TIE", "MP_REF_SW", "MP_REF_COPY_SW", "MP_LAT_X", "MP_TAIL", "MP_LAT_Y",
                        "MP_SAE_INV", "MP_BUF_X1", "MP_BUF_X2", "MP_BUF_Y1", "MP_BUF_Y2"))],
    "lower": [("nmos", ("MN_EN_INV", "MN_CLAMP", "MN_BL_SW", "MN_BL_HOLD", "MN_TIE", "MN_RST_X", "MN_EQ", "MN_RST_Y",
                        "MN_LAT_X", "MN_TAIL", "MN_LAT_Y", "MN_SAE_INV", "MN_BUF_X1", "MN_BUF_X2", "MN_BUF_Y1",
                        "MN_BUF_Y2"))],
}
FINGER = {"upper": 2.0, "lower": 1.0}  # widest finger drawn in each row (um)

# RULES (nm)
GRID = 5
LAMBDA = 10  # the kit's lambda in Magic
CUT = 200  # via box in Magic; it writes a 190 nm cut
WIRE = 200  # Metal2 to Metal4
HALF_VIA = 145  # via centre to the end of the metal above or below it
STRAP = 760  # shortest 200 nm wide strap that meets the minimum metal area
PAD_LONG, PAD_SHORT = 290, 210  # Metal1 around a Via1
PAD_AREA = 320  # height of a 290 nm wide Metal1 pad that meets the minimum area
COLUMN = 510  # vertical wires of one row
TRACK = 420
TRACK_SPACE = 210
STRIP_HALF = 130  # half width of a contact strip's Metal1
RING = 300
RING_CONTACT = 160
RING_METAL = 260
RING_CORNER = 500  # no contacts this close to a ring's corner
DIFF_GAP, POLY_GAP, METAL_GAP = 210, 200, 200
DIFF_MARGIN, POLY_MARGIN, METAL_MARGIN = 350, 100, 200
RING_GAP = 500  # ptap ring to ntap ring, across the well edge
WELL_OVER_RING = 250
LIFTS = 20  # tries at raising the upper row until every track fits under the top of the cell


class LayoutError(RuntimeError):
    pass


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    ng: int

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(line, where):
    tokens = line.split()
    if len(tokens) != 9:
        raise LayoutError(f"{where}: expected 'XNAME d g s b model w= l= ng=', got '{line}'")
    name, drain, gate, source, body, model = tokens[0][1:], *tokens[1:6]
    if model not in MODELS:
        raise LayoutError(f"{where}: unknown model {model} on X{name}; the layout draws {', '.join(MODELS)}")
    values = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or key.lower() not in ("w", "l", "ng") or key.lower() in values:
            raise LayoutError(f"{where}: cannot read '{token}' on X{name}")
        values[key.lower()] = value
    try:
        width = spice_value(values["w"]) * 1e6
        length = spice_value(values["l"]) * 1e6
        fingers = int(values["ng"])
    except (KeyError, ValueError):
        raise LayoutError(f"{where}: cannot read the sizes of X{name}: '{line}'") from None
    if width <= 0 or length <= 0 or fingers < 1:
        raise LayoutError(f"{where}: X{name} has a size that is not positive")
    return Device(name, drain, gate, source, body, model, width, length, fingers)


def parse_netlist(path=NETLIST, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; render the netlist first (akaread.render.write_all)")
    netlist, closed = None, False
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        lowered = line.lower()
        if not line or line.startswith("*") or (closed and lowered == ".end"):
            continue
        if lowered.startswith(".subckt"):
            words = line.split()
            if netlist is not None or len(words) < 2 or words[1] != cell:
                raise LayoutError(f"{where}: expected one .subckt {cell}, got '{line}'")
            netlist = Netlist(cell, words[2:], [])
        elif lowered == ".ends" or lowered.startswith(".ends "):
            if netlist is None or closed:
                raise LayoutError(f"{where}: .ends without .subckt {cell}")
            closed = True
        elif line[0] in "xX" and netlist is not None and not closed:
            netlist.devices.append(parse_device(line, where))
        else:
            raise LayoutError(f"{where}: cannot parse '{line}'")
    if netlist is None or not closed:
        raise LayoutError(f"{path} holds no complete .subckt {cell}")
    if not netlist.devices:
        raise LayoutError(f"{path}: {cell} holds no device")
    names = [device.name for device in netlist.devices]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: a device name is repeated")
    for device in netlist.devices:
        if device.body != SUPPLY[device.kind]:
            raise LayoutError(f"X{device.name}: the layout ties every {device.kind} body to {SUPPLY[device.kind]}, "
                              f"not {device.body}")
    for port in SUPPLY.values():
        if port not in netlist.ports:
            raise LayoutError(f"{path}: {cell} has no port {port}")
    return netlist


# DEVICE PARAMETERS
def snap(value_um):
    return round(value_um * 1000 / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}"


def fingers(device, side):
    """Fingers drawn: each schematic finger is split into equal parts no wider than the row's limit."""
    return device.ng * max(1, math.ceil(device.w / device.ng / FINGER[side] - 1e-9))


def parameters(device, side):
    count = fingers(device, side)
    finger = snap(device.w / count)
    length = snap(device.l)
    for drawn, wanted, what in ((finger * count, device.w * 1000, "width"), (length, device.l * 1000, "length")):
        if abs(drawn - wanted) > 0.005 * wanted:
            raise LayoutError(f"X{device.name}: the {what} {wanted / 1000:g} um is off the {GRID} nm grid by more than 0.5%")
    # The device cells carry no labels (doports 0), so only the top cell's labels name ports.
    top = 1 if side == "lower" else 0
    return (f"w {um(finger)} l {um(length)} nf {count} m 1 topc {top} botc {1 - top} guard 0 "
            "viasrc 0 viadrn 0 viagate 0 doports 0")


def device_lines(rows, places=None):
    lines = []
    for side, islands in rows.items():
        for island in islands:
            for device in island:
                x, y = places[device.name] if places else (0, 0)
                lines.append(f"device {device.name} {device.model} {{{parameters(device, side)}}} {um(x)} {um(y)}")
    return lines


# ROWS
def arrange(netlist, plan=ROWS):
    """{side: [island, ...]}, each island a list of devices of one kind inside one ring."""
    by_name = {device.name: device for device in netlist.devices}
    rows, taken = {}, set()
    for side, islands in plan.items():
        rows[side] = []
        for kind, names in islands:
            chosen = [by_name[name] for name in names if name in by_name and by_name[name].kind == kind]
            taken.update(device.name for device in chosen)
            rows[side].append(chosen)
    for device in netlist.devices:
        if device.name not in taken:
            island = next((island for side in rows for island, (kind, _) in zip(rows[side], plan[side])
                           if kind == device.kind), None)
            if island is None:
                raise LayoutError(f"X{device.name}: no island takes {device.kind} devices")
            island.append(device)
    for side in rows:
        rows[side] = [island for island in rows[side] if island]
    kinds = {side: [island[0].kind for island in islands] for side, islands in rows.items()}
    if "nmos" in kinds["upper"] or kinds["lower"][:1] != ["nmos"]:
        raise LayoutError("the upper row must hold only pmos islands and the lower row must start with the nmos island")
    return rows


# MEASURED DEVICES
@dataclass
class Footprint:
    strips: list  # (x, bottom, top) of each source or drain contact, left to right
    heads: list  # (left, bottom, right, top) of each gate contact, left to right
    diffusion: tuple
    poly: tuple
    metal: tuple


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def read_mag(path):
    """{layer: [rect in nm]}. Magic leaves out the magscale line of a cell that is all on its 10 nm lambda grid."""
    layers, layer = {}, None
    text = path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    unit = LAMBDA * int(scale[1]) / int(scale[2]) if scale else LAMBDA
    if unit != int(unit):
        raise LayoutError(f"{path}: {scale[0]} gives a unit off the nm grid")
    for line in text.splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ")
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(word) * int(unit) for word in line.split()[1:5])
            layers.setdefault(layer, []).append((x1, y1, x2, y2))
    return layers


def footprint(path, device, count):
    layers = read_mag(path)
    pick = lambda *names: [rect for name in names for rect in layers.get(name, [])]
    contacts = sorted(pick("ndiffc", "pdiffc"))
    heads = sorted(pick("polycont"))
    if len(contacts) != count + 1 or len(heads) != count:
        raise LayoutError(f"{path}: X{device.name} was drawn with {len(contacts)} source/drain and {len(heads)} gate "
                          f"contacts, not {count + 1} and {count}")
    return Footprint(strips=[((r[0] + r[2]) // 2, r[1], r[3]) for r in contacts], heads=heads,
                     diffusion=bounds(pick("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos")),
                     poly=bounds(pick("poly", "polycont", "nmos", "pmos")),
                     metal=bounds(pick("metal1", "ndiffc", "pdiffc", "polycont")))


# DRAWING
@dataclass
class Drawing:
    shapes: list = field(default_factory=list)  # (layer, x1, y1, x2, y2)
    labels: list = field(default_factory=list)  # (text, layer, x1, y1, x2, y2)

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def cut(self, layer, x, y):
        self.centred(layer, x, y, CUT, CUT)

    def vertical(self, layer, x, y1, y2, least=STRAP):
        low, high = min(y1, y2), max(y1, y2)
        if high - low < least:
            middle = (low + high) // 2
            low, high = middle - least // 2, middle + least // 2
        self.rect(layer, x - WIRE // 2, low, x + WIRE // 2, high)

    @property
    def outline(self):
        return bounds([shape[1:] for shape in self.shapes])


@dataclass
class Column:
    """A vertical wire from a device, a gate or a ring up or down to the net's track."""

    net: str
    x: int
    side: str
    points: list  # Via1 points (upper side), or the via stack's point (lower side)
    low: int = None  # lowest Metal2 and Metal3 of a lower via stack
    reach: int = 0  # +1 or -1 when the Metal1 pad grows up or down along a short strip to meet the minimum area


@dataclass
class Placed:
    device: Device
    print: Footprint
    side: str
    supply: str
    x: int = 0
    y: int = 0
    columns: list = field(default_factory=list)  # local x of every strip and of the gate's wire
    gate_x: int = None
    bridge: int = None  # index of the strip that the gate is strapped to in Metal1

    @property
    def partner(self):
        """The device of the other kind with the same role (MN_BUF_X1 for MP_BUF_X1)."""
        name = self.device.name
        return {"MN": "MP", "MP": "MN"}.get(name[:2], "") + name[2:]

    def strip_nets(self):
        return [self.device.drain if index % 2 == 0 else self.device.source for index in range(len(self.print.strips))]

    def decide(self):
        """Chooses how the gate leaves the device. A gate on one of its own strips' nets is strapped to that
        strip in Metal1. Otherwise its wire goes up from a supply strip, which needs no wire of its own, or
        else from a tab one column left of the device."""
        nets = self.strip_nets()
        xs = [strip[0] for strip in self.print.strips]
        middle = (self.print.heads[0][0] + self.print.heads[-1][2]) // 2
        if self.device.gate in nets:
            self.bridge = min((i for i, net in enumerate(nets) if net == self.device.gate), key=lambda i: abs(xs[i] - middle))
        elif self.supply in nets:
            self.gate_x = min((xs[i] for i, net in enumerate(nets) if net == self.supply), key=lambda x: abs(x - middle))
        else:
            self.gate_x = xs[0] - COLUMN
        self.columns = sorted(set(xs + ([self.gate_x] if self.gate_x is not None else [])))

    @property
    def bar(self):
        """The Metal1 bar over the gate contacts, reaching the strap or the gate's via."""
        heads = self.print.heads
        left, right = heads[0][0] - 50, heads[-1][2] + 50
        reach = [self.print.strips[self.bridge][0]] if self.bridge is not None else [self.gate_x]
        left = min(left, min(reach) - PAD_LONG // 2)
        right = max(right, max(reach) + PAD_LONG // 2)
        return (left, heads[0][1], right, heads[0][3])

    def local_metal(self):
        bar = self.bar
        pad = (bar[1] + bar[3]) // 2
        return bounds([self.print.metal, bar, (bar[0], pad - PAD_SHORT // 2, bar[2], pad + PAD_SHORT // 2)])

    def extent(self, which):
        box = {"diffusion": self.print.diffusion, "poly": self.print.poly, "metal": self.local_metal()}[which]
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)


def pitch(previous, item):
    """Least distance between the origins of two neighbouring devices of an island."""
    local = (item.print.diffusion, item.print.poly, item.local_metal())
    before = (previous.print.diffusion, previous.print.poly, previous.local_metal())
    return snap_up(max(before[0][2] + DIFF_GAP - local[0][0], before[1][2] + POLY_GAP - local[1][0],
                       before[2][2] + METAL_GAP - local[2][0], previous.columns[-1] + COLUMN - item.columns[0]))


def edges(item):
    """Least distances from a device's origin to the ring's inner edges on its left and right."""
    local = (item.print.diffusion, item.print.poly, item.local_metal())
    left = max(DIFF_MARGIN - local[0][0], POLY_MARGIN - local[1][0], METAL_MARGIN - local[2][0],
               COLUMN - RING // 2 - item.columns[0])
    right = max(local[0][2] + DIFF_MARGIN, local[1][2] + POLY_MARGIN, local[2][2] + METAL_MARGIN,
                item.columns[-1] + COLUMN - RING // 2)
    return snap_up(left), snap_up(right)


def place_island(items, left, targets=None, right=None):
    """Places an island's devices from left to right and returns the ring's inner x edges. Given targets
    and a right edge, devices then move right towards the x of their partners in the other row, as far
    as the right edge allows."""
    inner_left = left + RING
    items[0].x = inner_left + edges(items[0])[0]
    for previous, item in zip(items, items[1:]):
        item.x = previous.x + pitch(previous, item)
    inner_right = items[-1].x + edges(items[-1])[1]
    if targets and right is not None and right > inner_right:
        bound = right - edges(items[-1])[1]
        for index in range(len(items) - 1, -1, -1):
            item = items[index]
            if index < len(items) - 1:
                bound = items[index + 1].x - pitch(item, items[index + 1])
            wanted = targets[item.partner] - item.print.diffusion[0] if item.partner in targets else item.x
            item.x = max(item.x, min(snap_down(wanted), bound))
        inner_right = max(inner_right, items[-1].x + edges(items[-1])[1])
    return inner_left, inner_right


def vertical_margins(items):
    """Distances from the diffusion edges of a row to the ring's inner edges below and above."""
    below = max(max(DIFF_MARGIN, i.print.diffusion[1] - i.print.poly[1] + POLY_MARGIN,
                    i.print.diffusion[1] - i.local_metal()[1] + METAL_MARGIN) for i in items)
    above = max(max(DIFF_MARGIN, i.print.poly[3] - i.print.diffusion[3] + POLY_MARGIN,
                    i.local_metal()[3] - i.print.diffusion[3] + METAL_MARGIN) for i in items)
    return below, above


@dataclass
class Ring:
    kind: str
    net: str
    box: tuple  # outer edges
    side: str
    items: list

    @property
    def inner(self):
        return (self.box[0] + RING, self.box[1] + RING, self.box[2] - RING, self.box[3] - RING)


class Planner:
    def __init__(self, netlist, rows, prints):
        self.netlist = netlist
        self.drawing = Drawing()
        self.islands = {"upper": [], "lower": []}  # [kind, [Placed]] from left to right
        for side, islands in rows.items():
            for island in islands:
                kind = island[0].kind
                items = [Placed(device, prints[device.name], side, SUPPLY[kind]) for device in island]
                for item in items:
                    item.decide()
                self.islands[side].append([kind, items])

    # PLACEMENT
    def plan(self):
        spans = {"upper": self.place_row("upper")}
        self.upper_right = spans["upper"][-1][1]
        spans["lower"] = self.place_row("lower")
        right = max(inner_right for side in spans.values() for _, inner_right in side) + RING
        lower_rings = []
        for (kind, items), (left, inner_right) in zip(self.islands["lower"], spans["lower"]):
            for item in items:
                item.y = -item.print.diffusion[3]
            below, above = vertical_margins(items)
            bottom = min(item.extent("diffusion")[1] for item in items) - below - RING
            box = (left - RING, snap_down(bottom), inner_right + RING, snap_up(above) + RING)
            lower_rings.append(Ring(kind, SUPPLY[kind], box, "lower", items))
        lift = 0
        for _ in range(LIFTS):
            upper_rings = self.place_upper(spans["upper"], lower_rings, lift)
            self.widen(lower_rings + upper_rings, right)
            tracks = self.assign_tracks(lower_rings + upper_rings)
            excess = self.track_top - self.cell_top(upper_rings)
            if excess <= 0:
                break
            lift += snap_up(excess)
        else:
            raise LayoutError(f"the tracks still do not fit below the top of the cell after {LIFTS} lifts")
        self.rings = lower_rings + upper_rings
        self.draw(tracks)
        return self.drawing

    def place_row(self, side):
        """Places the islands of one row from left to right; the lower row follows the upper one's partners."""
        targets, right = {}, None
        if side == "lower":
            targets = {item.device.name: item.extent("diffusion")[0] for _, items in self.islands["upper"] for item in items}
            right = self.upper_right
        spans, left = [], 0
        for index, (kind, items) in enumerate(self.islands[side]):
            last = index == len(self.islands[side]) - 1
            inner_left, inner_right = place_island(items, left, targets, right if last else None)
            spans.append((inner_left, inner_right))
            left = inner_right + RING + RING_GAP
        return spans

    def place_upper(self, spans, lower_rings, lift):
        rings = []
        floor = max(ring.box[3] for ring in lower_rings) + RING_GAP + lift
        for (kind, items), (left, inner_right) in zip(self.islands["upper"], spans):
            below, above = vertical_margins(items)
            diffusion_bottom = snap_up(floor + RING + below)
            for item in items:
                item.y = diffusion_bottom - item.print.diffusion[1]
            top = max(item.extent("diffusion")[3] for item in items) + above + RING
            rings.append(Ring(kind, SUPPLY[kind], (left - RING, floor, inner_right + RING, snap_up(top)), "upper", items))
        return rings

    @staticmethod
    def widen(rings, right):
        """Stretches the last ring of each row, so that both rows end at the same x."""
        for side in ("upper", "lower"):
            last = max((ring for ring in rings if ring.side == side), key=lambda ring: ring.box[2])
            last.box = (last.box[0], last.box[1], right, last.box[3])

    def cell_top(self, upper_rings):
        return max(ring.box[3] + (WELL_OVER_RING if ring.kind == "pmos" else 0) for ring in upper_rings)

    # COLUMNS AND TRACKS
    # Wires leave the upper row in Metal2 and the lower row in Metal4 above a via stack, so the two never
    # meet. Each net then runs on one Metal3 track, all of them above the lower row's stacks.
    def gather_columns(self, rings):
        columns = []
        for side in ("upper", "lower"):
            for kind, items in self.islands[side]:
                for item in items:
                    columns += self.device_columns(item)
        nets = {}
        for column in columns:
            nets.setdefault(column.net, []).append(column)
        for net in SUPPLY.values():
            if net in nets:
                nets[net].append(self.supply_column(self.main_ring(rings, net), nets[net]))
        return nets

    def supply_column(self, ring, others):
        """Takes a supply to its track from the supply strip nearest to the other columns, or else from the
        ring's left side."""
        middle = sum(column.x for column in others) / len(others)
        strips = [(item, x, bottom, top) for item in ring.items
                  for (x, bottom, top), net in zip(item.print.strips, item.strip_nets())
                  if net == ring.net and x != item.gate_x]
        if strips:
            item, x, bottom, top = min(strips, key=lambda strip: abs(strip[0].x + strip[1] - middle))
            return self.column(item, ring.net, x, self.via_height(item, bottom, top), strip=True)
        x = ring.box[0] + RING // 2
        if ring.side == "upper":
            return Column(ring.net, x, "upper", [ring.box[1] + RING + PAD_LONG])
        y = ring.box[3] - RING - PAD_LONG
        return Column(ring.net, x, "lower", [y], low=y + HALF_VIA - STRAP)

    @staticmethod
    def via_height(item, bottom, top):
        """Via1 on a strip, at its end nearest the gate contacts."""
        if top - bottom < PAD_SHORT:
            return (bottom + top) // 2
        return bottom + PAD_SHORT // 2 if item.side == "upper" else top - PAD_SHORT // 2

    @staticmethod
    def main_ring(rings, net):
        """VSS leaves through the lower nmos ring and VDD through the upper ring; other rings are strapped to them."""
        side = "lower" if net == SUPPLY["nmos"] else "upper"
        return next(ring for ring in rings if ring.net == net and ring.side == side)

    def device_columns(self, item):
        columns = []
        for (x, bottom, top), net in zip(item.print.strips, item.strip_nets()):
            if net == item.supply:
                continue
            columns.append(self.column(item, net, x, self.via_height(item, bottom, top), strip=True))
        if item.gate_x is not None:
            bar = item.bar
            columns.append(self.column(item, item.device.gate, item.gate_x, (bar[1] + bar[3]) // 2))
        return columns

    def column(self, item, net, x, y, strip=False):
        x, y = x + item.x, y + item.y
        if item.side == "upper":
            return Column(net, x, "upper", [y], reach=1 if strip else 0)
        return Column(net, x, "lower", [y], low=y + HALF_VIA - STRAP, reach=-1 if strip else 0)

    def assign_tracks(self, rings):
        self.nets = self.gather_columns(rings)
        pads = [column.points[0] + HALF_VIA for columns in self.nets.values() for column in columns if column.side == "lower"]
        self.track_floor = snap_up(max(pads) + TRACK_SPACE + HALF_VIA)
        spans = []
        for net, columns in self.nets.items():
            xs = [column.x for column in columns]
            left, right = min(xs) - HALF_VIA - 5, max(xs) + HALF_VIA + 5
            if right - left < STRAP:
                middle = (left + right) // 2
                left, right = middle - STRAP // 2, middle + STRAP // 2
            spans.append((left, right, net))
        ends, tracks = [], {}
        for left, right, net in sorted(spans):
            for index, end in enumerate(ends):
                if end + TRACK_SPACE <= left:
                    ends[index] = right
                    break
            else:
                index = len(ends)
                ends.append(right)
            tracks[net] = (left, right, self.track_floor + index * TRACK)
        self.track_top = self.track_floor + (len(ends) - 1) * TRACK + HALF_VIA if ends else self.track_floor
        return tracks

    # SHAPES
    def draw(self, tracks):
        drawing = self.drawing
        for ring in self.rings:
            self.draw_ring(ring)
        for ring in self.rings:
            for item in ring.items:
                self.draw_device(item, ring)
        labels = {}
        for net, (left, right, y) in tracks.items():
            if net in self.netlist.ports:
                x = self.label_place(left, right, [column.x for column in self.nets[net]])
                left, right = min(left, x - 100), max(right, x + 100)
                labels[net] = (x, y)
            drawing.rect("m3", left, y - WIRE // 2, right, y + WIRE // 2)
            for column in self.nets[net]:
                self.draw_column(column, y)
        for net in self.netlist.ports:
            if net in labels:
                x, y = labels[net]
                drawing.labels.append((net, "m3", x - 50, y - 50, x + 50, y + 50))
            elif net in SUPPLY.values():
                ring = next((r for r in self.rings if r.net == net), None)
                if ring is None:
                    raise LayoutError(f"the port {net} has no ring")
                x = (ring.box[0] + ring.box[2]) // 2
                y = ring.box[3] - RING // 2 if ring.side == "upper" else ring.box[1] + RING // 2
                drawing.labels.append((net, "m1", x - 50, y - 50, x + 50, y + 50))
            else:
                raise LayoutError(f"the port {net} connects to no device")

    @staticmethod
    def label_place(left, right, xs):
        """A point of a track clear of its vias, so that the label lands on Metal3 and not on a via."""
        xs = sorted(xs)
        candidates = [(a + b) // 2 for a, b in zip(xs, xs[1:])] + [right - 100, left + 100]
        clear = [x for x in candidates if all(abs(x - other) >= CUT for other in xs)]
        if not clear:
            # A short track between two close vias is lengthened past its last via for the label.
            clear = [xs[-1] + CUT]
        return snap_down(clear[0])

    def draw_ring(self, ring):
        drawing = self.drawing
        x1, y1, x2, y2 = ring.box
        if ring.side == "lower" and ring.kind == "pmos":
            main = self.main_ring(self.rings, ring.net)
            drawing.rect("nwell", x1 - WELL_OVER_RING, y2, x2 + WELL_OVER_RING, main.box[1])
            x = x2 - RING // 2
            drawing.rect("m1", x - RING_METAL // 2, y2 - RING // 2, x + RING_METAL // 2, main.box[1] + RING // 2)
        diffusion, contact = ("psd", "psc") if ring.kind == "nmos" else ("nsd", "nsc")
        if ring.kind == "pmos":
            drawing.rect("nwell", x1 - WELL_OVER_RING, y1 - WELL_OVER_RING, x2 + WELL_OVER_RING, y2 + WELL_OVER_RING)
        sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
        inset = (RING - RING_METAL) // 2
        for a, b, c, d in sides:
            drawing.rect(diffusion, a, b, c, d)
        for a, b, c, d in sides:
            drawing.rect("m1", a + inset, b + inset, c - inset, d - inset)
        inset = (RING - RING_CONTACT) // 2
        for index, (a, b, c, d) in enumerate(sides):
            if index < 2:
                drawing.rect(contact, a + RING_CORNER, b + inset, c - RING_CORNER, d - inset)
            else:
                drawing.rect(contact, a + inset, b + RING_CORNER, c - inset, d - RING_CORNER)

    def draw_device(self, item, ring):
        drawing = self.drawing
        ox, oy = item.x, item.y
        bar = item.bar
        drawing.rect("m1", bar[0] + ox, bar[1] + oy, bar[2] + ox, bar[3] + oy)
        if item.bridge is not None:
            x, bottom, top = item.print.strips[item.bridge]
            if item.side == "upper":
                drawing.rect("m1", x - STRIP_HALF + ox, bar[1] + oy, x + STRIP_HALF + ox, bottom + oy + 10)
            else:
                drawing.rect("m1", x - STRIP_HALF + ox, top + oy - 10, x + STRIP_HALF + ox, bar[3] + oy)
        for (x, bottom, top), net in zip(item.print.strips, item.strip_nets()):
            if net != item.supply:
                continue
            if item.side == "upper":
                drawing.rect("m1", x - STRIP_HALF + ox, top + oy - 10, x + STRIP_HALF + ox, ring.box[3] - RING // 2)
            else:
                drawing.rect("m1", x - STRIP_HALF + ox, ring.box[1] + RING // 2, x + STRIP_HALF + ox, bottom + oy + 10)

    def draw_column(self, column, track_y):
        drawing = self.drawing
        x = column.x
        for y in column.points:
            drawing.centred("m1", x, y, PAD_LONG, PAD_SHORT)
            if column.reach:
                drawing.rect("m1", x - PAD_LONG // 2, y - column.reach * PAD_SHORT // 2, x + PAD_LONG // 2,
                             y + column.reach * (PAD_AREA - PAD_SHORT // 2))
            drawing.cut("via1", x, y)
        if column.side == "upper":
            ys = column.points + [track_y]
            drawing.vertical("m2", x, min(ys) - HALF_VIA, max(ys) + HALF_VIA)
            drawing.cut("via2", x, track_y)
        else:
            y = column.points[0]
            drawing.vertical("m2", x, column.low, y + HALF_VIA)
            drawing.vertical("m3", x, column.low, y + HALF_VIA)
            drawing.vertical("m4", x, y - HALF_VIA, track_y + HALF_VIA)
            drawing.cut("via2", x, y)
            drawing.cut("via3", x, y)
            drawing.cut("via3", x, track_y)


# TCL
PROLOGUE = """\
drc off
set top {top}

proc r {{layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    paint $layer
}}

proc pin {{name layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    label $name c $layer
    port make
}}
"""

MEASURE = """\
proc device {name model params x y} {
    global top
    load ${top}_$name
    box values 0 0 0 0
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    save ${top}_$name
}
"""

DRAW = """\
proc device {name model params x y} {
    global top
    load ${top}_$name
    box values 0 0 0 0
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] $params]
    load $top
    getcell ${top}_$name child 0 0 parent ${x}um ${y}um
}
"""

LAYER_ORDER = ("nwell", "psd", "nsd", "m1", "psc", "nsc", "m2", "m3", "m4", "via1", "via2", "via3")


def script(body, gds=None):
    lines = [PROLOGUE.format(top=CELL), MEASURE if gds is None else DRAW, "if {[catch {"]
    lines += ["    " + line for line in body]
    if gds is not None:
        lines += ["    load $top", "    select top cell", f"    gds write {{{gds}}}"]
    lines += ["} message]} {", '    puts stderr "LAYOUT FAILED: $message"', "    exit 2", "}", "quit -noprompt", ""]
    return "\n".join(lines)


def drawing_lines(drawing):
    lines = ["load $top"]
    for layer in LAYER_ORDER:
        lines += [f"r {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}"
                  for name, x1, y1, x2, y2 in drawing.shapes if name == layer]
    unknown = {shape[0] for shape in drawing.shapes} - set(LAYER_ORDER)
    if unknown:
        raise LayoutError(f"no paint order for {', '.join(sorted(unknown))}")
    lines += [f"pin {text} {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}" for text, layer, x1, y1, x2, y2 in drawing.labels]
    return lines


# MAGIC
def magicrc():
    path = kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    return path


def run_magic(text, folder, name, cells):
    """Runs one script in its own folder. Every cell must be created afresh: a cell that Magic found
    on disk instead would carry old shapes under the new ones."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(text)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        failed = re.search(r"LAYOUT FAILED: .*", log)
        raise LayoutError(f"magic exited {done.returncode} on {path}: {failed[0] if failed else 'see ' + name + '.log'}")
    if complaint := re.search(r"(?im)^.*\b(error|isn't|invalid|unknown|unrecognized)\b.*$", log):
        raise LayoutError(f"magic complained on {path}: {complaint[0].strip()}")
    created = log.count("Creating new cell")
    if created != cells:
        raise LayoutError(f"magic created {created} cells on {path}, not {cells}; see {name}.log")
    return log


def build(netlist_path=NETLIST, gds_dir=GDS, runs=RUNS):
    netlist = parse_netlist(netlist_path)
    rows = arrange(netlist)
    run = Path(runs) / CELL
    if run.exists():
        shutil.rmtree(run)

    # Each device cell is drawn once alone and measured from its .mag file.
    run_magic(script(device_lines(rows)), run / "measure", "measure", len(netlist.devices))
    prints = {device.name: footprint(run / "measure" / f"{CELL}_{device.name}.mag", device, fingers(device, side))
              for side, islands in rows.items() for island in islands for device in island}

    planner = Planner(netlist, rows, prints)
    drawing = planner.plan()
    places = {item.device.name: (item.x, item.y) for side in planner.islands.values() for _, items in side for item in items}
    gds = Path(gds_dir).resolve() / f"{CELL}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    body = device_lines(rows, places) + drawing_lines(drawing)
    run_magic(script(body, gds), run / "slice", CELL, len(netlist.devices) + 1)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}")
    return gds, drawing.outline


def main():
    start = time.monotonic()
    try:
        gds, outline = build()
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    area = (outline[2] - outline[0]) * (outline[3] - outline[1]) / 1e6
    print(f"layout: wrote {gds} ({area:.1f} um2 drawn outline) in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
