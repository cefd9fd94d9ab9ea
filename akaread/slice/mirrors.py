import math

from akaread import tables
from akaread.slice.spec import (CELL_UNITS, CLAMP_L, COLUMN_SLICES, COPY_RATIO, DRAIN_PER_UM, DRAIN_Y_L, GAIN_PER_MV,
                                LATCH_L, NMOS_FINGER, RAIL_OHM, SETTLE_EXTRA, SWITCH, SWITCH_FINGER, TAIL_RATIO, TAU_FIT,
                                UNIT, WIRE_BL, WIRING_GCELL, WIRING_VPREF, SizingError, fingers_for, greatest)
from akaread.tables import relative_sigma, switch_resistance


# MIRROR AND HEADROOM
def headroom(spec, corner, current, bitline, clamp):
    """Voltage left in the stack read switch, P_CELL, clamp, bitline switch and bitline (V)."""
    vsg = tables.load_corner("pmos", corner).bias(UNIT["l"], CELL_UNITS * UNIT["w"], current)["vgs"]
    vdsat = tables.load_corner("nmos", corner).bias(CLAMP_L, clamp["w"], current)["vdsat"]
    # The read switch carries the copies' current too, taken here as k times the cell current on each side.
    copy_units = round(CELL_UNITS * COPY_RATIO)
    read = current * (1 + 2 * COPY_RATIO) * switch_resistance("pmos", corner, (CELL_UNITS + 2 * copy_units) * SWITCH["w"],
                                                              SWITCH["l"])
    bitline_switch = current * switch_resistance("nmos", corner, CELL_UNITS * SWITCH["w"], SWITCH["l"])
    return spec["vdd"] - (bitline + bitline_switch + vdsat + vsg + read)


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
        # The Y side's drain switch is longer, to balance the copy drains' wiring (DRAIN_Y_L).
        "MP_DRAIN_Y": dict(switch(copy_units), l=DRAIN_Y_L),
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
        "MN_LAT_X": plain(latch_w, LATCH_L["nmos"], fingers_for(latch_w, NMOS_FINGER)),
        "MN_LAT_Y": plain(latch_w, LATCH_L["nmos"], fingers_for(latch_w, NMOS_FINGER)),
        "MN_TAIL": plain(TAIL_RATIO * latch_w, 0.13, fingers_for(TAIL_RATIO * latch_w, NMOS_FINGER)),
        "MP_LAT_X": plain(latch_w, LATCH_L["pmos"]),
        "MP_LAT_Y": plain(latch_w, LATCH_L["pmos"]),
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


# OFFSET
def latch_sigma_v(corner, latch_w, fits):
    """Voltage offset sigma of the cross-coupled pairs: the root sum of squares of the two pairs' threshold
    offsets over sqrt(2), each pair counted alike and not weighted by its gm."""
    sigma = {kind: fits[kind]["a_vt"] / math.sqrt(latch_w * LATCH_L[kind]) for kind in ("nmos", "pmos")}
    return math.hypot(sigma["nmos"], sigma["pmos"]) / math.sqrt(2)


def offset_budget(corner, currents, finger_units, latch_w, differential, integrate_ns, fits, spec, commit_ns=0.0):
    """Input-referred offset sigma (A) and its parts, and the systematic mean terms.

    The copies go on feeding X and Y after SAE until the latch has committed, so the difference integrates
    over the window plus commit_ns (the SAE inverter and one regeneration time constant)."""
    copy_units = round(CELL_UNITS * COPY_RATIO)
    area = UNIT["w"] * UNIT["l"]
    reference = currents["ref"]
    pmos = tables.load_corner("pmos", corner)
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
    pmos = tables.load_corner("pmos", corner)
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


# OPERATING POINTS
def device_points(corner, currents, clamp):
    """Predicted gate voltage, gm and VDSAT of P_CELL at I_REF and of the clamp at the LRS current."""
    cell = tables.load_corner("pmos", corner).bias(UNIT["l"], CELL_UNITS * UNIT["w"], currents["ref"])
    follower = tables.load_corner("nmos", corner).bias(CLAMP_L, clamp["w"], currents["lrs"])
    return {
        "MP_CELL": {"current_a": currents["ref"], "vgs_v": cell["vgs"], "gm_s": cell["gm"], "vdsat_v": cell["vdsat"]},
        "MN_CLAMP": {"current_a": currents["lrs"], "vgs_v": follower["vgs"], "gm_s": follower["gm"],
                     "vdsat_v": follower["vdsat"]},
    }
