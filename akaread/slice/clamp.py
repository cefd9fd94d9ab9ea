import math

from akaread import kit, ngspice, render, results, tables
from akaread.slice import column
from akaread.slice.mirrors import device_sizes, slice_area
from akaread.slice.spec import (CLAMP_L, CLAMP_WIDTHS, FINGER_UNITS, LATCH_WIDTHS, LOOP_OFFSET, NMOS_FINGER, SizingError,
                                fingers_for, greatest)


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
    nmos = tables.load_corner("nmos", corner)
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


def choose_clamp(spec, corners, locked, fits, clamp_limit, runs):
    """The pair, its cells and their currents, and the clamp chosen for them, with every pair tried and its
    clamp options.

    The first pair whose clamp meets the target at a width that leaves the area target is taken. The pairs are
    listed toward a smaller LRS to HRS ratio, which narrows the follower's spread."""
    target = spec["target"]
    tried = []
    for pair in spec["pairs"]:
        lengths, currents = column_cells(spec, pair, runs / f"pair_{pair[0]:g}_{pair[1]:g}", corners)
        options = clamp_options(spec, lengths, locked, fits, runs / f"pair_{pair[0]:g}_{pair[1]:g}")
        tried.append((pair, lengths, currents, options))
        meeting = [option for option in options
                   if option["error_mv"] <= target["clamp_error_mv"] and option["least_area_um2"] <= target["area_um2"]]
        if meeting:
            return pair, lengths, currents, meeting[0], tried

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
    return pair, lengths, currents, clamp, tried


# NEIGHBOURS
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
