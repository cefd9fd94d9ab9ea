import math
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from akaread.checks.gds import drawn, region

# RPPD AND EXTBLOCK

# Layers that make a PolyRes marker some other device in the kit's LVS (its polyres_exclude)
RPPD_EXCLUDE = ("Activ", "PWell.block", "nSD.block", "nBuLay", "ThickGateOx", "TRANS", "EmWind", "EmWiHV",
                "Activ.mask", "Recog.diode", "Recog.esd", "IND", "IND.pin", "Substrate")


@dataclass
class Body:
    box: kdb.DBox  # um
    area: float  # um2
    uncovered: float  # um2 outside EXTBlock


@dataclass
class Cover:
    bodies: list

    @property
    def uncovered(self):
        return sorted((body for body in self.bodies if body.uncovered > 0), key=lambda body: -body.uncovered)

    @property
    def passed(self):
        return not self.uncovered


def rppd_bodies(layout, cell):
    """Merged rppd bodies, derived as in the kit's res_derivations.lvs.

    The kit's marker is PolyRes and EXTBlock, so a body without EXTBlock is no resistor at all to LVS.
    EXTBlock is left out here, so such a body is still found and reported.
    """
    def optional(name):
        return region(layout, cell, name, required=False)

    gatpoly = drawn(layout, cell, "GatPoly")
    exclude = kdb.Region()
    for name in RPPD_EXCLUDE:
        exclude += optional(name)

    marker = optional("PolyRes").interacting(gatpoly) - exclude
    bodies = marker & optional("pSD") & optional("SalBlock")
    bodies = bodies - optional("nSD.block") - optional("nSD")
    bodies.merge()
    return bodies


def extblock_cover(layout, cell):
    """Every rppd body with its area outside EXTBlock."""
    extblock = region(layout, cell, "EXTBlock", required=False)
    scale = layout.dbu
    bodies = []
    for polygon in rppd_bodies(layout, cell).each():
        body = kdb.Region(polygon)
        bodies.append(Body(polygon.bbox().to_dtype(scale), body.area() * scale**2,
                           (body - extblock).area() * scale**2))
    return Cover(bodies)


# LU.B SUBSTRATE TIES

LATCHUP_LIMIT = 20.0  # um, LU.b
GRID = 0.05  # um, sampling step over N+ active


@dataclass
class Latchup:
    distance: float | None  # um, None without N+ active, inf without a substrate tie
    where: kdb.DPoint | None  # um, the sampled point of N+ active farthest from a tie
    step: float  # um
    limit: float = LATCHUP_LIMIT

    @property
    def error(self):
        """How far the sampled figure can fall short of the true one.

        Every point of N+ active lies within about this distance of a sample, and the distance to a tie
        changes no faster than the point moves, so the error is counted against the limit.
        """
        return self.step / math.sqrt(2)

    @property
    def passed(self):
        return self.distance is None or self.distance + self.error <= self.limit


def pwell(layout, cell):
    """The kit's pwell: the whole cell outside NWell, PWell.block and the rim of DigiSub."""
    chip = kdb.Region(cell.bbox())
    digisub = region(layout, cell, "DigiSub", required=False)
    rim = digisub - digisub.sized(-1)
    block = region(layout, cell, "PWell.block", required=False)
    return chip - block - region(layout, cell, "NWell", required=False) - rim


def nplus_and_ties(layout, cell):
    """N+ active in pwell (the kit's nact_fet) and the substrate ties (its ptap, P+ active in pwell)."""
    activ = drawn(layout, cell, "Activ")
    psd = region(layout, cell, "pSD", required=False)
    well = pwell(layout, cell)
    nplus = (activ - psd - region(layout, cell, "nSD.block", required=False)) & well
    ties = activ & psd & well
    return nplus, ties


def sample_points(polygons, step):
    """Sample points (dbu) of the polygons: a grid of pitch step over their area, every vertex and points
    at most step apart along every edge."""
    found = []
    for polygon in polygons:
        for edge in polygon.each_edge():
            count = max(1, math.ceil(edge.length() / step))
            fraction = np.linspace(0.0, 1.0, count + 1)
            found.append(np.column_stack((edge.p1.x + fraction * (edge.p2.x - edge.p1.x),
                                          edge.p1.y + fraction * (edge.p2.y - edge.p1.y))))

        for trapezoid in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in trapezoid.each_point()]
            bottom = min(y for _, y in points)
            top = max(y for _, y in points)
            if top == bottom:
                continue
            low = [x for x, y in points if y == bottom]
            high = [x for x, y in points if y == top]
            rows = np.arange(math.ceil(bottom / step), math.floor(top / step) + 1) * step
            for y in rows:
                fraction = (y - bottom) / (top - bottom)
                left = min(low) + fraction * (min(high) - min(low))
                right = max(low) + fraction * (max(high) - max(low))
                columns = np.arange(math.ceil(left / step), math.floor(right / step) + 1) * step
                found.append(np.column_stack((columns, np.full(len(columns), y))))
    return np.concatenate(found) if found else np.zeros((0, 2))


