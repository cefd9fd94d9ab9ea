import math

from akaread.layout.netlist import BODY, SUPPLY
from akaread.layout.placement import *  # noqa: F403
from akaread.layout.routing import *  # noqa: F403
from akaread.layout.rules import *  # noqa: F403


class Planner:
    def __init__(self, netlist, rows, prints, plan):
        self.netlist = netlist
        self.plan = plan
        self.drawing = Drawing()
        self.rows = {}
        for side, devices in rows.items():
            if side == "resistors":
                self.rows[side] = [PlacedResistor(device, prints[device.name]) for device in devices]
                continue
            self.rows[side] = [Placed(device, prints[device.name], side, SUPPLY[device.kind]) for device in devices]
            chain(self.rows[side], plan)

    # PLACEMENT
    def layout(self):
        upper, lower = self.rows["upper"], self.rows["lower"]
        right = max(place_row(upper, INSET["upper"]), place_row(lower, INSET["lower"]))
        align(lower, {item.device.name: item.centre for item in upper}, right, INSET["lower"])
        align(upper, {item.device.name: item.centre for item in lower}, right, INSET["upper"])
        self.right = right

        for item in lower:
            item.y = -item.print.diffusion[3]
        below, above = vertical_margins(lower)
        self.bottom = snap_down(min(item.extent("diffusion")[1] for item in lower) - below - RING)
        if self.rows.get("resistors"):
            self.place_resistors()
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

    # RESISTOR ROW
    # The resistors stand below the lower row with their tops level, each as far left as it can go while its
    # columns keep a column pitch from the lower row's and its body keeps clear of the lower supply straps,
    # which pass it on their way down to the ring.
    def place_resistors(self):
        items = self.rows["resistors"]
        lower = self.rows["lower"]
        floor = min(min(item.extent("diffusion")[1], item.extent("poly")[1]) for item in lower) - RES_MARGIN
        metal_floor = min(item.extent("metal")[1] for item in lower) - METAL_GAP
        straps = [item.x + x for item in lower for (x, _, _), net in zip(item.print.strips, item.strip_nets())
                  if net == item.supply]
        taken = straps + [column.x for item in lower for column in self.device_columns(item)]
        left, fence = RING + RES_MARGIN, None
        for item in items:
            item.y = snap_down(min(floor - item.print.poly[3], metal_floor - item.metal_top()))
            item.x = snap_up(left - item.print.poly[0])
            while self.resistor_clashes(item, taken, straps, fence):
                item.x += GRID
            taken += [x for _, x, _, _ in item.column_points()]
            left, fence = item.x + item.print.poly[2] + RES_GAP, item.span()[1] + METAL_GAP
        self.right = max(self.right, snap_up(max(item.span()[1] for item in items) + RES_MARGIN + RING))
        lowest = min(item.y + item.print.poly[1] for item in items)
        self.bottom = min(self.bottom, snap_down(lowest - RES_MARGIN - RING))

    @staticmethod
    def resistor_clashes(item, taken, straps, fence=None):
        """The resistor's columns come within a column pitch of the taken ones, or its Metal1 comes near a
        supply strap or past the fence of its left neighbour's."""
        if any(abs(x - other) < COLUMN for _, x, _, _ in item.column_points() for other in taken):
            return True
        left, right = item.span()
        if fence is not None and left < fence:
            return True
        return any(left < strap + STRIP_HALF + METAL_GAP and strap - STRIP_HALF - METAL_GAP < right for strap in straps)

    def resistor_columns(self, item):
        return [Column(net, x, "lower", [y], low=y + HALF_VIA - STRAP, reach=reach)
                for net, x, y, reach in item.column_points()]

    def draw_resistor(self, item, ring):
        x, y = item.head(0)
        if item.strapped:
            self.drawing.rect("m1", x - STRIP_HALF, self.strap_height(ring), x + STRIP_HALF, y)
        else:
            self.drawing.rect("m1", x, y - PAD_SHORT // 2, x + COLUMN, y + PAD_SHORT // 2)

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
        for item in self.rows.get("resistors", []):
            for column in self.resistor_columns(item):
                nets.setdefault(column.net, []).append(column)
        # PMOS gates on VSS (the always-on reference switch) are tied straight up to the top side of the
        # ptap ring. Every lower VSS strip may carry a gate wire of its own, so no strip is left for a track.
        ground = SUPPLY["nmos"]
        grounded = nets.get(ground, [])
        self.tied = nets.pop(ground) if grounded and all(column.side == "upper" for column in grounded) else []
        for net in SUPPLY.values():
            if net in nets:
                nets[net].append(self.supply_column(net, nets[net]))
        return nets

    def supply_column(self, net, others):
        """Takes a supply to its track from the supply strip nearest to the other columns."""
        side = "lower" if net == SUPPLY["nmos"] else "upper"
        middle = sum(column.x for column in others) / len(others)
        strips = [(item, x, bottom, top) for item in self.rows[side] if not item.is_dummy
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
        spans = equalize(spans, self.plan.pairs)
        covered = [column.x for net in (*self.plan.centre, *self.plan.under) for column in self.nets.get(net, [])]
        for net in self.plan.centre:
            spans[net] = (min(spans[net][0], min(covered) - END_MARGIN), max(spans[net][1], max(covered) + END_MARGIN))
        # Both centre tracks run clear above the Metal1 of the upper row, so that neither sees its strips.
        metal_top = max(item.extent("metal")[3] for item in self.rows["upper"])
        floor = max(0, math.ceil((metal_top + METAL_GAP + WIRE // 2 - self.track_floor) / TRACK))
        rows, common, self.beside = pack_around(spans, self.plan.centre, self.plan.twins,
                                                {net: len(columns) for net, columns in self.nets.items()}, floor=floor,
                                                facing=self.plan.facing)
        for net in self.plan.centre:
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
        for item in self.rows.get("resistors", []):
            self.draw_resistor(item, rings[BODY["rppd"]])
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
        twin = self.plan.twin_of.get(net)
        if twin in tracks:
            ys.append(tracks[twin][2])
        if net in self.plan.static or not self.near_centre(column.x):
            return ys
        if twin is not None and not all(self.near_centre(other.x) for name in (net, twin)
                                        for other in self.nets.get(name, [])):
            # A twin pair with columns away from the centre keeps all of them below it, so that neither net
            # crosses X and Y more often than the other.
            return ys
        ys += [tracks[name][2] for name in self.plan.centre]
        if net in self.plan.centre:
            # The tracks beside the centre are crossed by every column of X and of Y alike.
            ys += [tracks[name][2] for name in self.beside]
        return ys

    def near_centre(self, x):
        if self.centre_span is None:
            return False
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


