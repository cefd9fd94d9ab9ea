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
# Each row is placed from left to right in this order, and neighbours that share an end net and a finger
# width are drawn on one diffusion. The four mirror devices stay side by side in the upper row, so that
# they can later become an ABBA group with a dummy at each end. The buffers and the latch of each row are
# a mirror image about its tail device. Each latch half sits beside the buffer that has the same gate net,
# so that the two gate bars run into one and the latch needs no tabs. A device that no row names is placed
# at the right end of the row of its kind.
ROWS = {
    "upper": ("pmos", ("MP_EN_INV", "MP_TIE", "MP_READ", "MP_CELL", "MP_CELL_COPY_SW", "MP_CELL_COPY", "MP_DRAIN_X",
                       "MP_DRAIN_Y", "MP_REF_COPY", "MP_REF_COPY_SW", "MP_REF", "MP_REF_SW", "MP_BUF_X2", "MP_BUF_X1",
                       "MP_LAT_Y", "MP_TAIL", "MP_LAT_X", "MP_BUF_Y1", "MP_BUF_Y2", "MP_SAE_INV")),
    "lower": ("nmos", ("MN_EN_INV", "MN_TIE", "MN_BL_HOLD", "MN_BL_SW", "MN_CLAMP", "MN_RST_X", "MN_EQ",
                       "MN_RST_Y", "MN_BUF_X2", "MN_BUF_X1", "MN_LAT_Y", "MN_TAIL", "MN_LAT_X", "MN_BUF_Y1",
                       "MN_BUF_Y2", "MN_SAE_INV")),
}
FINGER = {"upper": 2.0, "lower": 1.0}  # widest finger drawn in each row (um)

# MIRRORING
# A device named with MIRROR[1] is drawn as the mirror image of its MIRROR[0] twin in the same row, and
# the nets of each pair get wires of equal length.
MIRROR = ("_X", "_Y")
# Mirror twins whose names do not end in MIRROR: the cell side and the reference side of the mirror group.
TWIN_DEVICES = {a: b for pair in (("MP_CELL_COPY_SW", "MP_REF_COPY_SW"), ("MP_READ", "MP_REF_SW"),
                                  ("MP_CELL", "MP_REF"), ("MP_CELL_COPY", "MP_REF_COPY"))
                for a, b in (pair, pair[::-1])}
PAIRS = (("X", "Y"), ("xbuf", "ybuf"), ("OUT", "OUTB"))

# CENTRE TRACKS
# X and Y run on adjacent rows above the Metal1 of the upper row, and every net that could load one of them
# more than the other is placed and wired so that it loads both alike (doc/csa_slice.md, Layout).
CENTRE = ("X", "Y")
# The cell diode's source (cellsrc) has no twin: the reference finger is a fraction of the cell diode's size.
TWINS = (("xbuf", "ybuf"), ("OUT", "OUTB"), ("xsrc", "ysrc"), ("xdrn", "ydrn"), ("gcell", "VPREF"))
TWIN_OF = {a: b for pair in TWINS for a, b in (pair, pair[::-1])}
STATIC = ("VDD", "VSS", "VCLAMP", "VBL")  # held by a supply or a decoupled bias line during a read
# The twins that face X and Y over their whole length: the copy sources, which hold still from the start of
# a read to its end, so that nothing beside X and Y moves while the latch decides.
FACING = ("xsrc", "ysrc")
# The buffers of the two latch halves lie mirrored about the latch, and the copies and their switches about
# the middle of the mirror row, so the centre tracks run on past every one of their columns on both sides.
# Otherwise the wires of one half would cross X and Y and their twins not.
UNDER_CENTRE = ("xbuf", "ybuf", "OUT", "OUTB", "xsrc", "ysrc", "xdrn", "ydrn")
END_MARGIN = 600  # centre tracks run this far past the last column they cover, clear of their end fringe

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
MIDDLE = 820  # strip pitch that leaves room for a gate wire between two strip wires
RING = 300
RING_CONTACT = 160
RING_METAL = 260
RING_CORNER = 500  # ring contacts stop this far from each corner
DIFF_GAP, POLY_GAP, METAL_GAP = 210, 200, 200
DIFF_MARGIN, POLY_MARGIN, METAL_MARGIN = 210, 70, 180  # device to the inner edge of its ring's diffusion
GATE_MARGIN = 330  # pSD stays 300 nm from every gate, and Magic grows or trims it 30 nm at a ring
WELL_EDGE = 310  # nwell enclosure of pdiff, and nwell to ndiff
WELL_OVER_RING = 240  # nwell enclosure of the ntap ring
WELL_TO_RING = 240  # nwell to the ptap ring
CENTRED_WEIGHT = 100  # pull of a latch tail towards its partner, against 1 for any other device
LIFTS = 20  # tries at raising the rings until every track fits under the top of the cell

# GUARD RINGS
# One ptap ring runs round the whole cell, and one ntap ring runs round the nwell of the upper row inside it.
# Both rows are placed from the inner edge of their own ring. Magic grows the ptap's pSD 30 nm past the ring,
# so the cell's bounding box is 60 nm wider and taller than the rings.
INSET = {"lower": RING, "upper": 2 * RING + WELL_TO_RING + WELL_OVER_RING}  # cell edge to the row's ring inside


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
    for side, devices in rows.items():
        for device in devices:
            x, y = places[device.name] if places else (0, 0)
            lines.append(f"device {device.name} {device.model} {{{parameters(device, side)}}} {um(x)} {um(y)}")
    return lines


