import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from akaread import ROOT
from akaread.layout.netlist import Device, Netlist
from akaread.layout.rules import LayoutError

PLANS = ROOT / "specs" / "layout"
SIDES = {"upper": "pmos", "lower": "nmos", "resistors": "rppd"}
REQUIRED = ("upper", "lower")


@dataclass
class Group:
    """A common-centroid group of unit fingers in one row, a dummy at each end."""

    name: str
    side: str
    outward: list  # devices from the centre outwards; the one with an odd unit count sits in the middle
    dummies: list  # netlist names of the two dummies, left and right


@dataclass
class Plan:
    cell: str
    rows: dict  # side: (kind, [device, ...])
    finger: dict  # side: widest finger drawn (um)
    suffixes: tuple = ("_X", "_Y")
    twin_devices: dict = field(default_factory=dict)
    pairs: tuple = ()
    centre: tuple = ()
    twins: tuple = ()
    static: tuple = ()
    facing: tuple = None
    under: tuple = ()
    groups: list = field(default_factory=list)

    @property
    def twin_of(self):
        return {a: b for pair in self.twins for a, b in (pair, pair[::-1])}


def pairs_of(value, where):
    if not isinstance(value, list) or any(not isinstance(pair, list) or len(pair) != 2 for pair in value):
        raise LayoutError(f"{where} must be a list of pairs")
    return tuple(tuple(pair) for pair in value)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    rows, finger = {}, {}
    for side, row in table.get("rows", {}).items():
        if side not in SIDES or row.get("kind") != SIDES[side]:
            raise LayoutError(f"{path}: row {side} must be one of {', '.join(f'{s} ({k})' for s, k in SIDES.items())}")
        rows[side] = (row["kind"], list(row.get("devices", [])))
        if side in REQUIRED:
            finger[side] = float(row.get("finger", 1.0))
    if not set(REQUIRED) <= set(rows):
        raise LayoutError(f"{path}: a plan needs an upper pmos row and a lower nmos row")
    mirroring = table.get("mirroring", {})
    centre = table.get("centre", {})
    groups = []
    for group in table.get("group", []):
        try:
            found = Group(group["name"], group["row"], list(group["outward"]), list(group["dummies"]))
        except KeyError as error:
            raise LayoutError(f"{path}: a group has no {error.args[0]}") from None
        if found.side not in rows or len(found.dummies) != 2:
            raise LayoutError(f"{path}: group {found.name} needs a known row and two dummies")
        groups.append(found)
    return Plan(
        cell=table.get("cell") or path.stem,
        rows=rows,
        finger=finger,
        suffixes=tuple(mirroring.get("suffixes", ("_X", "_Y"))),
        twin_devices={a: b for pair in pairs_of(mirroring.get("devices", []), f"{path}: mirroring.devices")
                      for a, b in (pair, pair[::-1])},
        pairs=pairs_of(mirroring.get("pairs", []), f"{path}: mirroring.pairs"),
        centre=tuple(centre.get("nets", ())),
        twins=pairs_of(centre.get("twins", []), f"{path}: centre.twins"),
        static=tuple(centre.get("static", ())),
        facing=tuple(centre["facing"]) if centre.get("facing") else None,
        under=tuple(centre.get("under", ())),
        groups=groups,
    )


def for_cell(cell):
    return load(PLANS / f"{cell}.toml")


# GROUPS
def unit_name(group, device, index):
    """Name of a unit finger; its Magic cell is the block's name, an underscore and this."""
    return f"_{group}__{device}__u{index}"


