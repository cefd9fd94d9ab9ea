import re
from dataclasses import dataclass
from pathlib import Path

from akaread.layout.rules import LayoutError

CELL = "csa_slice"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
RESISTORS = {"rppd": "rppd"}
BODY = {**SUPPLY, "rppd": "VSS"}  # rppd lies in the p-substrate
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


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


@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple  # (node 1, node 2) of the kit's subcircuit
    body: str
    model: str
    w: float
    l: float

    @property
    def kind(self):
        return RESISTORS[self.model]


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


def parse_resistor(line, where):
    tokens = line.split()
    name = tokens[0][1:]
    if len(tokens) < 5 or tokens[4] not in RESISTORS:
        raise LayoutError(f"{where}: expected 'XNAME n1 n2 bn rppd w= l=', got '{line}'")
    values = {}
    for token in tokens[5:]:
        key, equals, value = token.partition("=")
        if not equals or key.lower() not in ("w", "l") or key.lower() in values:
            raise LayoutError(f"{where}: cannot read '{token}' on X{name}; the layout draws an rppd from w and l only")
        values[key.lower()] = value
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise LayoutError(f"{where}: X{name} has no {' or '.join(missing)}; an rppd needs both w and l")
    try:
        width, length = (spice_value(values[key]) * 1e6 for key in ("w", "l"))
    except ValueError:
        raise LayoutError(f"{where}: cannot read the sizes of X{name}: '{line}'") from None
    if width <= 0 or length <= 0:
        raise LayoutError(f"{where}: X{name} has a size that is not positive")
    return Resistor(name, (tokens[1], tokens[2]), tokens[3], tokens[4], width, length)


def parse_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing; render the netlist first (python -m akaread render)")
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
            tokens = line.split()
            parse = parse_resistor if len(tokens) > 4 and tokens[4] in RESISTORS else parse_device
            netlist.devices.append(parse(line, where))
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
        if device.body != BODY[device.kind]:
            raise LayoutError(f"X{device.name}: the layout ties every {device.kind} body to {BODY[device.kind]}, "
                              f"not {device.body}")
    for port in SUPPLY.values():
        if port not in netlist.ports:
            raise LayoutError(f"{path}: {cell} has no port {port}")
    return netlist