# ROWS
def arrange(netlist, plan=ROWS):
    """{side: [device, ...]} from left to right."""
    by_name = {device.name: device for device in netlist.devices}
    rows = {}
    for side, (kind, names) in plan.items():
        rows[side] = [by_name[name] for name in names if name in by_name and by_name[name].kind == kind]
    taken = {device.name for devices in rows.values() for device in devices}
    for device in netlist.devices:
        if device.name not in taken:
            side = next((side for side, (kind, _) in plan.items() if kind == device.kind), None)
            if side is None:
                raise LayoutError(f"X{device.name}: no row takes {device.kind} devices")
            rows[side].append(device)
    kinds = {side: {device.kind for device in devices} for side, devices in rows.items()}
    if kinds.get("upper", set()) - {"pmos"} or kinds.get("lower", set()) - {"nmos"} or not all(rows.values()):
        raise LayoutError("the upper row must hold pmos devices and the lower row nmos devices, each at least one")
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

    def vertical(self, layer, x, y1, y2, least=STRAP, upward=False):
        low, high = min(y1, y2), max(y1, y2)
        if high - low < least:
            middle = (low + high) // 2
            low, high = (low, low + least) if upward else (middle - least // 2, middle + least // 2)
        self.rect(layer, x - WIRE // 2, low, x + WIRE // 2, high)

    @property
    def outline(self):
        return bounds([shape[1:] for shape in self.shapes])


@dataclass
class Column:
    """A vertical wire from a device or a gate up or down to the net's track."""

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
    flip: bool = False  # source on the even strips, counted from the left
    shared: list = field(default_factory=lambda: [False, False])  # end strips drawn on a neighbour's diffusion
    link: str = None  # "left" or "right" when the gate bar runs on into that neighbour's, which has the same gate
    tab: str = "left"  # side of a gate wire that has no strip to rise from
    columns: list = field(default_factory=list)  # local x of every strip and of the gate's wire
    gate_x: int = None
    bridge: int = None  # index of the strip that the gate is strapped to in Metal1
    keep_gate: bool = False  # takes its own gate wire even where its gate bar runs on into a neighbour's
    second_gate_x: int = None  # a second gate wire, from the other of two supply strips equally near the middle
    centred: bool = False  # sits between two twins, so its gate leaves symmetrically about its centre

    @property
    def partner(self):
        """The device of the other kind with the same role (MN_BUF_X1 for MP_BUF_X1)."""
        name = self.device.name
        return {"MN": "MP", "MP": "MN"}.get(name[:2], "") + name[2:]

    def strip_nets(self):
        return item_nets(self, self.flip)

    def decide(self):
        """Chooses how the gate leaves the device and returns False when it cannot. A gate on one of its own
        strips' nets is strapped to that strip in Metal1. A gate bar that runs on into the left neighbour's
        needs nothing more. Otherwise the gate's wire goes up from a supply strip, which needs no wire of its
        own, then from between two strips that are far enough apart, or else from a tab one column beside the
        device. A shared end strip takes no gate, because the neighbour's gate bar passes close to it."""
        nets = self.strip_nets()
        xs = [strip[0] for strip in self.print.strips]
        middle = self.head_centre
        last = len(xs) - 1
        free = [i for i in range(len(xs)) if not (i == 0 and self.shared[0]) and not (i == last and self.shared[1])]
        bridges = [i for i in free if nets[i] == self.device.gate]
        supplies = [i for i in free if nets[i] == self.supply]
        self.bridge = self.gate_x = self.second_gate_x = None
        if bridges:
            self.bridge = min(bridges, key=lambda i: abs(xs[i] - middle))
        elif self.link and not self.keep_gate:
            self.gate_x = None
        elif supplies:
            nearest = min(abs(xs[i] - middle) for i in supplies)
            found = [xs[i] for i in supplies if abs(xs[i] - middle) == nearest]
            # A device between two twins takes a gate wire from both supply strips that are equally near its
            # middle, so that the gate leaves it symmetrically.
            self.gate_x = found[0]
            self.second_gate_x = found[1] if len(found) > 1 and self.centred else None
        elif gaps := between(xs):
            self.gate_x = pick_nearest(gaps, middle, self.tab)
        else:
            sides = [self.tab] + [side for side in ("left", "right") if side != self.tab]
            side = next((side for side in sides if not self.shared[side == "right"]), None)
            if side is None:
                return False
            self.gate_x = xs[0] - COLUMN if side == "left" else xs[-1] + COLUMN
        self.columns = sorted(set(xs + [x for x in (self.gate_x, self.second_gate_x) if x is not None]))
        return True

    @property
    def head_centre(self):
        return (self.print.heads[0][0] + self.print.heads[-1][2]) // 2

    @property
    def bar(self):
        """The Metal1 bar over the gate contacts, reaching the strap or the gate's via."""
        heads = self.print.heads
        left, right = heads[0][0] - 50, heads[-1][2] + 50
        reach = self.print.strips[self.bridge][0] if self.bridge is not None else self.gate_x
        if reach is not None:
            left = min(left, reach - PAD_LONG // 2)
            right = max(right, reach + PAD_LONG // 2)
        return (left, heads[0][1], right, heads[0][3])

    def local_metal(self):
        bar = self.bar
        pad = (bar[1] + bar[3]) // 2
        return bounds([self.print.metal, bar, (bar[0], pad - PAD_SHORT // 2, bar[2], pad + PAD_SHORT // 2)])

    def extent(self, which):
        box = {"diffusion": self.print.diffusion, "poly": self.print.poly, "metal": self.local_metal()}[which]
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)

    @property
    def centre(self):
        return self.x + (self.print.diffusion[0] + self.print.diffusion[2]) // 2


def between(xs):
    """Points halfway between neighbouring strips that leave room for a gate wire."""
    return [(a + b) // 2 for a, b in zip(xs, xs[1:]) if b - a >= MIDDLE]


def pick_nearest(points, target, side="left"):
    """The point nearest the target; of two equally near, the one on the given side."""
    return min(points, key=lambda x: (abs(x - target), x if side == "left" else -x))


def pitch(previous, item):
    """Least distance between the origins of two neighbouring devices on their own diffusions."""
    local = (item.print.diffusion, item.print.poly, item.local_metal())
    before = (previous.print.diffusion, previous.print.poly, previous.local_metal())
    return snap_up(max(before[0][2] + DIFF_GAP - local[0][0], before[1][2] + POLY_GAP - local[1][0],
                       before[2][2] + METAL_GAP - local[2][0], previous.columns[-1] + COLUMN - item.columns[0]))


def shared_pitch(previous, item):
    """Distance between the origins of two devices whose end strips coincide, or None when their gate bars,
    heads or gate wires would come too close."""
    offset = previous.print.strips[-1][0] - item.print.strips[0][0]
    if previous.print.poly[2] + POLY_GAP > offset + item.print.poly[0]:
        return None
    if item.link != "left" and previous.bar[2] + METAL_GAP > offset + item.bar[0]:
        return None
    others = [x + offset for x in item.columns if x + offset != previous.columns[-1]]
    if others and previous.columns[-1] + COLUMN > min(others):
        return None
    return offset


def fits_on_one_diffusion(previous, item):
    """The right end strip of previous and the left end strip of item can be drawn as one."""
    if previous.strip_nets()[-1] != item.strip_nets()[0]:
        return False
    height = lambda placed: (placed.print.diffusion[3] - placed.print.diffusion[1], placed.print.strips[0][1:],
                             placed.print.heads[0][1], placed.print.heads[0][3])
    return height(previous) == height(item)


def edges(item):
    """Least distances from a device's origin to the inner edges of its ring on the left and right."""
    diffusion, poly, metal = item.print.diffusion, item.print.poly, item.local_metal()
    left = max(DIFF_MARGIN - diffusion[0], GATE_MARGIN - poly[0], METAL_MARGIN - metal[0])
    right = max(diffusion[2] + DIFF_MARGIN, poly[2] + GATE_MARGIN, metal[2] + METAL_MARGIN)
    return snap_up(left), snap_up(right)


def twin_name(name):
    if name in TWIN_DEVICES:
        return TWIN_DEVICES[name]
    for this, other in (MIRROR, MIRROR[::-1]):
        if this in name:
            cut = name.rindex(this)
            return name[:cut] + other + name[cut + len(this):]
    return None


def mirrored_nets(nets):
    swap = {a: b for pair in PAIRS + TWINS for a, b in (pair, pair[::-1])}
    return [swap.get(net, net) for net in reversed(nets)]


def chain(items):
    """Picks each device's orientation from left to right and joins it to its left neighbour's diffusion
    where the end nets, finger widths and gate wires allow. A device with a twin earlier in the row takes
    the twin's mirrored orientation. Tabs that a neighbour's gate bar can replace are dropped last."""
    placed = {}
    for index, item in enumerate(items):
        previous = items[index - 1] if index else None
        following = items[index + 1] if index + 1 < len(items) else None
        item.centred = bool(previous and following and twin_name(previous.device.name) == following.device.name)
        twin = placed.get(twin_name(item.device.name))
        flips = [False, True]
        if twin is not None:
            wanted = mirrored_nets(twin.strip_nets())
            flips = [flip for flip in (False, True) if item_nets(item, flip) == wanted] or [False]
            item.tab = "right" if twin.gate_x is not None and twin.gate_x < twin.head_centre else "left"
        joined = previous is not None and any(join(items, index, flip) for flip in flips)
        if not joined:
            ahead = [flip for flip in flips if following is not None and item_nets(item, flip)[-1] in
                     (following.device.drain, following.device.source)]
            item.flip = (ahead or flips)[0]
            item.shared = [False, False]
            item.link = None
            if not item.decide():
                raise LayoutError(f"X{item.device.name}: no way out for the gate")
        placed[item.device.name] = item
    link_gates(items)
    keep_twin_gates(items)


def on_supply_strip(item):
    return item.gate_x is not None and any(
        x == item.gate_x and net == item.supply for (x, _, _), net in zip(item.print.strips, item.strip_nets()))


def keep_twin_gates(items):
    """A device whose gate bar runs on into a neighbour's, while its twin takes a gate wire from a supply
    strip, takes its own wire from a supply strip as well, so that the two gate wires lie mirrored. The
    change is undone where it no longer leaves room beside a shared neighbour."""
    by_name = {item.device.name: item for item in items}
    for index, item in enumerate(items):
        twin = by_name.get(twin_name(item.device.name))
        if twin is None or item.gate_x is not None or item.bridge is not None or not on_supply_strip(twin):
            continue
        item.keep_gate = True
        fine = item.decide() and on_supply_strip(item)
        if fine and item.shared[0]:
            fine = shared_pitch(items[index - 1], item) is not None
        if fine and item.shared[1]:
            fine = shared_pitch(item, items[index + 1]) is not None
        if not fine:
            item.keep_gate = False
            item.decide()


def bar_level(item):
    """Height of the gate bar above the diffusion edge that the row is aligned on."""
    edge = item.print.diffusion[1] if item.side == "upper" else item.print.diffusion[3]
    return item.bar[1] - edge, item.bar[3] - edge


def has_tab(item):
    return item.gate_x is not None and not item.print.strips[0][0] <= item.gate_x <= item.print.strips[-1][0]


def link_gates(items):
    """Drops the tab of a device whose unshared neighbour has the same gate and its own way out, and runs the
    two gate bars into one instead. A neighbour whose own gate arrives by a link gives no way out."""
    for left, right in zip(items, items[1:]):
        if right.shared[0] or left.device.gate != right.device.gate or bar_level(left) != bar_level(right):
            continue
        for item, other, side in ((right, left, "left"), (left, right, "right")):
            if has_tab(item) and (other.gate_x is not None or other.bridge is not None):
                item.link = side
                item.decide()
                break


def item_nets(item, flip):
    first, second = (item.device.source, item.device.drain) if flip else (item.device.drain, item.device.source)
    return [first if index % 2 == 0 else second for index in range(len(item.print.strips))]


def join(items, index, flip):
    """Tries to draw items[index] on its left neighbour's diffusion; leaves both as they were when it cannot."""
    previous, item = items[index - 1], items[index]
    item.flip = flip
    if not fits_on_one_diffusion(previous, item):
        return False
    item.shared = [True, False]
    item.link = "left" if previous.device.gate == item.device.gate else None
    before = (previous.columns[0], previous.local_metal()[0])
    previous.shared[1] = True
    fine = previous.decide() and previous.columns[0] >= before[0] and previous.local_metal()[0] >= before[1]
    if fine and previous.shared[0]:
        fine = shared_pitch(items[index - 2], previous) is not None
    fine = fine and item.decide() and shared_pitch(previous, item) is not None
    if not fine:
        previous.shared[1] = False
        previous.decide()
        item.shared, item.link = [False, False], None
    return fine


def place_row(items, inset=0):
    """Places the devices from the inner edge of their ring, inset from the left edge of the cell, and returns
    the right edge of the cell."""
    items[0].x = inset + edges(items[0])[0]
    for previous, item in zip(items, items[1:]):
        item.x = previous.x + (shared_pitch(previous, item) if item.shared[0] else pitch(previous, item))
    return items[-1].x + edges(items[-1])[1] + inset


def blocks(items):
    """Runs of devices on one diffusion."""
    runs = []
    for item in items:
        if item.shared[0]:
            runs[-1].append(item)
        else:
            runs.append([item])
    return runs


def isotonic(values, weights):
    """Least-squares non-decreasing fit (pool adjacent violators)."""
    pools = []
    for value, weight in zip(values, weights):
        pools.append([value, weight, 1])
        while len(pools) > 1 and pools[-2][0] > pools[-1][0]:
            value, weight, count = pools.pop()
            before = pools.pop()
            total = before[1] + weight
            pools.append([(before[0] * before[1] + value * weight) / total, total, before[2] + count])
    return [value for value, _, count in pools for _ in range(count)]


def align(items, targets, right, inset=0):
    """Moves the runs of devices towards the centres of their partners in the other row, in the least-squares
    sense, keeping their order and spacing and staying inside the ring, inset from the cell's edges at 0 and
    right. A run without partners follows its neighbours. A device between two twins (a latch tail) weighs
    CENTRED_WEIGHT times as much as any other, so that the mirror axes of the two rows meet where they can."""
    runs = blocks(items)
    least = [0]
    for run, following in zip(runs, runs[1:]):
        least.append(least[-1] + run[-1].x - run[0].x + pitch(run[-1], following[0]))
    wanted, weights = [], []
    for run, offset in zip(runs, least):
        pulls = [(targets[item.partner] - (item.centre - run[0].x), CENTRED_WEIGHT if item.centred else 1)
                 for item in run if item.partner in targets]
        total = sum(weight for _, weight in pulls)
        wanted.append((sum(value * weight for value, weight in pulls) / total if pulls else run[0].x) - offset)
        weights.append(total or 1e-3)
    lowest = runs[0][0].x
    highest = right - inset - edges(items[-1])[1] - (items[-1].x - runs[-1][0].x) - least[-1]
    for run, offset, start in zip(runs, least, isotonic(wanted, weights)):
        shift = snap_down(min(max(start, lowest), max(highest, lowest))) + offset - run[0].x
        for item in run:
            item.x += shift


def vertical_margins(items):
    """Distances from the diffusion edges of a row to the ring edges below and above."""
    below = max(max(GATE_MARGIN, i.print.diffusion[1] - i.print.poly[1] + POLY_MARGIN,
                    i.print.diffusion[1] - i.local_metal()[1] + METAL_MARGIN) for i in items)
    above = max(max(GATE_MARGIN, i.print.poly[3] - i.print.diffusion[3] + POLY_MARGIN,
                    i.local_metal()[3] - i.print.diffusion[3] + METAL_MARGIN) for i in items)
    return below, above


def overlaps(span, other, margin=TRACK_SPACE):
    return not (span[1] + margin <= other[0] or other[1] + margin <= span[0])


def pack_around(spans, centre, twins=(), weights=None, guard=2, floor=0, facing=None):
    """Channel routing about a centre pair: ({net: row}, centre span, nets beside the centre).

    Nets whose spans keep TRACK_SPACE apart may share a row. The two centre nets take adjacent rows on one
    span, the first no lower than the floor row. One twin pair takes the row right below the first centre
    net and the row right above the second, and is lengthened to cover the centre span (fill_beside), so
    that each centre net has its own twin beside it over its whole length. The facing pair is taken if it
    qualifies. Every other twin goes below the centre in the lowest free row, and every other net where it
    adds the fewest rows, at least guard rows from the centre where it runs alongside it. Heavier nets (the
    weight is the number of columns) go first."""
    weights = weights or {}
    first, second = centre
    span = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
    levels = {"below": [], "above": []}
    placed = {}

    def free(side, level, net):
        taken = levels[side]
        return level > len(taken) or all(not overlaps(spans[net], other) for other in taken[level - 1])

    def take(side, level, net):
        while level > len(levels[side]):
            levels[side].append([])
        levels[side][level - 1].append(spans[net])
        placed[net] = (side, level)

    # One twin pair faces the centre, so that the rows beside it have no gap. Nets above the centre cross it
    # with every column, so the pair must have as many columns on each side, all of them over the centre span.
    # Of those, the pair that already runs along most of the centre is taken.
    def along(pair):
        low = min(spans[pair[0]][0], spans[pair[1]][0])
        high = max(spans[pair[0]][1], spans[pair[1]][1])
        return high - low

    def inside(net):
        return span[0] <= spans[net][0] and spans[net][1] <= span[1]

    pairs = [(a, b) for a, b in twins if a in spans and b in spans and weights.get(a, 0) == weights.get(b, 0)
             and (inside(a) and inside(b) or (a, b) == facing)]
    beside = sorted(pairs, key=lambda pair: (pair != facing, -along(pair), pair))[:1]
    for a, b in beside:
        take("below", 1, a)
        take("above", 1, b)
    fill_beside(spans, span, beside)
    for side in ("below", "above"):
        if levels[side]:
            levels[side][0] = [spans[net] for net, where in placed.items() if where == (side, 1)]

    def first_free(side, level, net):
        while not free(side, level, net):
            level += 1
        return level

    def height(side, level):
        below = max(len(levels["below"]), level if side == "below" else 0, floor)
        above = max(len(levels["above"]), level if side == "above" else 0)
        return below + above

    # A twin that does not face the centre goes below it with its twin, in the lowest free row, because a
    # net above the centre crosses it with every column and its twin would not, and a low track keeps the
    # columns of both short beside the columns of X and Y.
    rest = sorted((net for net in spans if net not in placed and net not in centre),
                  key=lambda net: (-weights.get(net, 0), spans[net], net))
    twinned = {net for pair in twins for net in pair}
    for net in [net for net in rest if net in twinned]:
        start = guard if overlaps(spans[net], span) else 1
        low = [level for level in range(floor, start - 1, -1) if free("below", level, net)]
        take("below", low[0] if low else first_free("below", max(floor + 1, start), net), net)
    singles = [net for net in rest if net not in twinned]
    for net in singles:
        alongside = overlaps(spans[net], span)
        start = guard if alongside else 1
        # A net that does not run alongside the centre stays below it too: a column rising past the end of
        # X and Y would run beside the columns of one of them only.
        sides = ("below", "above") if alongside else ("below",)
        options = [(side, first_free(side, start, net)) for side in sides]
        side, level = min(options, key=lambda option: (height(*option), option[1], option[0]))
        take(side, level, net)
    base = max(len(levels["below"]), floor)
    rows = {first: base, second: base + 1}
    for net, (side, level) in placed.items():
        rows[net] = base - level if side == "below" else base + 1 + level
    return rows, span, [net for pair in beside for net in pair]


def fill_beside(spans, centre, pairs):
    """Lengthens the tracks of the twin pairs next to the centre so that together they cover the centre span,
    and both nets of each pair run alongside it for the same length. Spans are changed in place."""
    left, right = centre
    inside = []
    for a, b in pairs:
        low = max(min(spans[a][0], spans[b][0]), left)
        high = min(max(spans[a][1], spans[b][1]), right)
        if low < high:
            inside.append([low, high, a, b])
    inside.sort()
    for (low, high, *_), following in zip(inside, inside[1:]):
        if following[0] < high + TRACK_SPACE:
            raise LayoutError(f"the twin tracks of {following[2]} and {following[3]} overlap their neighbours beside the centre")
    for index, part in enumerate(inside):
        part[0] = left if index == 0 else part[0]
        part[1] = right if index == len(inside) - 1 else inside[index + 1][0] - TRACK_SPACE
    for low, high, a, b in inside:
        for net in (a, b):
            spans[net] = (min(spans[net][0], low), max(spans[net][1], high))


def equalize(spans, pairs=()):
    """Lengthens the shorter track of each pair to the length of the other, on the side where the other
    reaches further."""
    spans = dict(spans)
    for first, second in pairs:
        if first not in spans or second not in spans:
            continue
        (a_left, a_right), (b_left, b_right) = spans[first], spans[second]
        if a_right - a_left > b_right - b_left:
            (first, a_left, a_right), (second, b_left, b_right) = (second, b_left, b_right), (first, a_left, a_right)
        length = b_right - b_left
        if a_left - b_left >= b_right - a_right:
            spans[first] = (a_right - length, a_right)
        else:
            spans[first] = (a_left, a_left + length)
    return spans


@dataclass
class Ring:
    kind: str
    net: str
    box: tuple  # outer edges of the diffusion

    def sides(self):
        x1, y1, x2, y2 = self.box
        return [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2), (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]


class Planner:
    def __init__(self, netlist, rows, prints):
        self.netlist = netlist
        self.drawing = Drawing()
        self.rows = {}
        for side, devices in rows.items():
            self.rows[side] = [Placed(device, prints[device.name], side, SUPPLY[device.kind]) for device in devices]
            chain(self.rows[side])

    # PLACEMENT
    def plan(self):
        upper, lower = self.rows["upper"], self.rows["lower"]
        right = max(place_row(upper, INSET["upper"]), place_row(lower, INSET["lower"]))
        align(lower, {item.device.name: item.centre for item in upper}, right, INSET["lower"])
        align(upper, {item.device.name: item.centre for item in lower}, right, INSET["upper"])
        self.right = right

        for item in lower:
            item.y = -item.print.diffusion[3]
        below, above = vertical_margins(lower)
        self.bottom = snap_down(min(item.extent("diffusion")[1] for item in lower) - below - RING)
        ceiling = max(item.extent("diffusion")[3] for item in lower)
        self.well_bottom = snap_up(max(ceiling + WELL_EDGE, ceiling + above - WELL_OVER_RING))
        self.track_floor = snap_up(max(self.lower_via_tops()) + TRACK_SPACE + HALF_VIA)

        base = self.row_gap(upper)
        headroom = 0
        for _ in range(LIFTS):
            self.place_upper(upper, base, headroom)
            tracks = self.assign_tracks()
            excess = self.track_top - self.cell_top
            if excess <= 0:
                break
            # The centre tracks keep to rows above the upper row, so the rings rise above the tracks instead.
            headroom += snap_up(excess)
        else:
            raise LayoutError(f"the tracks still do not fit below the top of the cell after {LIFTS} lifts")
        self.draw(tracks)
        return self.drawing

    def lower_via_tops(self):
        return [point + HALF_VIA for item in self.rows["lower"] for column in self.device_columns(item)
                for point in column.points]

    def row_gap(self, upper):
        """Lowest upper diffusion edge: the row clears the bottom side of the ntap ring, and every upper via
        lies above the track floor, so that upper Metal2 never meets a lower via stack."""
        below, _ = vertical_margins(upper)
        vias = []
        for item in upper:
            item.y = -item.print.diffusion[1]
            vias += [-point for column in self.device_columns(item) for point in column.points]
        return snap_up(max(self.well_bottom + WELL_OVER_RING + RING + below, self.track_floor + max(vias)))

    def place_upper(self, upper, base, headroom=0):
        for item in upper:
            item.y = base - item.print.diffusion[1]
        _, above = vertical_margins(upper)
        top = snap_up(max(item.extent("diffusion")[3] for item in upper) + above + RING) + headroom
        inside = INSET["upper"] - RING
        self.ntap = Ring("pmos", SUPPLY["pmos"], (inside, self.well_bottom + WELL_OVER_RING, self.right - inside, top))
        x1, y1, x2, y2 = self.ntap.box
        self.well = (x1 - WELL_OVER_RING, y1 - WELL_OVER_RING, x2 + WELL_OVER_RING, y2 + WELL_OVER_RING)
        self.ptap = Ring("nmos", SUPPLY["nmos"], (0, self.bottom, self.right, self.well[3] + WELL_TO_RING + RING))
        self.cell_top = self.ptap.box[3]

    # COLUMNS AND TRACKS
    # Wires leave the upper row in Metal2 and the lower row in Metal4 above a via stack, so the two never
    # meet. Each net then runs on one Metal3 track, all of them above the lower row's stacks.
    def gather_columns(self):
        nets = {}
        for side in ("upper", "lower"):
            for item in self.rows[side]:
                for column in self.device_columns(item):
                    known = nets.setdefault(column.net, [])
                    if all((other.x, other.side) != (column.x, column.side) for other in known):
                        known.append(column)
        # PMOS gates on VSS (the always-on reference switch) are tied straight up to the top side of the
        # ptap ring. Every lower VSS strip may carry a gate wire of its own, so no strip is left for a track.
        ground = SUPPLY["nmos"]
        self.tied = nets.pop(ground) if all(column.side == "upper" for column in nets.get(ground, [None])) else []
        for net in SUPPLY.values():
            if net in nets:
                nets[net].append(self.supply_column(net, nets[net]))
        return nets

    def supply_column(self, net, others):
        """Takes a supply to its track from the supply strip nearest to the other columns."""
        side = "lower" if net == SUPPLY["nmos"] else "upper"
        middle = sum(column.x for column in others) / len(others)
        strips = [(item, x, bottom, top) for item in self.rows[side]
                  for (x, bottom, top), strip_net in zip(item.print.strips, item.strip_nets())
                  if strip_net == net and x not in (item.gate_x, item.second_gate_x)]
        if not strips:
            raise LayoutError(f"{net} is wired to a gate or a drain but no {side} device has a {net} strip to take it")
        item, x, bottom, top = min(strips, key=lambda strip: abs(strip[0].x + strip[1] - middle))
        return self.column(item, net, x, self.via_height(item, bottom, top), strip=True)

    @staticmethod
    def via_height(item, bottom, top):
        """Via1 on a strip, at its end nearest the gate contacts."""
        if top - bottom < PAD_SHORT:
            return (bottom + top) // 2
        return bottom + PAD_SHORT // 2 if item.side == "upper" else top - PAD_SHORT // 2

    def device_columns(self, item):
        columns = []
        for (x, bottom, top), net in zip(item.print.strips, item.strip_nets()):
            if net == item.supply:
                continue
            columns.append(self.column(item, net, x, self.via_height(item, bottom, top), strip=True))
        if item.gate_x is not None:
            bar = item.bar
            columns.append(self.column(item, item.device.gate, item.gate_x, (bar[1] + bar[3]) // 2))
        if item.second_gate_x is not None:
            columns.append(self.column(item, item.device.gate, item.second_gate_x, (bar[1] + bar[3]) // 2))
        return columns

    def column(self, item, net, x, y, strip=False):
        x, y = x + item.x, y + item.y
        if item.side == "upper":
            return Column(net, x, "upper", [y], reach=1 if strip else 0)
        return Column(net, x, "lower", [y], low=y + HALF_VIA - STRAP, reach=-1 if strip else 0)

    def assign_tracks(self):
        self.nets = self.gather_columns()
        spans = {}
        for net, columns in self.nets.items():
            xs = [column.x for column in columns]
            left, right = min(xs) - HALF_VIA - 5, max(xs) + HALF_VIA + 5
            if right - left < STRAP:
                middle = (left + right) // 2
                left, right = middle - STRAP // 2, middle + STRAP // 2
            spans[net] = (left, right)
        spans = equalize(spans, PAIRS)
        covered = [column.x for net in (*CENTRE, *UNDER_CENTRE) for column in self.nets.get(net, [])]
        for net in CENTRE:
            spans[net] = (min(spans[net][0], min(covered) - END_MARGIN), max(spans[net][1], max(covered) + END_MARGIN))
        # Both centre tracks run clear above the Metal1 of the upper row, so that neither sees its strips.
        metal_top = max(item.extent("metal")[3] for item in self.rows["upper"])
        floor = max(0, math.ceil((metal_top + METAL_GAP + WIRE // 2 - self.track_floor) / TRACK))
        rows, common, self.beside = pack_around(spans, CENTRE, TWINS,
                                                {net: len(columns) for net, columns in self.nets.items()}, floor=floor,
                                                facing=FACING)
        for net in CENTRE:
            spans[net] = common
        self.centre_span = common
        tracks = {net: (*spans[net], self.track_floor + row * TRACK) for net, row in rows.items()}
        self.track_top = self.track_floor + max(rows.values(), default=0) * TRACK + HALF_VIA
        return tracks

    # SHAPES
    def draw(self, tracks):
        drawing = self.drawing
        rings = {ring.net: ring for ring in (self.ptap, self.ntap)}
        drawing.rect("nwell", *self.well)
        for ring in rings.values():
            self.draw_ring(ring)
        for side in ("upper", "lower"):
            for previous, item in zip([None] + self.rows[side], self.rows[side]):
                self.draw_device(item, rings[item.supply], previous)
        labels = {}
        for net, (left, right, y) in tracks.items():
            if net in self.netlist.ports:
                x = self.label_place(left, right, [column.x for column in self.nets[net]])
                left, right = min(left, x - 100), max(right, x + 100)
                labels[net] = (x, y)
            drawing.rect("m3", left, y - WIRE // 2, right, y + WIRE // 2)
            for column in self.nets[net]:
                self.draw_column(column, y, self.reach(column, y, tracks))
        top = self.ptap.box[3] - RING // 2
        for column in self.tied:
            for y in (*column.points, top):
                drawing.centred("m1", column.x, y, PAD_LONG, PAD_SHORT)
                drawing.cut("via1", column.x, y)
            drawing.vertical("m2", column.x, min(column.points) - HALF_VIA, top + HALF_VIA)
        for net in self.netlist.ports:
            if net in labels:
                x, y = labels[net]
                drawing.labels.append((net, "m3", x - 50, y - 50, x + 50, y + 50))
            elif net in rings:
                x, y = (rings[net].box[0] + rings[net].box[2]) // 2, self.strap_height(rings[net])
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

    @staticmethod
    def strap_height(ring):
        """Centre line of the ring side that a row's supply strips are strapped to: the bottom side of the
        ptap ring and the top side of the ntap ring."""
        return ring.box[1] + RING // 2 if ring.kind == "nmos" else ring.box[3] - RING // 2

    def draw_ring(self, ring):
        drawing = self.drawing
        diffusion, contact = ("psd", "psc") if ring.kind == "nmos" else ("nsd", "nsc")
        metal, cut = (RING - RING_METAL) // 2, (RING - RING_CONTACT) // 2
        for index, (x1, y1, x2, y2) in enumerate(ring.sides()):
            drawing.rect(diffusion, x1, y1, x2, y2)
            drawing.rect("m1", x1 + metal, y1 + metal, x2 - metal, y2 - metal)
            if index < 2:
                box = (x1 + RING_CORNER, y1 + cut, x2 - RING_CORNER, y2 - cut)
            else:
                box = (x1 + cut, y1 + RING_CORNER, x2 - cut, y2 - RING_CORNER)
            if min(box[2] - box[0], box[3] - box[1]) < RING_CONTACT:
                raise LayoutError(f"a side of the {ring.net} ring is too short for its contacts")
            drawing.rect(contact, *box)

    def draw_device(self, item, ring, previous):
        drawing = self.drawing
        ox, oy = item.x, item.y
        bar = item.bar
        drawing.rect("m1", bar[0] + ox, bar[1] + oy, bar[2] + ox, bar[3] + oy)
        if item.link == "left" or previous is not None and previous.link == "right":
            drawing.rect("m1", previous.bar[2] + previous.x, bar[1] + oy, bar[0] + ox, bar[3] + oy)
        if item.bridge is not None:
            x, bottom, top = item.print.strips[item.bridge]
            if item.side == "upper":
                drawing.rect("m1", x - STRIP_HALF + ox, bar[1] + oy, x + STRIP_HALF + ox, bottom + oy + 10)
            else:
                drawing.rect("m1", x - STRIP_HALF + ox, top + oy - 10, x + STRIP_HALF + ox, bar[3] + oy)
        middle = self.strap_height(ring)
        for (x, bottom, top), net in zip(item.print.strips, item.strip_nets()):
            if net != item.supply:
                continue
            if item.side == "upper":
                drawing.rect("m1", x - STRIP_HALF + ox, top + oy - 10, x + STRIP_HALF + ox, middle)
            else:
                drawing.rect("m1", x - STRIP_HALF + ox, middle, x + STRIP_HALF + ox, bottom + oy + 10)

    def reach(self, column, track_y, tracks):
        """Points that a column's vertical wire must span besides its own points and track. Every column of a
        switching net beside the centre runs through both centre tracks, and a twin's columns run on to its
        twin's track, so that X and Y see the same wires beside their own columns, each shielded alike, and
        each centre net sees its own twin with the same crossings."""
        net = column.net
        ys = [track_y]
        twin = TWIN_OF.get(net)
        if twin in tracks:
            ys.append(tracks[twin][2])
        if net in STATIC or not self.near_centre(column.x):
            return ys
        if twin is not None and not all(self.near_centre(other.x) for name in (net, twin)
                                        for other in self.nets.get(name, [])):
            # A twin pair with columns away from the centre keeps all of them below it, so that neither net
            # crosses X and Y more often than the other.
            return ys
        ys += [tracks[name][2] for name in CENTRE]
        if net in CENTRE:
            # The tracks beside the centre are crossed by every column of X and of Y alike.
            ys += [tracks[name][2] for name in self.beside]
        return ys

    def near_centre(self, x):
        left, right = self.centre_span
        return left <= x <= right

    def draw_column(self, column, track_y, reach=()):
        drawing = self.drawing
        x = column.x
        for y in column.points:
            drawing.centred("m1", x, y, PAD_LONG, PAD_SHORT)
            if column.reach:
                drawing.rect("m1", x - PAD_LONG // 2, y - column.reach * PAD_SHORT // 2, x + PAD_LONG // 2,
                             y + column.reach * (PAD_AREA - PAD_SHORT // 2))
            drawing.cut("via1", x, y)
        if column.side == "upper":
            # A short upper wire grows upwards only, to keep clear of the lower via stacks below the tracks.
            ys = column.points + [track_y, *reach]
            drawing.vertical("m2", x, min(ys) - HALF_VIA, max(ys) + HALF_VIA, upward=True)
            drawing.cut("via2", x, track_y)
        else:
            y = column.points[0]
            drawing.vertical("m2", x, column.low, y + HALF_VIA)
            drawing.vertical("m3", x, column.low, y + HALF_VIA)
            drawing.vertical("m4", x, y - HALF_VIA, max([track_y, *reach]) + HALF_VIA)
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

proc generate {{name model params}} {{
    global top
    load ${{top}}_$name
    box values 0 0 0 0
    sg13g2::${{model}}_draw [dict merge [sg13g2::${{model}}_defaults] $params]
}}
"""

MEASURE = """\
proc device {name model params x y} {
    global top
    generate $name $model $params
    save ${top}_$name
}
"""

DRAW = """\
proc device {name model params x y} {
    global top
    generate $name $model $params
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
              for side, devices in rows.items() for device in devices}

    planner = Planner(netlist, rows, prints)
    drawing = planner.plan()
    places = {item.device.name: (item.x, item.y) for items in planner.rows.values() for item in items}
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
