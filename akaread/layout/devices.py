import math
import re
from dataclasses import dataclass

from akaread.layout.rules import GRID, LAMBDA, LayoutError, snap, um

def fingers(device, widest):
    """Fingers drawn: each schematic finger is split into equal parts no wider than the row's limit (um)."""
    return device.ng * max(1, math.ceil(device.w / device.ng / widest - 1e-9))


def resistor_parameters(device):
    width, length = snap(device.w), snap(device.l)
    for drawn, wanted, what in ((width, device.w * 1000, "width"), (length, device.l * 1000, "length")):
        if abs(drawn - wanted) > 0.005 * wanted:
            raise LayoutError(f"X{device.name}: the {what} {wanted / 1000:g} um is off the {GRID} nm grid by more than 0.5%")
    # The substrate ties come from the cell's own ptap ring, and the columns bring their own vias.
    return f"w {um(width)} l {um(length)} m 1 nx 1 bar 0 guard 0 vias 0 doports 0"


def parameters(device, side, widest):
    if side == "resistors":
        return resistor_parameters(device)
    count = fingers(device, widest)
    finger = snap(device.w / count)
    length = snap(device.l)
    for drawn, wanted, what in ((finger * count, device.w * 1000, "width"), (length, device.l * 1000, "length")):
        if abs(drawn - wanted) > 0.005 * wanted:
            raise LayoutError(f"X{device.name}: the {what} {wanted / 1000:g} um is off the {GRID} nm grid by more than 0.5%")
    # The device cells carry no labels (doports 0), so only the top cell's labels name ports.
    top = 1 if side == "lower" else 0
    return (f"w {um(finger)} l {um(length)} nf {count} m 1 topc {top} botc {1 - top} guard 0 "
            "viasrc 0 viadrn 0 viagate 0 doports 0")


def device_lines(rows, plan, places=None):
    lines = []
    for side, devices in rows.items():
        for device in devices:
            x, y = places[device.name] if places else (0, 0)
            lines.append(f"device {device.name} {device.model} {{{parameters(device, side, plan.finger.get(side))}}} {um(x)} {um(y)}")
    return lines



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



@dataclass
class ResistorPrint:
    heads: list  # (left, bottom, right, top) of the contact of each end, bottom end first
    body: tuple
    poly: tuple
    metal: tuple


def resistor_footprint(path, device):
    layers = read_mag(path)
    heads = sorted(layers.get("polycont", []), key=lambda rect: rect[1])
    bodies = layers.get("ppolyres", [])
    if len(heads) != 2 or not bodies:
        raise LayoutError(f"{path}: X{device.name} was drawn with {len(heads)} end contacts and {len(bodies)} body "
                          "pieces, not 2 and at least 1")
    poly = [rect for name in ("poly", "polycont", "ppolyres") for rect in layers.get(name, [])]
    return ResistorPrint(heads=heads, body=bounds(bodies), poly=bounds(poly),
                         metal=bounds(layers.get("metal1", []) + heads))