def arrangement(group, counts):
    """Devices of a common-centroid row from left to right, dummies included: the device with an odd count
    in the middle, every other device split in halves placed mirror-wise about it, in the order of
    group.outward from the centre."""
    odd = [name for name in group.outward if counts[name] % 2]
    if len(odd) > 1:
        raise LayoutError(f"group {group.name}: {', '.join(odd)} have odd unit counts, so no one-row group is centred")
    half = []
    for name in group.outward:
        half += [name] * (counts[name] // 2)
    middle = odd[:1]
    return ["DUMMY"] + half[::-1] + middle + half + ["DUMMY"]


def expand(netlist, plan):
    """The netlist with each group device split into unit fingers, and the plan's rows with each group in
    place of its devices. Every group device must have fingers of one width and length, which the dummies
    take as well."""
    by_name = {device.name: device for device in netlist.devices}
    rows = {side: (kind, list(names)) for side, (kind, names) in plan.rows.items()}
    devices = list(netlist.devices)
    for group in plan.groups:
        members = [by_name.get(name) for name in group.outward + group.dummies]
        missing = [name for name, device in zip(group.outward + group.dummies, members) if device is None]
        if missing:
            raise LayoutError(f"group {group.name}: the netlist has no {', '.join(missing)}")
        resistors = [device.name for device in members if device.kind not in ("pmos", "nmos")]
        if resistors:
            raise LayoutError(f"group {group.name}: {', '.join(resistors)} is no transistor")
        units = {(round(device.w / device.ng, 6), device.l, device.model) for device in members}
        if len(units) != 1:
            raise LayoutError(f"group {group.name}: the devices do not share one unit finger")
        counts = {device.name: device.ng for device in members[:len(group.outward)]}
        for dummy in members[len(group.outward):]:
            if dummy.ng != 1 or {dummy.drain, dummy.gate, dummy.source} != {dummy.body}:
                raise LayoutError(f"group {group.name}: dummy {dummy.name} must be one finger with every terminal on "
                                  f"{dummy.body}")
        seen = {}
        row = []
        for name in arrangement(group, counts):
            index = seen.get(name, 0)
            seen[name] = index + 1
            source = by_name[group.dummies[index]] if name == "DUMMY" else by_name[name]
            unit = Device(unit_name(group.name, name, index), source.drain, source.gate, source.source, source.body,
                          source.model, source.w / source.ng, source.l, 1)
            row.append(unit)
        grouped = set(group.outward + group.dummies)
        devices = [device for device in devices if device.name not in grouped] + row
        kind, names = rows[group.side]
        if group.name not in names:
            raise LayoutError(f"row {group.side} does not name the place of group {group.name}")
        at = names.index(group.name)
        names = [name for name in names if name != group.name]
        names[at:at] = [unit.name for unit in row]
        rows[group.side] = (kind, names)
    return Netlist(netlist.name, netlist.ports, devices), rows


def arrange(netlist, plan):
    """{side: [device, ...]} from left to right."""
    netlist, plan_rows = expand(netlist, plan)
    by_name = {device.name: device for device in netlist.devices}
    rows = {}
    for side, (kind, names) in plan_rows.items():
        if side == "resistors":
            strangers = [name for name in names if name not in by_name or by_name[name].kind != kind]
            if strangers:
                raise LayoutError(f"the resistors row names {', '.join(strangers)}, which the netlist has as no {kind}")
        rows[side] = [by_name[name] for name in names if name in by_name and by_name[name].kind == kind]
    taken = {device.name for devices in rows.values() for device in devices}
    for device in netlist.devices:
        if device.name not in taken:
            side = next((side for side, (kind, _) in plan_rows.items() if kind == device.kind), None)
            if side is None:
                raise LayoutError(f"X{device.name}: no row takes {device.kind} devices")
            rows[side].append(device)
    kinds = {side: {device.kind for device in devices} for side, devices in rows.items()}
    if kinds.get("upper", set()) - {"pmos"} or kinds.get("lower", set()) - {"nmos"} or not all(rows.values()):
        if "resistors" in rows and not rows["resistors"]:
            raise LayoutError("the resistors row holds no rppd device; name one or leave the row out of the plan")
        raise LayoutError("the upper row must hold pmos devices and the lower row nmos devices, each at least one")
    return netlist, rows
