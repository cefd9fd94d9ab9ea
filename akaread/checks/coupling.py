import math
from dataclasses import dataclass
from pathlib import Path

from akaread import BUILD
from akaread.checks import CheckError
from akaread.layout import logical_lines, spice_value

EXTRACTED = BUILD / "signoff" / "readpath" / "netlists" / "csa_slice.spice"
TARGETS = ("x", "y")
# Each net on the X side and the net that plays its part on the Y side. The shared source of the mirror
# group (msrc) has no twin: it feeds the cell diode and both copies, so it must load X and Y alike.
TWINS = {"xbuf": "ybuf", "out": "outb", "xdrn": "ydrn", "gcell": "vpref"}
# Supplies and bias lines, which hold still during a read: the clamp gate, the bitline hold level, the
# reference diode line and the source of the always-on reference finger. Their rows are printed, not judged.
STATIC = ("vdd", "vss", "vclamp", "vbl", "vpref", "refsrc")
RELATIVE = 0.10
ABSOLUTE = 0.05e-15  # F
TOTAL_RELATIVE = 0.05  # X and Y totals; their difference reads as offset


@dataclass
class Row:
    net: str
    partner: str  # the net whose coupling onto Y is compared with this net's coupling onto X
    onto_x: float
    onto_y: float  # coupling of the partner onto Y
    judged: bool = True  # False for a supply or bias line, which is printed only

    @property
    def difference(self):
        return self.onto_x - self.onto_y

    @property
    def limit(self):
        return max(RELATIVE * max(abs(self.onto_x), abs(self.onto_y)), ABSOLUTE)

    @property
    def excess(self):
        return abs(self.difference) - self.limit

    @property
    def passed(self):
        return not self.judged or self.excess <= 0


def base_net(name):
    """Net of one piece of an extracted net: Magic names the pieces NET__something."""
    return name.split("__", 1)[0].lower()


def read_couplings(path=EXTRACTED):
    """{(net, net): farads} summed over every capacitor between two different nets of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run signoff first, which extracts the slice")
    couplings = {}
    found_subckt = False
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            found_subckt = True
            continue
        if lowered.startswith((".ends", ".end")) or line[0] in "XxRr":
            continue
        if line[0] not in "Cc":
            raise CheckError(f"{where}: cannot parse '{line}'")
        fields = line.split()
        if len(fields) != 4:
            raise CheckError(f"{where}: expected 'CNAME net net value', got '{line}'")
        try:
            value = spice_value(fields[3])
        except ValueError:
            raise CheckError(f"{where}: '{fields[3]}' is not a capacitance") from None
        if not math.isfinite(value) or value < 0:
            raise CheckError(f"{where}: '{fields[3]}' is not a capacitance")
        first, second = base_net(fields[1]), base_net(fields[2])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + value
    if not found_subckt:
        raise CheckError(f"{path} holds no .subckt")
    if not couplings:
        raise CheckError(f"{path} holds no coupling capacitor")
    return couplings


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def balance(couplings, targets=TARGETS, twins=TWINS, static=STATIC):
    """One row per switching net: its coupling onto X against its twin's (or its own) coupling onto Y.

    A twin stands in only while it switches too. The charge that a net puts on X and Y is its own step times
    its own coupling to each, so a switching net whose twin is a static line (the cell diode's gate, whose
    twin is the held reference line) must load X and Y alike by itself."""
    x, y = targets
    nets = {net for pair in couplings for net in pair}
    missing = [net for net in targets if net not in nets]
    if missing:
        raise CheckError(f"no coupling onto {', '.join(missing)} in the netlist")
    partner = dict(twins)
    partner.update({b: a for a, b in twins.items()})
    rows = []
    for net in sorted(nets - set(targets)):
        other = partner.get(net, net)
        if other in static and net not in static:
            other = net
        rows.append(Row(net, other, coupling(couplings, net, x), coupling(couplings, other, y), net not in static))
    return rows


def worst(rows):
    judged = [row for row in rows if row.judged]
    return max(judged, key=lambda row: row.excess) if judged else None


def report(rows):
    lines = [f"{'net':10} {'twin':10} {'onto X (fF)':>12} {'onto Y (fF)':>12} {'diff (fF)':>10} {'limit':>7}  result"]
    for row in sorted(rows, key=lambda row: (not row.judged, -row.excess)):
        result = "static" if not row.judged else "pass" if row.passed else "FAIL"
        lines.append(
            f"{row.net:10} {row.partner:10} {row.onto_x * 1e15:12.3f} {row.onto_y * 1e15:12.3f}"
            f" {row.difference * 1e15:10.3f} {row.limit * 1e15:7.3f}  {result}"
        )
    return "\n".join(lines)


@dataclass
class Totals:
    onto_x: float
    onto_y: float

    @property
    def difference(self):
        """Relative difference of the two totals, against the larger."""
        return abs(self.onto_x - self.onto_y) / max(self.onto_x, self.onto_y)

    @property
    def passed(self):
        return self.difference <= TOTAL_RELATIVE


def totals(couplings, targets=TARGETS):
    """Whole capacitance on X and on Y: every capacitor with one end on the net, to any other net."""
    x, y = targets
    found = [sum(value for pair, value in couplings.items() if net in pair) for net in (x, y)]
    if not all(found):
        raise CheckError(f"no capacitance on {', '.join(net for net, value in zip(targets, found) if not value)}")
    return Totals(*found)

