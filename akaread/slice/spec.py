import math
import tomllib
from pathlib import Path

from akaread import ROOT, kit, sizes

SPEC = ROOT / "specs" / "readpath.toml"
COLUMN = ROOT / "specs" / "column.toml"

# RULES
UNIT = {"w": 2.0, "l": 0.5}  # one finger of every mirror device (um)
CELL_UNITS = 4  # fingers of P_CELL
COPY_RATIO = 0.5  # k; no preamplifier divides the latch offset, so k stays at 1/2 or above
FINGER_UNITS = (1, 2, 4)  # fingers of the reference finger, so the share of I_REF is 1/4, 1/2 or 1
SWITCH = {"w": 1.0, "l": 0.13}  # PMOS switch width per mirror finger of its leg
SWITCH_FINGER = 2.0  # widest switch finger, as wide as the PMOS row draws
# The copy drains' tracks face X and Y from either side, xdrn above the channel's top row and ydrn in the top row
# with no track above it, so xdrn carries about 4 fF more wiring than ydrn. MP_DRAIN_Y is drawn longer than
# MP_DRAIN_X, so that its gate loads Y and ydrn more and the Y side integrates and regenerates as the X side
# does. The length was chosen by drawing, extracting and running the trip and offset benches (sizing note,
# Offset).
DRAIN_Y_L = 0.19
CLAMP_L = 0.25
CLAMP_WIDTHS = (5.0, 10.0, 20.0)
LOOP_OFFSET = 0.0  # V; the benches' replica is a diode fed by a copied current, with no amplifier in its loop
NMOS_FINGER = 1.0  # widest finger that the NMOS row draws (um)
# The NMOS pair's A_vt is 1.8 times the PMOS pair's (5.6 against 3.1 mV um in the kit's Pelgrom fit), and it
# set most of the latch's share of the offset (sizing note, Offset), so it is drawn twice as long. The NMOS row
# has room for it beside the tail.
LATCH_L = {"nmos": 0.5, "pmos": 0.25}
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
# Highest level of X or Y when SAE rises, at ff_m40 with an LRS cell and the wiring allowance: below the first
# buffers' threshold, so that both outputs stay low until the latch decides.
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
def fingers_for(width, widest):
    return max(1, math.ceil(width / widest - 1e-9))


# CORNERS AND TIMING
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


# PICKS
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