def nearest(points, segments):
    """Distance of every point to the nearest segment (x1, y1, x2, y2)."""
    start = segments[:, :2]
    along = segments[:, 2:] - start
    squared = np.maximum((along**2).sum(axis=1), 1e-12)
    chunk = max(1, 4_000_000 // len(segments))
    distances = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :] - start[None, :, :]
        fraction = np.clip((block * along[None, :, :]).sum(axis=2) / squared[None, :], 0.0, 1.0)
        offset = block - fraction[:, :, None] * along[None, :, :]
        distances[first:first + chunk] = np.sqrt((offset**2).sum(axis=2)).min(axis=1)
    return distances


def latchup(layout, cell, step=GRID):
    """Largest distance from any part of N+ active in pwell to the nearest substrate tie (LU.b)."""
    nplus, ties = nplus_and_ties(layout, cell)
    scale = layout.dbu
    if nplus.is_empty():
        return Latchup(None, None, step)
    if ties.is_empty():
        return Latchup(math.inf, nplus.bbox().center().to_dtype(scale), step)

    points = sample_points(nplus.each(), step / scale)
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)
    distances = nearest(points, segments)
    worst = int(np.argmax(distances))
    x, y = points[worst]
    return Latchup(float(distances[worst]) * scale, kdb.DPoint(x * scale, y * scale), step)


# WIDE-LINE SPACING

@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float  # um, one line must be wider than this
    run: float  # um, over a parallel run longer than this
    space: float  # um
    exclude: str | None = None  # layer taken out of the wide lines


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for number in range(2, 6) for rule in (
        WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    )),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"),
)
SEARCH = 1.0  # um past the rule in which the nearest neighbour of a wide line is still measured


@dataclass
class Spacing:
    rule: WideRule
    present: bool  # the layer holds shapes
    wide: int  # wide pieces found
    margin: float | None  # um, smallest space less the rule, None when no pair lies within the search
    pair: kdb.DBox | None  # um, around the two facing edges of the worst pair

    @property
    def passed(self):
        return self.margin is None or self.margin >= 0


def wide_spacing(layout, cell, rule, required=False, search=SEARCH):
    """Smallest margin of a wide-line spacing rule.

    As in the kit's deck, the parts of a layer wider than the rule width are kept (shrunk and grown by half
    of it) and the whole layer is checked against them with a floor on the projected run. The deck uses
    Euclidian metrics, and projection metrics are used here, so the run is the overlap of the facing edges.
    """
    metal = drawn(layout, cell, rule.layer) if required else region(layout, cell, rule.layer, required=False)
    if metal.is_empty():
        return Spacing(rule, False, 0, None, None)

    scale = layout.dbu
    half = round(rule.width / 2 / scale)
    target = metal - region(layout, cell, rule.exclude, required=False) if rule.exclude else metal
    wide = target.sized(-half).sized(half)
    if wide.is_empty():
        return Spacing(rule, True, 0, None, None)

    space = round(rule.space / scale)
    reach = space + round(search / scale)
    run = round(rule.run / scale) + 1
    pairs = metal.separation_check(wide, reach, False, kdb.Region.Projection, None, run, None)

    # An edge drawn on both inputs shields itself, so a wide line facing another wide line gives no pair
    # above. Such pairs are taken from a space check of the wide lines alone. The deck's own sep has the
    # same blind spot (seen with KLayout 0.30.8 on two 10.1 um Metal1 squares 0.59 um apart).
    pairs += wide.space_check(reach, False, kdb.Region.Projection, None, run, None)

    found = [(pair.distance(), pair.bbox().left, pair.bbox().bottom, pair) for pair in pairs.each()]
    if not found:
        return Spacing(rule, True, wide.count(), None, None)
    distance, _, _, pair = min(found, key=lambda item: item[:3])
    return Spacing(rule, True, wide.count(), (distance - space) * scale, pair.bbox().to_dtype(scale))


def wide_spacings(layout, cell, rules=WIDE_RULES, required=("Metal1",)):
    return [wide_spacing(layout, cell, rule, rule.layer in required) for rule in rules]
