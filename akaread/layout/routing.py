from dataclasses import dataclass, field

from akaread.layout.devices import bounds
from akaread.layout.rules import *  # noqa: F403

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
    if not centre:
        return pack(spans, weights), None, []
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


def pack(spans, weights):
    """{net: row} for a block without centre tracks: heavier nets first, each in the lowest row that it fits."""
    rows, levels = {}, []
    for net in sorted(spans, key=lambda net: (-weights.get(net, 0), spans[net], net)):
        level = next((index for index, taken in enumerate(levels)
                      if all(not overlaps(spans[net], other) for other in taken)), len(levels))
        if level == len(levels):
            levels.append([])
        levels[level].append(spans[net])
        rows[net] = level
    return rows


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

