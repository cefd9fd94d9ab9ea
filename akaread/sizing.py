import json
import math
import time
import tomllib
from pathlib import Path

from akaread import BUILD, ROOT, column, estimate, kit, ngspice, render, results, sizes, tables

SPEC = ROOT / "specs" / "readpath.toml"
COLUMN = ROOT / "specs" / "column.toml"
OUT = BUILD / "sizing" / "csa_slice.json"
RUNS = BUILD / "runs" / "sizing"

# RULES
UNIT = {"w": 2.0, "l": 0.5}  # one finger of every mirror device (um)
CELL_UNITS = 4  # fingers of P_CELL
COPY_RATIO = 0.5  # k; no preamplifier divides the latch offset, so k stays at 1/2 or above
FINGER_UNITS = (1, 2, 4)  # fingers of the reference finger, so the share of I_REF is 1/4, 1/2 or 1
SWITCH = {"w": 1.0, "l": 0.13}  # PMOS switch width per mirror finger of its leg
SWITCH_FINGER = 2.0  # widest switch finger, as wide as the PMOS row draws
CLAMP_L = 0.25
CLAMP_WIDTHS = (5.0, 10.0, 20.0)
LOOP_OFFSET = 0.0  # V; the benches' replica is a diode fed by a copied current, with no amplifier in its loop
NMOS_FINGER = 1.0  # widest finger that the NMOS row draws (um)
LATCH_L = 0.25
LATCH_WIDTHS = (1.0, 2.0, 3.0, 4.0)
TAIL_RATIO = 2.0  # tail width over the width of one latch device
INTEGRATIONS = (0.25, 0.3, 0.4, 0.5)  # ns
COLUMN_SLICES = 8  # slices on one VPREF line
RAIL_OHM = 1.0  # supply rail between neighbouring slices
GAIN_PER_MV = 0.25e-6  # copy current per mV of local supply at I_REF (A/mV), the copy's gm at about 26 uA
# Extracted wiring on X: 13.8 fF to other nets and 7.4 fF to Y, in the sign-off run after the rerouting of X
# and Y. Estimates with the allowance stand for the extracted slice.
WIRING_X = 13.8e-15
WIRING_XY = 7.4e-15
# Extracted wiring on the two gate lines in the same run: VPREF 9.1 fF, gcell 14.8 fF (clampsrc the largest part).
WIRING_VPREF = 9.1e-15
WIRING_GCELL = 14.8e-15
WIRE_BL = 20e-15  # bench bitline wire
DRAIN_PER_UM = 1.0e-15  # junction and overlap of a drain, per um of width
CROWBAR = 1.3  # switching energy over C V^2, for the short-circuit current of finite edges
CYCLE_NS = 5.0
LOAD = 5e-15  # bench load on each output
SLOW_COLD = "ss_m40"  # crossing that the headroom check adds to the locked corners
# Highest level of X or Y when SAE rises, at ff_m40 with an LRS cell: below the first buffers' threshold, so
# that both outputs stay low until the latch decides.
PEAK_AT_SAE = 0.45  # V
# Settle sweep of the extracted slice at ss_125, PRE moved from 2.06 ns to 3.4 ns after EN: the copied error
# decayed with a time constant of about 0.58 ns against 0.71 ns modelled for VPREF with its wiring, and
# extrapolated back to the end of the bitline step it started near 1.6 copy currents, since the copy
# switches kick the gate lines as they close. The two fits stand for those two measured figures.
TAU_FIT = 0.81  # measured over modelled time constant of the slower gate line
SETTLE_EXTRA = 0.45  # log of the start error in copy currents (ln 1.6)


class SizingError(ValueError):
    pass


# SPECIFICATION
TARGET_KEYS = ("offset_sigma_ua", "offset_mean_ua", "energy_pj", "delay_ns", "clamp_error_mv", "headroom_mv",
               "area_um2", "regeneration_ps", "settle_error_ua")
# Locked row of the specification that bounds each target, and how the target is measured against it.
LIMITED = {
    "delay_ns": ("sense_delay", "max", 1.0),
    "energy_pj": ("energy_per_read", "max", 1.0),
    "area_um2": ("slice_area", "max", 1.0),
    "clamp_error_mv": ("bitline_clamp", "span", 1e-3),
    "offset_sigma_ua": ("offset_3sigma", "max", 3.0),
}


def number(table, key, where):
    if key not in table:
        raise SizingError(f"{where} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {key} = {value!r} is not a positive number")
    return float(value)


