import math

class LayoutError(RuntimeError):
    pass


# RULES (nm)
GRID = 5
LAMBDA = 10  # the kit's lambda in Magic
CUT = 200  # via box in Magic; it writes a 190 nm cut
WIRE = 200  # Metal2 to Metal4
HALF_VIA = 145  # via centre to the end of the metal above or below it
STRAP = 760  # shortest 200 nm wide strap that meets the minimum metal area
PAD_LONG, PAD_SHORT = 290, 210  # Metal1 around a Via1
PAD_AREA = 320  # height of a 290 nm wide Metal1 pad that meets the minimum area
METAL_AREA = 90000  # least Metal1 area (nm2)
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


# RESISTORS
# SalBlock runs 200 nm past the sides of an rppd's poly, and pSD and EXTBlock 180 nm past all of it. EXTBlock
# and pSD keep 310 nm from unrelated pSD (EXTB.c, pSD.b), and Magic grows the ptap ring's pSD by 30 nm.
RES_MARGIN = 550  # rppd poly to another device's diffusion or poly, or to the inner edge of the ptap ring
RES_GAP = 820  # rppd poly to the next resistor's poly, for 420 nm between their SalBlocks (Sal.b)
EXTBLOCK_OVER_POLY = 180  # Rppd.d

END_MARGIN = 600  # centre tracks run this far past the last column they cover, clear of their end fringe


def snap(value_um):
    return round(value_um * 1000 / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}"

