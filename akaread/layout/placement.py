import math
from dataclasses import dataclass, field

from akaread.layout.devices import Footprint, ResistorPrint, bounds
from akaread.layout.netlist import BODY, Device, Resistor
from akaread.layout.rules import *  # noqa: F403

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
    def is_dummy(self):
        """Every terminal on the row's supply: a dummy finger of a common-centroid group."""
        device = self.device
        return {device.drain, device.gate, device.source} == {self.supply}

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
        # A bar of its own under a gate wire's pad, on a single short finger, is lengthened to the least Metal1
        # area that it makes with the pad.
        height = heads[0][3] - heads[0][1]
        if self.gate_x is not None and self.link is None and height < PAD_SHORT:
            least = math.ceil((METAL_AREA - (PAD_SHORT - height) * PAD_LONG) / height)
            short = least - (right - left)
            if short > 0:
                grow = snap_up(math.ceil(short / 2))
                left, right = left - grow, right + grow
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


@dataclass
class PlacedResistor:
    """An rppd standing upright in the resistor row. The end on the substrate's net, if any, is drawn at the
    bottom and strapped to the ptap ring; every other end takes a column."""

    device: Resistor
    print: ResistorPrint
    x: int = 0
    y: int = 0

    @property
    def nets(self):
        """Nets of the bottom and top ends."""
        first, second = self.device.ends
        return (second, first) if second == BODY["rppd"] and first != BODY["rppd"] else (first, second)

    @property
    def strapped(self):
        return self.nets[0] == BODY["rppd"]

    def head(self, index):
        """Centre of the contact of an end (0 bottom, 1 top), in the cell."""
        x1, y1, x2, y2 = self.print.heads[index]
        return self.x + (x1 + x2) // 2, self.y + (y1 + y2) // 2

    def column_points(self):
        """(net, x, y, reach) of each column: the top end's own, and the bottom end's one column aside,
        joined to it in Metal1, so that its wire passes the top end's via stack."""
        x, y = self.head(1)
        points = [(self.nets[1], x, y, -1)]
        if not self.strapped:
            x, y = self.head(0)
            points.append((self.nets[0], x + COLUMN, y, 1))
        return points

    def span(self):
        """Left and right edges, in the cell, of everything that the resistor draws besides its columns' wires."""
        poly, metal = self.print.poly, self.print.metal
        left, right = min(poly[0], metal[0]) + self.x, max(poly[2], metal[2]) + self.x
        for _, x, _, _ in self.column_points():
            left, right = min(left, x - PAD_LONG // 2), max(right, x + PAD_LONG // 2)
        return left, right

    def metal_top(self):
        """Top of the Metal1 above the origin, the top column's pad included."""
        _, bottom, _, top = self.print.heads[1]
        return max(self.print.metal[3], (bottom + top) // 2 + PAD_SHORT // 2)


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
    gaps = [before[0][2] + DIFF_GAP - local[0][0], before[1][2] + POLY_GAP - local[1][0],
            before[2][2] + METAL_GAP - local[2][0]]
    # A dummy's strips are strapped to the ring in Metal1 and carry no column.
    if not previous.is_dummy and not item.is_dummy:
        gaps.append(previous.columns[-1] + COLUMN - item.columns[0])
    return snap_up(max(gaps))


def shared_pitch(previous, item):
    """Distance between the origins of two devices whose end strips coincide, or None when their gate bars,
    heads or gate wires would come too close."""
    offset = previous.print.strips[-1][0] - item.print.strips[0][0]
    if previous.print.poly[2] + POLY_GAP > offset + item.print.poly[0]:
        return None
    if item.link != "left" and previous.bar[2] + METAL_GAP > offset + item.bar[0]:
        return None
    # A gate wire's Via1 sits at the gate bar, clear of the strips' pads, so it may come as close to the
    # shared strip's column as it would between two strips of one device.
    shared = previous.columns[-1]
    strips = [x + offset for x, _, _ in item.print.strips if x + offset != shared]
    gates = [x + offset for x in (item.gate_x, item.second_gate_x) if x is not None]
    if strips and shared + COLUMN > min(strips):
        return None
    if gates and shared + MIDDLE // 2 > min(gates):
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


def twin_name(name, plan):
    if name in plan.twin_devices:
        return plan.twin_devices[name]
    for this, other in (plan.suffixes, plan.suffixes[::-1]):
        if this in name:
            cut = name.rindex(this)
            return name[:cut] + other + name[cut + len(this):]
    return None


def mirrored_nets(nets, plan):
    swap = {a: b for pair in plan.pairs + plan.twins for a, b in (pair, pair[::-1])}
    return [swap.get(net, net) for net in reversed(nets)]


def chain(items, plan):
    """Picks each device's orientation from left to right and joins it to its left neighbour's diffusion
    where the end nets, finger widths and gate wires allow. A device with a twin earlier in the row takes
    the twin's mirrored orientation. Tabs that a neighbour's gate bar can replace are dropped last."""
    placed = {}
    for index, item in enumerate(items):
        previous = items[index - 1] if index else None
        following = items[index + 1] if index + 1 < len(items) else None
        item.centred = bool(previous and following and twin_name(previous.device.name, plan) == following.device.name)
        twin = placed.get(twin_name(item.device.name, plan))
        flips = [False, True]
        if twin is not None:
            wanted = mirrored_nets(twin.strip_nets(), plan)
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
    keep_twin_gates(items, plan)


def on_supply_strip(item):
    return item.gate_x is not None and any(
        x == item.gate_x and net == item.supply for (x, _, _), net in zip(item.print.strips, item.strip_nets()))


def keep_twin_gates(items, plan):
    """A device whose gate bar runs on into a neighbour's, while its twin takes a gate wire from a supply
    strip, takes its own wire from a supply strip as well, so that the two gate wires lie mirrored. The
    change is undone where it no longer leaves room beside a shared neighbour."""
    by_name = {item.device.name: item for item in items}
    for index, item in enumerate(items):
        twin = by_name.get(twin_name(item.device.name, plan))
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