def load_spec(path=SPEC, limits=kit.LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    spec = {key: number(table, key, path) for key in ("vdd", "vbl", "window_ua")}
    pairs = table.get("pairs_ua")
    if not isinstance(pairs, list) or not pairs:
        raise SizingError(f"{path} has no pairs_ua list")
    spec["pairs"] = []
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != 2:
            raise SizingError(f"{path}: pair {pair!r} is not [LRS, HRS]")
        lrs, hrs = (number({"current": value}, "current", path) for value in pair)
        if abs(lrs - hrs - spec["window_ua"]) > 1e-6:
            raise SizingError(f"{path}: pair {pair} does not keep the {spec['window_ua']:g} uA window")
        spec["pairs"].append((lrs, hrs))
    targets = table.get("target")
    if not isinstance(targets, dict):
        raise SizingError(f"{path} has no [target] table")
    unknown = set(targets) - set(TARGET_KEYS)
    if unknown:
        raise SizingError(f"{path}: unknown target {', '.join(sorted(unknown))}")
    spec["target"] = {key: number(targets, key, f"{path} [target]") for key in TARGET_KEYS}
    spec["open"] = table.get("open", {})
    if not isinstance(spec["open"], dict):
        raise SizingError(f"{path}: open is not a table")
    for key, reason in spec["open"].items():
        if key not in TARGET_KEYS:
            raise SizingError(f"{path}: [open] names unknown target {key}")
        if not isinstance(reason, str) or not reason.strip():
            raise SizingError(f"{path}: [open] {key} needs a written reason")
    check_against_limits(spec["target"], limits)
    return spec


def locked_rows(limits=kit.LIMITS):
    with open(limits, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


def check_against_limits(target, limits=kit.LIMITS):
    """A target that the locked limit of its row does not allow is refused."""
    rows = locked_rows(limits)
    for key, (row_name, kind, scale) in LIMITED.items():
        row = rows.get(row_name)
        if row is None:
            raise SizingError(f"the locked table has no row {row_name} for the target {key}")
        if kind == "max":
            bound = row["max"]
        else:
            bound = (row["max"] - row["min"]) / 2
        if target[key] * scale > bound * (1 + 1e-9):
            raise SizingError(f"target {key} = {target[key]:g} is past the {row_name} limit of {bound / scale:.6g}")


# DEVICES
def table(kind, corner):
    return tables.load_corner(kind, corner)


def gate_capacitance(kind, corner, width, length):
    """Gate capacitance (F) of a device of W and L (um) in strong inversion, from gm/(2 pi fT) of the table."""
    curves = table(kind, corner)
    grid = min(curves.lengths, key=lambda grid: abs(math.log(grid / length)))
    curve = curves.curves[grid]
    gm = curve["gm_id"][-1] * curve["id_w"][-1] * curves.width
    cgg = gm / (2 * math.pi * curve["ft"][-1])
    return cgg * (width / curves.width) * (length / grid)


def switch_resistance(kind, corner, width, length=SWITCH["l"]):
    """On-resistance (ohm) of a switch with its gate at the full supply, from the top of the table."""
    curves = table(kind, corner)
    grid = min(curves.lengths, key=lambda grid: abs(math.log(grid / length)))
    curve = curves.curves[grid]
    # Square law: in deep triode R = 1/(k (VGS - VT)) = VDSAT / (2 ID,sat).
    return curve["vdsat"][-1] / (2 * curve["id_w"][-1] * width) * (length / grid)


def relative_sigma(kind, area, gm_id, fits):
    """One device's current error sigma (dI/I) at a gm/ID, from the pair coefficients of the Pelgrom fit."""
    fit = fits[kind]
    vt = fit["a_vt"] / math.sqrt(2 * area)
    beta = fit["a_beta"] / math.sqrt(2 * area)
    return math.hypot(gm_id * vt, beta)


def fingers_for(width, widest):
    return max(1, math.ceil(width / widest - 1e-9))


# COLUMN
def column_cells(spec, pair, runs, corners):
    """rppd lengths for the pair and the clamp's replica at tt_27, and their currents at every corner (A)."""
    lrs, hrs = (value * 1e-6 for value in pair)
    replica = math.sqrt(lrs * hrs)
    typical = corners["tt_27"]
    cells, _ = column.trim(typical, [lrs, hrs], runs / "cells", spec["vbl"])
    rails, _ = column.trim(typical, [replica], runs / "replica", spec["vbl"], access=None)
    lengths = {"lrs_l": cells[0], "hrs_l": cells[1], "replica_l": rails[0]}
    currents = {}
    for name, corner in corners.items():
        found = column.currents(corner, [cells[0], cells[1]], runs / f"cells_{name}", spec["vbl"])
        rail = column.currents(corner, [rails[0]], runs / f"replica_{name}", spec["vbl"], access=None)
        currents[name] = {"lrs": found[0], "hrs": found[1], "replica": rail[0]}
    return lengths, currents


def centre_reference(spec, lengths, currents, clamp, runs, corners):
    """I_REF centred on the window that the two cells give at their clamped bitline levels at tt_27.

    Adds the reference rppd length to lengths and I_REF at every corner to currents, and returns the
    centring: both cells' currents at their levels and the centre (A)."""
    levels = clamp["levels"]["tt_27"]
    typical = corners["tt_27"]
    lrs = column.currents(typical, [lengths["lrs_l"]], runs / "lrs_at_level", levels["lrs_v"])[0]
    hrs = column.currents(typical, [lengths["hrs_l"]], runs / "hrs_at_level", levels["hrs_v"])[0]
    centre = (lrs + hrs) / 2
    reference, _ = column.trim(typical, [centre], runs / "reference", spec["vbl"], access=None)
    lengths["ref_l"] = reference[0]
    for name, corner in corners.items():
        currents[name]["ref"] = column.currents(corner, reference, runs / f"reference_{name}", spec["vbl"], access=None)[0]
    return {"lrs_at_level": lrs, "hrs_at_level": hrs, "centre": centre}


# CLAMP
def follower_bitline(corner, width, current_at_vbl, replica_current, vbl):
    """Bitline level of a follower clamp over a resistive cell, against its replica at vbl."""
    nmos = table("nmos", corner)
    gate = vbl + nmos.bias(CLAMP_L, width, replica_current)["vgs"]
    level = vbl
    for _ in range(30):
        current = current_at_vbl * level / vbl
        new = gate - nmos.bias(CLAMP_L, width, current)["vgs"]
        if abs(new - level) < 1e-6:
            return new
        level = 0.5 * (level + new)
    raise SizingError(f"the clamp level at {corner['name']} did not converge")


def clamp_levels(corner, clamps, lengths, folder, vbl):
    """Bitline levels (V) that each clamp gives over the LRS and HRS cells, from a DC operating point of the
    stack (read switch, P_CELL, clamp, bitline switch, access device, rppd) against a diode replica at vbl.

    Each clamp's drain sits where P_CELL puts it, so the drain-voltage difference to the replica is in the levels."""
    stack = device_sizes(FINGER_UNITS[0], clamps[0], LATCH_WIDTHS[0])
    deck = render.render("sizing/clamp_op.sp.j2", header=kit.corner_header(corner), vbl=vbl, clamps=clamps,
                         cells=[("lrs", lengths["lrs_l"]), ("hrs", lengths["hrs_l"])], replica_l=lengths["replica_l"],
                         read=stack["MP_READ"], cell=stack["MP_CELL"], bitline_switch=stack["MN_BL_SW"],
                         access_w=column.ACCESS["w"], access_l=column.ACCESS["l"], rppd_w=column.RPPD_W)
    names = [f"level{index}_{state}" for index in range(len(clamps)) for state in ("lrs", "hrs")]
    figures = results.parse_figures(ngspice.run_deck(deck, folder, name="clamp"), names)
    return [{"lrs_v": figures[f"level{index}_lrs"][0], "hrs_v": figures[f"level{index}_hrs"][0]}
            for index in range(len(clamps))]


def clamp_options(spec, lengths, corners, fits, runs):
    """Every clamp width with its bitline error: the largest distance from vbl over corners and states, plus
    3 sigma of replica and clamp mismatch, plus the replica loop's offset."""
    vbl = spec["vbl"]
    clamps = [{"w": width, "l": CLAMP_L, "ng": fingers_for(width, NMOS_FINGER)} for width in CLAMP_WIDTHS]
    levels = {name: clamp_levels(corner, clamps, lengths, runs / f"clamp_{name}", vbl) for name, corner in corners.items()}
    options = []
    for index, clamp in enumerate(clamps):
        mismatch = fits["nmos"]["a_vt"] / math.sqrt(clamp["w"] * clamp["l"])
        found = {name: levels[name][index] for name in corners}
        distances = {f"{name} {state}": abs(row[f"{state}_v"] - vbl) for name, row in found.items() for state in ("lrs", "hrs")}
        worst = greatest(distances)
        error = distances[worst] + 3 * mismatch + LOOP_OFFSET
        area = slice_area(device_sizes(FINGER_UNITS[0], clamp, LATCH_WIDTHS[0]))
        options.append(dict(clamp, levels=found, worst=worst, spread_mv=distances[worst] * 1e3, mismatch_3sigma_mv=3e3 * mismatch,
                            loop_offset_mv=LOOP_OFFSET * 1e3, error_mv=error * 1e3, least_area_um2=area))
    return options


# MIRROR AND HEADROOM
def headroom(spec, corner, current, bitline, clamp):
    """Voltage left in the stack read switch, P_CELL, clamp, bitline switch and bitline (V)."""
    vsg = table("pmos", corner).bias(UNIT["l"], CELL_UNITS * UNIT["w"], current)["vgs"]
    vdsat = table("nmos", corner).bias(CLAMP_L, clamp["w"], current)["vdsat"]
    # The read switch carries the copies' current too, taken here as k times the cell current on each side.
    copy_units = round(CELL_UNITS * COPY_RATIO)
    read = current * (1 + 2 * COPY_RATIO) * switch_resistance("pmos", corner, (CELL_UNITS + 2 * copy_units) * SWITCH["w"])
    bitline_switch = current * switch_resistance("nmos", corner, CELL_UNITS * SWITCH["w"])
    return spec["vdd"] - (bitline + bitline_switch + vdsat + vsg + read)


# MIRRORING WINDOW
def mirroring_window(corners, currents):
    """Gate-voltage separation of I_LRS and I_HRS at a diode-connected PMOS and NMOS of the P_CELL size."""
    found = {}
    width = CELL_UNITS * UNIT["w"]
    for name, corner in corners.items():
        row = {}
        for kind in ("pmos", "nmos"):
            curves = table(kind, corner)
            high = curves.bias(UNIT["l"], width, currents[name]["lrs"])["vgs"]
            low = curves.bias(UNIT["l"], width, currents[name]["hrs"])["vgs"]
            row[f"{kind}_mv"] = (high - low) * 1e3
        found[name] = row
    return found


# DEVICE SIZES
def device_sizes(finger_units, clamp, latch_w):
    """Every device of csa_slice, from the unit counts, the clamp and the latch width."""
    copy_units = round(CELL_UNITS * COPY_RATIO)

    def mirror(units):
        return {"w": units * UNIT["w"], "l": UNIT["l"], "ng": units}

    def switch(units):
        width = units * SWITCH["w"]
        return {"w": width, "l": SWITCH["l"], "ng": fingers_for(width, SWITCH_FINGER)}

    def plain(w, l=0.13, ng=1):
        return {"w": w, "l": l, "ng": ng}

    clamp_fingers = fingers_for(clamp["w"], NMOS_FINGER)
    sizes = {
        "MP_CELL": mirror(CELL_UNITS),
        "MP_CELL_COPY": mirror(copy_units),
        "MP_REF": mirror(finger_units),
        "MP_REF_COPY": mirror(copy_units),
        # The cell diode and both copies share the read switch, so at the trip it carries as much current per
        # um as the reference finger's switch.
        "MP_READ": switch(CELL_UNITS + 2 * copy_units),
        "MP_REF_SW": switch(finger_units),
        "MP_DUMMY_L": mirror(1),
        "MP_DUMMY_R": mirror(1),
        "MP_DRAIN_X": switch(copy_units),
        "MP_DRAIN_Y": switch(copy_units),
        "MN_CLAMP": {"w": clamp["w"], "l": clamp["l"], "ng": clamp_fingers},
        # The bitline switch carries the cell current, so it is drawn in NMOS fingers as wide as the read switch's.
        "MN_BL_SW": {"w": CELL_UNITS * SWITCH["w"], "l": SWITCH["l"], "ng": fingers_for(CELL_UNITS * SWITCH["w"], NMOS_FINGER)},
        "MN_BL_HOLD": plain(1.0),
        "MP_TIE": plain(0.5),
        "MN_TIE": plain(1.0),
        "MP_EN_INV": plain(2.0),
        "MN_EN_INV": plain(1.0),
        "MN_RST_X": plain(0.5),
        "MN_RST_Y": plain(0.5),
        "MN_EQ": plain(0.5),
        "MN_LAT_X": plain(latch_w, LATCH_L, fingers_for(latch_w, NMOS_FINGER)),
        "MN_LAT_Y": plain(latch_w, LATCH_L, fingers_for(latch_w, NMOS_FINGER)),
        "MN_TAIL": plain(TAIL_RATIO * latch_w, 0.13, fingers_for(TAIL_RATIO * latch_w, NMOS_FINGER)),
        "MP_LAT_X": plain(latch_w, LATCH_L),
        "MP_LAT_Y": plain(latch_w, LATCH_L),
        "MP_TAIL": plain(TAIL_RATIO * latch_w),
        "MP_SAE_INV": plain(2.0),
        "MN_SAE_INV": plain(1.0),
        "MP_BUF_X1": plain(1.0),
        "MN_BUF_X1": plain(1.0),
        "MP_BUF_X2": plain(2.0),
        "MN_BUF_X2": plain(1.0),
        "MP_BUF_Y1": plain(1.0),
        "MN_BUF_Y1": plain(1.0),
        "MP_BUF_Y2": plain(2.0),
        "MN_BUF_Y2": plain(1.0),
    }
    return sizes


# AREA
# A device of n fingers of length L spans about ROW_BASE + n (ROW_FINGER + L) of its row, and devices on
# separate diffusions sit ROW_GAP apart on average. Fitted to the rows of the first layout drawn from the engine's sizes.
ROW_BASE, ROW_FINGER, ROW_GAP = 0.30, 0.38, 0.21  # um; the gap is the diffusion spacing
ROW_INSET = 0.9  # um, cell edge to the first device on each side
CELL_HEIGHT = 6.4  # um, both rows, rings and tracks
UPPER_FINGER = 2.0  # widest finger that the PMOS row draws (um)


# Group devices whose units share msrc, so that neighbouring units of them share one diffusion.
SHARED_SOURCE = ("MP_CELL", "MP_CELL_COPY", "MP_REF_COPY")


def plan_groups():
    """The common-centroid groups of the slice's placement plan, which the layout draws."""
    from akaread.layout import plan as plans
    from akaread.layout.rules import LayoutError

    try:
        return plans.for_cell("csa_slice").groups
    except LayoutError as error:
        raise SizingError(str(error)) from None


def group_counts(device, group):
    missing = [name for name in group.outward + group.dummies if name not in device]
    if missing:
        raise SizingError(f"group {group.name}: the sizes have no {', '.join(missing)}")
    return {name: device[name]["ng"] for name in group.outward}


def group_islands(device, group):
    """Diffusions of a group, each as its number of unit fingers, in the layout's arrangement."""
    from akaread.layout.plan import arrangement
    from akaread.layout.rules import LayoutError

    try:
        order = arrangement(group, group_counts(device, group))
    except LayoutError as error:
        raise SizingError(str(error)) from None
    islands = [[order[0]]]
    for previous, unit in zip(order, order[1:]):
        joined = unit != "DUMMY" and (unit == previous or {unit, previous} <= set(SHARED_SOURCE))
        if joined:
            islands[-1].append(unit)
        else:
            islands.append([unit])
    return [len(island) for island in islands]


def slice_area(device):
    """Estimated bounding box of the slice (um2), from the longer of its two rows. The mirror group is
    counted as the diffusions that the layout draws it in."""
    rows = {"pmos": [], "nmos": []}
    groups = plan_groups()
    grouped = {name for group in groups for name in group.outward + group.dummies}
    for name, size in device.items():
        if name in grouped:
            continue
        kind = "pmos" if name.startswith("MP") else "nmos"
        widest = UPPER_FINGER if kind == "pmos" else NMOS_FINGER
        fingers = size["ng"] * fingers_for(size["w"] / size["ng"], widest)
        rows[kind].append(ROW_BASE + fingers * (ROW_FINGER + size["l"]))
    for group in groups:
        unit_l = device[group.outward[0]]["l"]
        rows["pmos"] += [ROW_BASE + count * (ROW_FINGER + unit_l) for count in group_islands(device, group)]
    length = max(sum(widths) + ROW_GAP * (len(widths) - 1) for widths in rows.values())
    return (length + 2 * ROW_INSET) * CELL_HEIGHT


# OFFSET
def latch_sigma_v(corner, latch_w, fits):
    """Input-referred voltage offset sigma of the cross-coupled pairs, weighted by their gm."""
    sigma = {kind: fits[kind]["a_vt"] / math.sqrt(latch_w * LATCH_L) for kind in ("nmos", "pmos")}
    return math.hypot(sigma["nmos"], sigma["pmos"]) / math.sqrt(2)


def offset_budget(corner, currents, finger_units, latch_w, differential, integrate_ns, fits, spec, commit_ns=0.0):
    """Input-referred offset sigma (A) and its parts, and the systematic mean terms.

    The copies go on feeding X and Y after SAE until the latch has committed, so the difference integrates
    over the window plus commit_ns (the SAE inverter and one regeneration time constant)."""
    copy_units = round(CELL_UNITS * COPY_RATIO)
    area = UNIT["w"] * UNIT["l"]
    reference = currents["ref"]
    pmos = table("pmos", corner)
    gm_id_cell = pmos.bias(UNIT["l"], CELL_UNITS * UNIT["w"], reference)["gm_id"]
    cell = reference * math.hypot(relative_sigma("pmos", CELL_UNITS * area, gm_id_cell, fits),
                                  relative_sigma("pmos", copy_units * area, gm_id_cell, fits))
    # P_REF_COPY is matched against the eight fingers of the column, which average as one diode.
    finger = relative_sigma("pmos", finger_units * area, gm_id_cell, fits) / math.sqrt(COLUMN_SLICES)
    ref = reference * math.hypot(finger, relative_sigma("pmos", copy_units * area, gm_id_cell, fits))
    transimpedance = COPY_RATIO * (integrate_ns + commit_ns) * 1e-9 / differential  # V per A of input current
    latch = latch_sigma_v(corner, latch_w, fits) / transimpedance
    total = math.sqrt(cell ** 2 + ref ** 2 + latch ** 2)
    rail = rail_terms(currents, finger_units)
    # The systematic mean is budgeted apart: the settle error left at PRE and the rail shift.
    mean = spec["target"]["settle_error_ua"] + abs(rail["worst_ua"])
    return {"sigma_ua": total * 1e6, "cell_pair_ua": cell * 1e6, "reference_pair_ua": ref * 1e6,
            "latch_ua": latch * 1e6, "latch_sigma_mv": latch_sigma_v(corner, latch_w, fits) * 1e3,
            "transimpedance_mv_per_ua": transimpedance * 1e3 * 1e-6, "rail_mean_ua": rail["worst_ua"],
            "rail_near_ua": rail["near_ua"], "rail_far_ua": rail["far_ua"], "mean_ua": mean}


def rail_terms(currents, finger_units, slices=COLUMN_SLICES, ohm=RAIL_OHM):
    """Systematic trip shift (uA) of the slices nearest and farthest from the supply feed of an all-LRS column.

    VPREF follows the average of the slices' local supplies, so each slice's copies see its own supply less
    that average. The rail segment k carries the read current of the slices beyond it."""
    reading = currents["lrs"] + COPY_RATIO * (currents["lrs"] + currents["ref"]) + currents["ref"] * finger_units / CELL_UNITS
    drops = [ohm * reading * sum(slices - segment for segment in range(1, position + 1)) for position in range(slices)]
    average = sum(drops) / slices
    near, far = (drops[0] - average) * 1e3, (drops[-1] - average) * 1e3
    found = {"near_ua": GAIN_PER_MV * near * 1e6, "far_ua": GAIN_PER_MV * far * 1e6}
    found["worst_ua"] = found[greatest({key: abs(value) for key, value in found.items()})]
    return found


# SETTLING
def settle_time(corner, currents, finger_units, clamp, spec):
    """Time from EN to PRE falling for the copied difference to settle within the target error (ns).

    The slower of the two gate lines sets it: gcell, held by P_CELL, and VPREF, held per slice by its share
    of the reference diode. Each is a diode loaded by its copy's gate, so its time constant is the ratio of
    the units on the line to the units of the diode over 2 pi fT of one unit at its bias. Both start about
    one copy current off, once the bitline has recovered from the wordline edge and the clamp's source.
    The extracted wiring of each line adds to its gates, over the gm of its diode. TAU_FIT and SETTLE_EXTRA
    were fitted to a settle sweep of the extracted slice sized before they were set."""
    pmos = table("pmos", corner)
    reference = currents["ref"]
    copy_units = round(CELL_UNITS * COPY_RATIO)
    unit = pmos.bias(UNIT["l"], UNIT["w"], reference / CELL_UNITS)
    unit_tau = 1 / (2 * math.pi * unit["ft"])
    clamp_drain = clamp["w"] * DRAIN_PER_UM
    tau = {
        "gcell_ns": ((CELL_UNITS + copy_units) / CELL_UNITS * unit_tau
                     + (clamp_drain + WIRING_GCELL) / (CELL_UNITS * unit["gm"])) * 1e9,
        "vpref_ns": ((finger_units + copy_units) / finger_units * unit_tau
                     + WIRING_VPREF / (finger_units * unit["gm"])) * 1e9,
    }
    bitline = (WIRE_BL + clamp_drain + CELL_UNITS * SWITCH["w"] * DRAIN_PER_UM) * 0.13 / reference
    error = spec["target"]["settle_error_ua"] * 1e-6
    settle = bitline * 1e9 + TAU_FIT * max(tau.values()) * (math.log(reference / error) + SETTLE_EXTRA)
    return settle, dict(tau, bitline_ns=bitline * 1e9)


# UNRESOLVED BAND
def unresolved_band(slow, currents, hold_ns):
    """Widest band of cell currents (uA) around the trip that may still be unresolved when the outputs are read.

    The estimate resolves an LRS read in its delay; a read with a smaller difference starts the latch from a
    proportionally smaller voltage and needs tau ln(nominal / difference) more, so by the sampling time,
    hold_ns after SAE, every difference above nominal exp(-(hold - delay) / tau) has resolved on either side."""
    nominal = abs(currents["lrs"] - currents["ref"])
    spare = hold_ns - slow["delay_ns"]
    if spare <= 0:
        raise SizingError(f"the outputs are read {hold_ns:g} ns after SAE, before the {slow['delay_ns']:.3f} ns delay")
    least = nominal * math.exp(-spare * 1e3 / slow["tau_ps"])
    return {"bound_ua": 2 * least * 1e6, "least_difference_ua": least * 1e6, "nominal_ua": nominal * 1e6,
            "hold_ns": hold_ns, "delay_ns": slow["delay_ns"], "tau_ps": slow["tau_ps"]}


# ENERGY
def switched_capacitance(corner, device, common):
    """Capacitance charged from the supply in one read (F): the rising latch node, the buffers, saeb and enb."""
    def gate(name, kind):
        return gate_capacitance(kind, corner, device[name]["w"], device[name]["l"])

    def drains(*names):
        return sum(device[name]["w"] for name in names) * DRAIN_PER_UM

    enb = (gate("MP_READ", "pmos") + gate("MP_DRAIN_X", "pmos") + gate("MP_DRAIN_Y", "pmos") + gate("MN_BL_HOLD", "nmos")
           + gate("MN_TIE", "nmos") + drains("MP_EN_INV", "MN_EN_INV"))
    saeb = gate("MP_TAIL", "pmos") + drains("MP_SAE_INV", "MN_SAE_INV")
    xbuf = gate("MP_BUF_X2", "pmos") + gate("MN_BUF_X2", "nmos") + drains("MP_BUF_X1", "MN_BUF_X1")
    out = LOAD + drains("MP_BUF_X2", "MN_BUF_X2")
    return {"latch_node": common, "enb": enb, "saeb": saeb, "xbuf": xbuf, "out": out}


def energy(spec, currents, state, windows, finger_units, switched, level):
    """Supply energy of one read cycle (J) and its parts, from the currents in each window.

    The cell draws its current at the clamped bitline level (level, V), not at vbl."""
    vdd = spec["vdd"]
    read = sum(windows.values()) * 1e-9
    cell = currents[state] * level / spec["vbl"] * vdd * read
    copies = COPY_RATIO * (currents[state] * level / spec["vbl"] + currents["ref"]) * vdd * read
    finger = currents["ref"] * finger_units / CELL_UNITS * vdd * CYCLE_NS * 1e-9
    charge = CROWBAR * sum(switched.values()) * vdd * vdd
    parts = {"cell_pj": cell, "copies_pj": copies, "finger_pj": finger, "switching_pj": charge}
    parts = {key: value * 1e12 for key, value in parts.items()}
    parts["energy_pj"] = sum(parts.values())
    return parts


# THE ENGINE
def bench_timing(path=COLUMN):
    timing = sizes.load_toml(path).get("timing")
    if not isinstance(timing, dict) or not isinstance(timing.get("hold_ns"), (int, float)):
        raise SizingError(f"{path} has no [timing] hold_ns")
    return timing


def corners_for_sizing():
    found = dict(kit.corners())
    crossings = kit.corners(kit.CROSSINGS)
    if SLOW_COLD not in crossings:
        raise SizingError(f"the crossings have no {SLOW_COLD} for the headroom check")
    found[SLOW_COLD] = crossings[SLOW_COLD]
    return found


def least(values):
    """The name of the smallest entry of {name: value}; of equal values, the first in order."""
    if not values:
        raise SizingError("nothing to pick the least of")
    order = list(values)
    return min(values, key=lambda key: (values[key], order.index(key)))


def greatest(values):
    """The name of the largest entry of {name: value}; of equal values, the first in order."""
    if not values:
        raise SizingError("nothing to pick the greatest of")
    order = list(values)
    return max(values, key=lambda key: (values[key], -order.index(key)))


def size(spec=None, runs=RUNS):
    """Sizes, timing and predictions of csa_slice for a specification."""
    started = time.monotonic()
    spec = spec or load_spec()
    target = spec["target"]
    runs = Path(runs)
    corners = corners_for_sizing()
    locked = kit.corners()
    fits = tables.load_pelgrom()
    rows = locked_rows()
    clamp_limit = (rows["bitline_clamp"]["max"] - rows["bitline_clamp"]["min"]) / 2
    # The first pair whose clamp meets the target at a width that leaves the area target; the pairs are
    # listed toward a smaller LRS to HRS ratio, which narrows the follower's spread.
    tried = []
    for pair in spec["pairs"]:
        lengths, currents = column_cells(spec, pair, runs / f"pair_{pair[0]:g}_{pair[1]:g}", corners)
        options = clamp_options(spec, lengths, locked, fits, runs / f"pair_{pair[0]:g}_{pair[1]:g}")
        tried.append((pair, lengths, currents, options))
        meeting = [option for option in options
                   if option["error_mv"] <= target["clamp_error_mv"] and option["least_area_um2"] <= target["area_um2"]]
        if meeting:
            clamp = meeting[0]
            break
    else:
        # A regulated clamp is the next step, and it is not built, so the follower stays where the row is open.
        fitting = [(pair, option) for pair, _, _, options in tried for option in options
                   if option["least_area_um2"] <= target["area_um2"]]
        if not fitting:
            raise SizingError(f"bitline_clamp: no clamp width leaves the {target['area_um2']:g} um2 area target")
        best_pair, best = min(fitting, key=lambda item: item[1]["error_mv"])
        summary = (f"best {best['error_mv']:.1f} mV with {best_pair[0]:g}/{best_pair[1]:g} uA and a {best['w']:g} um "
                   f"follower against the {target['clamp_error_mv']:g} mV target; a regulated clamp is needed")
        if not spec["open"].get("clamp_error_mv"):
            raise SizingError(f"bitline_clamp: {summary}")
        # The first pair stays, since the others raise every current and the offset with it; its follower must
        # hold the bitline within the limit at every corner before mismatch.
        pair, lengths, currents, options = tried[0]
        within = [option for option in options
                  if option["least_area_um2"] <= target["area_um2"] and option["spread_mv"] <= clamp_limit * 1e3]
        if not within:
            raise SizingError(f"bitline_clamp: no follower holds the bitline within {clamp_limit * 1e3:g} mV at every "
                              f"corner; {summary}")
        clamp = dict(min(within, key=lambda option: option["error_mv"]), target_missed=True, summary=summary)
    centring = centre_reference(spec, lengths, currents, clamp, runs / "centre", corners)

    # Headroom of the stack with the LRS current, at every corner and the slow and cold crossing.
    spare = {}
    for name, corner in corners.items():
        level = clamp["levels"].get(name, {}).get("lrs_v") or follower_bitline(
            corner, clamp["w"], currents[name]["lrs"], currents[name]["replica"], spec["vbl"])
        spare[name] = headroom(spec, corner, currents[name]["lrs"] * level / spec["vbl"], level, clamp) * 1e3
    tightest = least(spare)
    if spare[tightest] < target["headroom_mv"]:
        raise SizingError(f"headroom: {spare[tightest]:.0f} mV left at {tightest}, target {target['headroom_mv']:g} mV")

    ss, ff, tt = locked["ss_125"], locked["ff_m40"], locked["tt_27"]
    design = {"i_lrs": currents["tt_27"]["lrs"], "i_hrs": currents["tt_27"]["hrs"], "i_ref": currents["tt_27"]["ref"]}
    # The latch estimates do not depend on the share, so they are run once per latch width and integration.
    latches = {}
    for latch_w in LATCH_WIDTHS:
        device = device_sizes(FINGER_UNITS[0], clamp, latch_w)
        for integrate in INTEGRATIONS:
            timing = {"edge_ns": 0.05, "integrate_ns": integrate, "load_ff": LOAD * 1e15}
            slow = estimate.estimate("ss_125", runs / f"estimate_ss_{latch_w:g}", device, design | {
                "i_lrs": currents["ss_125"]["lrs"], "i_ref": currents["ss_125"]["ref"]}, timing, WIRING_X, WIRING_XY)
            fast = estimate.estimate("ff_m40", runs / f"estimate_ff_{latch_w:g}", device, design | {
                "i_lrs": currents["ff_m40"]["lrs"], "i_ref": currents["ff_m40"]["ref"]}, timing)
            latches[latch_w, integrate] = slow, fast
    rising = {key: fast["common_mode_v"] + fast["difference_mv"] * 1e-3 / 2 for key, (_, fast) in latches.items()}
    candidates = []
    for finger_units in FINGER_UNITS:
        settle, taus = settle_time(ss, currents["ss_125"], finger_units, clamp, spec)
        for latch_w in LATCH_WIDTHS:
            device = device_sizes(finger_units, clamp, latch_w)
            for integrate in INTEGRATIONS:
                slow, fast = latches[latch_w, integrate]
                if rising[latch_w, integrate] > PEAK_AT_SAE:
                    continue
                commit = (slow["sae_inverter_ps"] + 2 * slow["tau_ps"]) * 1e-3
                offset = offset_budget(tt, currents["tt_27"], finger_units, latch_w, slow["differential_ff"] * 1e-15,
                                       integrate, fits, spec, commit)
                resolve = slow["delay_ns"]
                windows = {"settle_ns": settle, "integrate_ns": integrate, "resolve_ns": resolve}
                switched = switched_capacitance(ff, device, fast["common_ff"] * 1e-15)
                energies = {state: energy(spec, currents["ff_m40"], state, windows, finger_units, switched,
                                          clamp["levels"]["ff_m40"][f"{state}_v"]) for state in ("lrs", "hrs")}
                candidates.append({
                    "area_um2": slice_area(device), "peak_at_sae_v": rising[latch_w, integrate],
                    "finger_units": finger_units, "latch_w": latch_w, "integrate_ns": integrate, "settle_ns": settle,
                    "resolve_ns": resolve, "taus": taus, "slow": slow, "offset": offset, "energy": energies,
                    "device": device,
                })
    if not candidates:
        raise SizingError(f"sense_delay: every latch and integration lifts X above {PEAK_AT_SAE:g} V before SAE at ff_m40, "
                          f"lowest {min(rising.values()):.2f} V")
    limits = {"offset_sigma_ua": (rows["offset_3sigma"]["max"] / 3), "delay_ns": rows["sense_delay"]["max"],
              "area_um2": rows["slice_area"]["max"]}

    def missed(found):
        return [name for name, value in (("area_um2", found["area_um2"]), ("offset_sigma_ua", found["offset"]["sigma_ua"]),
                                         ("offset_mean_ua", found["offset"]["mean_ua"]),
                                         ("regeneration_ps", found["slow"]["tau_ps"]),
                                         ("delay_ns", found["slow"]["delay_ns"])) if value > target[name]]

    def cost(found):
        states = {state: part["energy_pj"] for state, part in found["energy"].items()}
        return states[greatest(states)]

    # Within the area target: offset, area and delay in turn, each at its target where some candidate meets it,
    # else within 10% of the best. Energy decides last.
    # The area target leaves room for the dummies of the mirror group and for the error of the estimate.
    pool = [found for found in candidates if found["area_um2"] <= target["area_um2"]]
    if not pool:
        best = min(candidates, key=lambda found: found["area_um2"])
        raise SizingError(f"slice_area: every candidate is estimated above the {target['area_um2']:g} um2 target; "
                          f"best {best['area_um2']:.0f} um2 (share {best['finger_units'] / CELL_UNITS:g}, latch "
                          f"{best['latch_w']:g} um)")
    rows_of = {"offset_sigma_ua": "offset_3sigma", "delay_ns": "sense_delay", "area_um2": "slice_area"}
    for key, value in (("offset_sigma_ua", lambda found: found["offset"]["sigma_ua"]),
                       ("area_um2", lambda found: found["area_um2"]),
                       ("delay_ns", lambda found: found["slow"]["delay_ns"])):
        meeting = [found for found in pool if value(found) <= target[key]]
        if not meeting:
            # No candidate meets the target, so those within 10% of the best one that the limit allows stay.
            allowed = [value(found) for found in pool if value(found) <= limits[key]]
            meeting = [found for found in pool if allowed and value(found) <= min(limits[key], 1.1 * min(allowed))]
        if not meeting:
            best = min(pool, key=value)
            row = rows_of[key]
            raise SizingError(f"{row}: no latch, integration and share keep {key} within {limits[key]:g}; best "
                              f"{value(best):.3g} (share {best['finger_units'] / CELL_UNITS:g}, latch {best['latch_w']:g} um, "
                              f"integration {best['integrate_ns']:g} ns)")
        pool = meeting
    chosen = min(pool, key=lambda found: (cost(found), found["finger_units"], found["latch_w"], found["integrate_ns"]))
    lowest = min(candidates, key=cost)
    worst_energy = cost(chosen)
    energy_open = spec["open"].get("energy_pj")
    if worst_energy > target["energy_pj"] and not energy_open:
        raise SizingError(f"energy_per_read: best {worst_energy:.3f} pJ at ff_m40 against the {target['energy_pj']:g} pJ "
                          f"target (share {chosen['finger_units'] / CELL_UNITS:g}, latch {chosen['latch_w']:g} um, "
                          f"integration {chosen['integrate_ns']:g} ns)")
    missed_targets = missed(chosen) + (["clamp_error_mv"] if clamp.get("target_missed") else []) + (
        ["energy_pj"] if worst_energy > target["energy_pj"] else [])

    # Energy at tt_27 with the same windows, for holding the model against a supply integration there.
    typical_windows = {"settle_ns": chosen["settle_ns"], "integrate_ns": chosen["integrate_ns"],
                       "resolve_ns": chosen["resolve_ns"]}
    typical_fast = estimate.estimate("tt_27", runs / "estimate_tt", chosen["device"], design,
                                     {"edge_ns": 0.05, "integrate_ns": chosen["integrate_ns"], "load_ff": LOAD * 1e15})
    typical_switched = switched_capacitance(tt, chosen["device"], typical_fast["common_ff"] * 1e-15)
    energy_tt = {state: energy(spec, currents["tt_27"], state, typical_windows, chosen["finger_units"],
                               typical_switched, clamp["levels"]["tt_27"][f"{state}_v"]) for state in ("lrs", "hrs")}
    operating = device_points(tt, currents["tt_27"], clamp)

    timing = {"settle_ns": round(chosen["settle_ns"], 3), "integrate_ns": chosen["integrate_ns"],
              "resolve_ns": round(chosen["resolve_ns"], 3)}
    share = chosen["finger_units"] / CELL_UNITS
    neighbours = neighbour_lengths(spec, currents, clamp, runs)
    result = {
        "generator": "akaread.sizing",
        "candidates": [{"finger_units": found["finger_units"], "latch_w": found["latch_w"], "area_um2": found["area_um2"],
                        "integrate_ns": found["integrate_ns"], "settle_ns": found["settle_ns"],
                        "sigma_ua": found["offset"]["sigma_ua"], "delay_ss_ns": found["slow"]["delay_ns"],
                        "tau_ps": found["slow"]["tau_ps"], "energy_pj": cost(found)} for found in candidates],
        "pair_ua": list(pair),
        "currents_ua": {name: {key: value * 1e6 for key, value in row.items()} for name, row in currents.items()},
        "column": dict({key: round(value, 4) for key, value in lengths.items()}, access_w=column.ACCESS["w"],
                       access_l=column.ACCESS["l"], rppd_w=column.RPPD_W, reference_share=share, rail_ohm=RAIL_OHM),
        "neighbours": neighbours,
        "timing": timing,
        "device": chosen["device"],
        "predictions": {
            "clamp": {key: value for key, value in clamp.items() if key not in ("w", "l")},
            "reference_centre_ua": {key: value * 1e6 for key, value in centring.items()},
            "clamp_tried": [{"pair_ua": list(tried_pair), "w": option["w"], "error_mv": option["error_mv"],
                             "spread_mv": option["spread_mv"], "worst": option["worst"],
                             "least_area_um2": option["least_area_um2"]}
                            for tried_pair, _, _, options in tried for option in options],
            "headroom_mv": spare,
            "offset": chosen["offset"],
            "settle": chosen["taus"],
            "delay_ss_125": {key: value for key, value in chosen["slow"].items()},
            "unresolved_band": unresolved_band(chosen["slow"], currents["ss_125"], bench_timing()["hold_ns"]),
            "energy_ff_m40": chosen["energy"],
            "energy_tt_27": energy_tt,
            "operating_points": operating,
            "mirroring_window": mirroring_window({name: locked[name] for name in locked}, currents),
            "mirror_group": mirror_group(chosen["device"]),
            "area_um2": chosen["area_um2"],
        },
        "choices": {
            "finger_units": chosen["finger_units"],
            "latch_w": chosen["latch_w"],
            "integrate_ns": chosen["integrate_ns"],
            "mirror": "pmos",
            "mirror_reason": "the source line of the array is grounded, so the cell current must be sourced into the bitline",
            "energy_target_met": worst_energy <= target["energy_pj"],
            "energy_open": energy_open or None,
            "targets_missed": missed_targets,
            "lowest_energy": {"energy_pj": cost(lowest), "finger_units": lowest["finger_units"],
                              "latch_w": lowest["latch_w"], "integrate_ns": lowest["integrate_ns"],
                              "offset_sigma_ua": lowest["offset"]["sigma_ua"], "delay_ns": lowest["slow"]["delay_ns"]},
            "tried": len(candidates),
        },
        "seconds": round(time.monotonic() - started, 1),
    }
    return result


def device_points(corner, currents, clamp):
    """Predicted gate voltage, gm and VDSAT of P_CELL at I_REF and of the clamp at the LRS current."""
    cell = table("pmos", corner).bias(UNIT["l"], CELL_UNITS * UNIT["w"], currents["ref"])
    follower = table("nmos", corner).bias(CLAMP_L, clamp["w"], currents["lrs"])
    return {
        "MP_CELL": {"current_a": currents["ref"], "vgs_v": cell["vgs"], "gm_s": cell["gm"], "vdsat_v": cell["vdsat"]},
        "MN_CLAMP": {"current_a": currents["lrs"], "vgs_v": follower["vgs"], "gm_s": follower["gm"],
                     "vdsat_v": follower["vdsat"]},
    }


def neighbour_lengths(spec, currents, clamp, runs):
    """Cells that carry 2 uA below and above I_REF at their clamped bitline levels at tt_27, for the
    neighbours bench: each is trimmed at vbl to the current that the clamp's level scales to the target."""
    typical = kit.corners()["tt_27"]
    reference = currents["tt_27"]["ref"]
    at_vbl = []
    for wanted in (reference - 2e-6, reference + 2e-6):
        current = wanted
        for _ in range(20):
            level = follower_bitline(typical, clamp["w"], current, currents["tt_27"]["replica"], spec["vbl"])
            current = wanted * spec["vbl"] / level
        at_vbl.append(current)
    lengths, _ = column.trim(typical, at_vbl, runs / "neighbours", spec["vbl"])
    return {"below_l": round(lengths[0], 4), "above_l": round(lengths[1], 4)}


def mirror_group(device):
    """Unit counts of each group of the plan, and whether they allow a centred one-row group."""
    found = {}
    for group in plan_groups():
        counts = group_counts(device, group)
        odd = [name for name, count in counts.items() if count % 2]
        if len(odd) > 1:
            raise SizingError(f"group {group.name}: {', '.join(odd)} have odd unit counts, so no one-row group is centred")
        found[group.name] = {"counts": counts, "dummies": len(group.dummies),
                             "units": sum(counts.values()) + len(group.dummies), "odd": odd}
    return found


def write(result, path=OUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Table lookups give numpy scalars, which JSON takes as plain numbers.
    path.write_text(json.dumps(result, indent=1, default=lambda value: value.item()))
    return path


def report(result):
    lines = [f"sizing: pair {result['pair_ua'][0]:g}/{result['pair_ua'][1]:g} uA, share "
             f"{result['column']['reference_share']:g}, latch {result['choices']['latch_w']:g} um, "
             f"in {result['seconds']} s ({result['choices']['tried']} candidates)"]
    lines.append(f"{'device':18} {'W (um)':>7} {'L (um)':>7} {'ng':>3}")
    for name, size in result["device"].items():
        lines.append(f"{name:18} {size['w']:7.2f} {size['l']:7.2f} {size['ng']:3d}")
    timing = result["timing"]
    lines.append(f"timing: settle {timing['settle_ns']:.2f} ns, integrate {timing['integrate_ns']:.2f} ns, "
                 f"resolve {timing['resolve_ns']:.2f} ns")
    prediction = result["predictions"]
    offset = prediction["offset"]
    lines.append(f"offset: sigma {offset['sigma_ua']:.2f} uA (cell pair {offset['cell_pair_ua']:.2f}, reference pair "
                 f"{offset['reference_pair_ua']:.2f}, latch {offset['latch_ua']:.2f}), rail shift {offset['rail_near_ua']:+.2f} uA nearest the feed and {offset['rail_far_ua']:+.2f} uA farthest, "
                 f"systematic mean up to {offset['mean_ua']:.2f} uA")
    for state, parts in prediction["energy_ff_m40"].items():
        lines.append(f"energy at ff_m40, {state}: {parts['energy_pj']:.3f} pJ (cell {parts['cell_pj']:.3f}, copies "
                     f"{parts['copies_pj']:.3f}, finger {parts['finger_pj']:.3f}, switching {parts['switching_pj']:.3f})")
    delay = prediction["delay_ss_125"]
    lines.append(f"delay at ss_125 with wiring: {delay['delay_ns']:.3f} ns, tau {delay['tau_ps']:.0f} ps")
    clamp = prediction["clamp"]
    lines.append(f"clamp: W {result['device']['MN_CLAMP']['w']:g} um, error {clamp['error_mv']:.1f} mV (spread "
                 f"{clamp['spread_mv']:.1f} at {clamp['worst']}, 3 sigma {clamp['mismatch_3sigma_mv']:.1f}, loop "
                 f"{clamp['loop_offset_mv']:.1f})")
    if clamp.get("summary"):
        lines.append(f"clamp target missed and open: {clamp['summary']}")
    for name, levels in clamp["levels"].items():
        lines.append(f"  bitline at {name}: LRS {levels['lrs_v']:.4f} V, HRS {levels['hrs_v']:.4f} V")
    lines.append(f"area: {prediction['area_um2']:.1f} um2 estimated from the row lengths")
    lines.append("headroom: " + ", ".join(f"{name} {value:.0f} mV" for name, value in prediction["headroom_mv"].items()))
    lines.append("mirroring window (PMOS, NMOS): " + ", ".join(
        f"{name} {row['pmos_mv']:.0f}/{row['nmos_mv']:.0f} mV" for name, row in prediction["mirroring_window"].items()))
    lines.append(f"mirror: {result['choices']['mirror']}, because {result['choices']['mirror_reason']}")
    if result["choices"]["targets_missed"]:
        lines.append("targets missed: " + ", ".join(result["choices"]["targets_missed"]))
    if not result["choices"]["energy_target_met"]:
        lines.append(f"energy target missed and open: {result['choices']['energy_open']}")
    return "\n".join(lines)
