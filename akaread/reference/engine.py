import json
import math
import time
from pathlib import Path

from akaread import BUILD, kit, ngspice, render, results, sizes, tables
from akaread.reference import benches
from akaread.reference.netlist import OUT, BandgapError, render_block
from akaread.sim import corner as find_corner
from akaread.tables import gate_capacitance, relative_sigma

RUNS = BUILD / "runs" / "bandgap"
CORNERS = ("tt_27", "ss_125", "ff_m40")
BOLTZMANN = 8.617333262e-5  # V/K
TEMPS = tuple(range(-40, 130, 5))
MID_TEMP = 42.5  # C, centre of the specification's range, where VREF should peak

# CORE
Q2_COUNT = 8
CORE_UNITS = 3  # PMOS units per core branch
UNIT = {"w": 4.0, "l": 4.0, "ng": 1}
RPPD_W = 0.5  # as the cells' resistors, so I_REF follows them over the resistor corners
TAP = 0.5  # share of R2 below the amplifier's tap
VREF_TARGET = 0.5  # V
VBL = 0.2  # V, tap of the VREF resistor
Q1_GUESS = 2e-6  # A at 27 C, for the Vbe curve only
TRIMS = 3

# MISMATCH
HBT_AREA_SIGMA = 0.10  # of the saturation current, one area factor per npn13G2 instance
RPPD_SIGMA = 0.015  # of the sheet resistance, over the square root of the body area in um2

# AMPLIFIER
AMP_L = 4.0
AMP_FINGER_W = 5.0
AMP_FINGERS = (2, 4, 6, 8, 12, 16)  # per input device
OFFSET_LIMIT_MV = 2.3  # 3 sigma at the taps
OFFSET_TARGET_MV = 2.0  # leaves room for the sampling error of 40 samples
TAIL_UNITS = 2
LOAD = {"w": 1.0, "l": 8.0, "ng": 1}
MASTER_UNITS = 3

# START-UP
DETECT_COPIES = 4  # det compares four copies of Q1's current with MN_DET_REF
DETECT_REFERENCE = {"w": 0.5, "l": 60.0, "ng": 1}
OPEN_SWEEP = {"start": 0.0, "stop": 0.9, "step": 0.005}

# OUTPUTS
COLUMN_SLICES = 8
CMIM_DENSITY = 1.5e-15  # F/um2
CLAMP_STEP_MV = 2.0  # allowed VCLAMP move when eight slices start a read
VBL_STEP_MV = 4.0  # allowed VBL move when eight bitlines return to it
BITLINE_SWING = 0.04  # V, the clamp budget, bitline level against VBL at the end of a read
DRAIN_PER_UM = 1.0e-15  # F per um of drain width on the bitline
SHUNT_TAIL_UNITS = 1
SHUNT_INPUT = {"w": 8.0, "l": 2.0, "ng": 2}
SHUNT_LOAD = {"w": 4.0, "l": 4.0, "ng": 1}
SHUNT_MILLER = 45.0  # um side, about 3 pF from sh_g to the replica's source
VBL_FOLLOWER_SHARE = 2.0  # follower width over the replica's
VBL_DROP = {"w": 6.0, "l": 1.0, "ng": 1}  # keeps the follower's drain in saturation
VBL_SINKS = 4
VBL_SINK_L = 1.0
VBL_TAIL_UNITS = 1
VBL_GATE_CAP = 10.0  # um side on vbl_g
AMP_CAP = 45.0  # um side, about 3 pF on amp_o
ZERO_OHM = 50e3  # in series with the amp_o capacitor


# CORNERS

def worst(values):
    """Corner with the least value; equal values fall to the first name in sorted order."""
    if not values:
        raise BandgapError("no corners to compare")
    return min(sorted(values), key=lambda name: values[name])


def corners(names=CORNERS):
    return {name: find_corner(name) for name in names}


# DECKS

def run(template, folder, figures, **values):
    deck = render.render(f"sizing/{template}.sp.j2", **values)
    return results.parse_figures(ngspice.run_deck(deck, folder), figures)


def vbe_curve(corner, folder, current=Q1_GUESS, temps=TEMPS):
    """Base-emitter voltage of Q1 and its difference to the Q2 group at the same current, per temperature."""
    found = run("bandgap_vbe", folder, ["vbe", "vbe_group"], header=kit.corner_header(corner), current=current,
                temps=temps, count=Q2_COUNT)
    if len(found["vbe"]) != len(temps) or len(found["vbe_group"]) != len(temps):
        raise BandgapError(f"{len(found['vbe'])} base-emitter voltages printed for {len(temps)} temperatures")
    return [(temp, vbe, vbe - group) for temp, vbe, group in zip(temps, found["vbe"], found["vbe_group"])]


def rppd_fit(corner, folder, short=10.0, long=100.0):
    """Ohms per um of length and the fixed part (heads and contacts) of an rppd of the block's width."""
    found = run("bandgap_rppd", folder, ["short_ohm", "long_ohm"], header=kit.corner_header(corner),
                width=RPPD_W, short=short, long=long)
    per_um = (found["long_ohm"][0] - found["short_ohm"][0]) / (long - short)
    head = found["short_ohm"][0] - per_um * short
    if per_um <= 0:
        raise BandgapError(f"rppd fit gives {per_um} ohm per um")
    return {"per_um": per_um, "head": head}


def length_for(ohms, fit):
    length = (ohms - fit["head"]) / fit["per_um"]
    if length < 1.0:
        raise BandgapError(f"{ohms:.0f} ohm needs an rppd shorter than 1 um")
    return round(length, 2)


# RULES

def slope_at(points, temp):
    below = max((point for point in points if point[0] <= temp), key=lambda point: point[0])
    above = min((point for point in points if point[0] > temp), key=lambda point: point[0])
    return (above[1] - below[1]) / (above[0] - below[0])


def differences(curve):
    """(temperature, Vbe difference) of a simulated curve, which must carry the difference at every point."""
    if not curve or any(len(point) < 3 for point in curve):
        raise BandgapError("the base-emitter curve has no simulated Vbe difference at some temperature")
    return [(point[0], point[2]) for point in curve]


def ztc_ratio(curve, temp=MID_TEMP):
    """R2 over R1 for which Vbe plus R2/R1 times the difference of the two base-emitter voltages has zero
    slope at temp."""
    difference = slope_at(differences(curve), temp)
    slope = slope_at([(point[0], point[1]) for point in curve], temp)
    if slope >= 0:
        raise BandgapError(f"base-emitter voltage rises with temperature ({slope * 1e3:.3f} mV/K)")
    if difference <= 0:
        raise BandgapError("the difference of the base-emitter voltages falls with temperature")
    return -slope / difference


def at_27(points):
    """Linear interpolation of (temperature, value) points at 27 C, between the 25 and 30 C grid points."""
    values = dict(points)
    return values[25] + (values[30] - values[25]) * 0.4


def core_voltage(curve, ratio):
    """Vbe plus R2/R1 times the difference of the two base-emitter voltages, per temperature."""
    return [(point[0], point[1] + ratio * difference[1]) for point, difference in zip(curve, differences(curve))]


def peak_temperature(curve, ratio):
    points = core_voltage(curve, ratio)
    return max(points, key=lambda point: point[1])[0]


def inversion(device, corner, width, length, current):
    """gm/ID of a device from the tables, at the longest tabled length and the same W/L for longer ones."""
    longest = tables.load_corner(device, corner).lengths[-1]
    tabled = min(length, longest)
    return tables.predict(device, corner, tabled, current, width * tabled / length)["gm_id"]


def amplifier_offset(corner, fingers, current):
    """3-sigma input offset (V) of the first stage, input pair and load referred to the input."""
    width = fingers * AMP_FINGER_W
    pair_gm_id = inversion("pmos", corner, width, AMP_L, current)
    load_gm_id = inversion("nmos", corner, LOAD["w"], LOAD["l"], current)
    pair = tables.pair_sigma("pmos", width, AMP_L)
    load = tables.pair_sigma("nmos", LOAD["w"], LOAD["l"])
    referred = load["sigma_vt"] * load_gm_id / pair_gm_id
    beta = math.hypot(pair["sigma_beta"], load["sigma_beta"]) / pair_gm_id
    sigma = math.sqrt(pair["sigma_vt"] ** 2 + referred ** 2 + beta ** 2)
    return {"fingers": fingers, "sigma_mv": sigma * 1e3, "three_sigma_mv": 3 * sigma * 1e3,
            "pair_mv": pair["sigma_vt"] * 1e3, "load_mv": referred * 1e3, "beta_mv": beta * 1e3,
            "gm_id_pair": pair_gm_id, "gm_id_load": load_gm_id}


def choose_amplifier(corner, current, target_mv=OFFSET_TARGET_MV):
    for fingers in AMP_FINGERS:
        offset = amplifier_offset(corner, fingers, current)
        if offset["three_sigma_mv"] <= target_mv:
            return offset
    raise BandgapError(f"no input pair up to {AMP_FINGERS[-1]} fingers reaches {target_mv} mV at 3 sigma")


def zero_state_current(q1, difference, three_sigma):
    """Largest Q1 current at which the taps differ by less than the amplifier's 3-sigma offset.

    The sweep runs from the collapsed core upward. Below this current the amplifier can rest with its
    offset, so the start-up must hold on past it."""
    if len(q1) != len(difference) or not q1:
        raise BandgapError("open-loop sweep has no points or unequal vectors")
    stuck = None
    for current, diff in zip(q1, difference):
        if diff >= three_sigma:
            if stuck is None:
                raise BandgapError("the taps differ by more than the offset at the lowest current of the sweep")
            return stuck
        stuck = current
    raise BandgapError(f"the taps never differ by {three_sigma * 1e3:.2f} mV in the open-loop sweep")


def loop_slope(forced, difference):
    """Slope (V/V) of the tap difference against the forced amplifier output where it falls through zero."""
    for index in range(1, len(difference)):
        if difference[index - 1] > 0 >= difference[index]:
            return (difference[index] - difference[index - 1]) / (forced[index] - forced[index - 1])
    raise BandgapError("the tap difference never falls through zero in the open-loop sweep")


def settling_prediction(amplifier, tail_current, slope, capacitance):
    """Time constant (s) of the core loop: the first stage's gm times the core's slope over the amp_o capacitor."""
    gm = amplifier["gm_id_pair"] * tail_current / 2
    tau = capacitance / (gm * abs(slope))
    return {"gm_us": gm * 1e6, "slope": slope, "capacitance_pf": capacitance * 1e12, "tau_us": tau * 1e6,
            "crossover_hz": 1 / (2 * math.pi * tau)}


def spread_prediction(amplifier, core_volts, difference, ratio, branch, q1, fits, corner, lengths, sink):
    """1-sigma relative spread of VREF and of the sink current over mismatch.

    Errors that appear as a voltage between the two diode nodes scale with the PTAT share of the core voltage;
    copy errors and resistor ratios enter directly."""
    thermal = BOLTZMANN * 300.15
    share = ratio * difference / core_volts
    unit_area = UNIT["w"] * UNIT["l"]
    unit_gm_id = inversion("pmos", corner, UNIT["w"], UNIT["l"], branch / CORE_UNITS)
    copy = relative_sigma("pmos", CORE_UNITS * unit_area, unit_gm_id, fits)
    nodes = {
        "amplifier_mv": 2 * amplifier["sigma_mv"],
        "hbt_mv": thermal * HBT_AREA_SIGMA * math.sqrt(1 + 1 / Q2_COUNT) * 1e3,
        "branches_mv": thermal * math.sqrt(2) * copy * branch / q1 * 1e3,
    }
    node_mv = math.sqrt(sum(value ** 2 for value in nodes.values()))
    core = share * node_mv * 1e-3 / difference

    def resistor(length):
        return RPPD_SIGMA / math.sqrt(RPPD_W * length)

    r2 = resistor(lengths["r2_upper"] + lengths["r2_lower"])
    r3 = resistor(lengths["r3_upper"] + lengths["r3_lower"])
    vref = math.sqrt(core ** 2 + (math.sqrt(2) * copy) ** 2 + r2 ** 2 + r3 ** 2)
    sink_gm_id = inversion("nmos", corner, sink["w"], sink["l"], branch)
    finger = relative_sigma("nmos", sink["w"] * sink["l"], sink_gm_id, fits)
    current = math.sqrt(core ** 2 + r2 ** 2 + (math.sqrt(2) * copy) ** 2 + finger ** 2 / COLUMN_SLICES + finger ** 2)
    return {"nodes": nodes, "node_mv": node_mv, "ptat_share": share, "copy_pct": copy * 100,
            "vref_pct": vref * 100, "sink_pct": current * 100}


def check_startup(points):
    """Each corner's release threshold must lie between its zero-state and operating Q1 currents."""
    if not points:
        raise BandgapError("no start-up points")
    margins = {}
    for name, point in points.items():
        for key in ("zero", "threshold", "operating"):
            value = point.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise BandgapError(f"{name}: start-up {key} current is missing or not a number")
        if not point["zero"] < point["threshold"] < point["operating"]:
            raise BandgapError(
                f"{name}: release threshold {point['threshold'] * 1e6:.3f} uA is not between the zero-state "
                f"{point['zero'] * 1e6:.3f} uA and the operating {point['operating'] * 1e6:.3f} uA")
        margins[name] = min(point["threshold"] / point["zero"] if point["zero"] > 0 else math.inf,
                            point["operating"] / point["threshold"])
    return {"margins": margins, "worst": worst(margins)}


def decoupling(slice_device, column_spec, corner):
    """cap_cmim sides (um) for VCLAMP and VBL from the charge of eight slices in one read."""
    clamp = slice_device["MN_CLAMP"]
    gate = gate_capacitance("nmos", corner, clamp["w"], clamp["l"])
    clamp_charge = COLUMN_SLICES * gate * BITLINE_SWING
    clamp_farad = clamp_charge / (CLAMP_STEP_MV * 1e-3)
    bitline = column_spec["wire_ff"] * 1e-15 + DRAIN_PER_UM * (
        COLUMN_SLICES * column_spec["access_w"] + slice_device["MN_BL_SW"]["w"] + slice_device["MN_BL_HOLD"]["w"])
    vbl_charge = COLUMN_SLICES * bitline * BITLINE_SWING
    vbl_farad = vbl_charge / (VBL_STEP_MV * 1e-3)
    sides = {"clamp_side": round(math.sqrt(clamp_farad / CMIM_DENSITY), 1),
             "vbl_side": round(math.sqrt(vbl_farad / CMIM_DENSITY), 1)}

    vbl_mv = vbl_charge / (sides["vbl_side"] ** 2 * CMIM_DENSITY) * 1e3
    clamp_mv = clamp_charge / (sides["clamp_side"] ** 2 * CMIM_DENSITY) * 1e3
    return {
        "clamp_gate_ff": gate * 1e15, "clamp_charge_fc": clamp_charge * 1e15, "clamp_pf": clamp_farad * 1e12,
        "bitline_ff": bitline * 1e15, "vbl_charge_fc": vbl_charge * 1e15, "vbl_pf": vbl_farad * 1e12,
        "vbl_step_mv": vbl_mv, "clamp_step_mv": clamp_mv, **sides,
    }


# BLOCK

def follower_size(clamp, share=VBL_FOLLOWER_SHARE):
    """The VBL follower: the clamp's shape with its width scaled by the share, on a 10 nm grid per finger."""
    grid = 0.01 * clamp["ng"]
    width = round(clamp["w"] * share / grid) * grid
    return {"w": round(width, 3), "l": clamp["l"], "ng": clamp["ng"]}


def vbl_sink_size(follower_current, load_current, count=VBL_SINKS, length=VBL_SINK_L):
    """Sink devices under the VBL follower at the current density of the amplifier's load, so that vbl_g rests
    near the load's gate voltage while they sink the follower's current."""
    squares = follower_current / load_current * SHUNT_LOAD["w"] / SHUNT_LOAD["l"]
    return {"w": round(squares * length / count, 1), "l": length, "ng": 1}


def device_sizes(amplifier, clamp):
    small = {"w": 0.5, "l": 0.13, "ng": 1}
    pair = {"w": amplifier["fingers"] * AMP_FINGER_W, "l": AMP_L, "ng": amplifier["fingers"]}
    return {
        "MP_UNIT": dict(UNIT),
        "MP_EN_INV": dict(small), "MN_EN_INV": dict(small), "MP_PG_OFF": dict(small),
        "MN_AMP_OFF": dict(small), "MN_SHUNT_OFF": dict(small), "MP_DET_OFF": dict(small),
        "MP_IN_A": dict(pair), "MP_IN_B": dict(pair),
        "MN_LOAD_D": dict(LOAD), "MN_LOAD_O": dict(LOAD),
        "MP_DET_D": {"w": 1.0, "l": 2.0, "ng": 1}, "MN_DET_REF": dict(DETECT_REFERENCE),
        "MN_DET_CAS": {"w": 1.0, "l": 0.5, "ng": 1},
        "MP_START": {"w": 1.0, "l": 2.0, "ng": 1},
        "MN_SINK_D": {"w": 4.0, "l": 4.0, "ng": 1},
        "MN_REPLICA": dict(clamp),
        "MP_SHUNT_IN_A": dict(SHUNT_INPUT), "MP_SHUNT_IN_B": dict(SHUNT_INPUT),
        "MN_SHUNT_LOAD_D": dict(SHUNT_LOAD), "MN_SHUNT_LOAD_O": dict(SHUNT_LOAD),
    }


def block_op(sizing, corner, folder, slice_device, open_loop=False, enabled=True):
    cell = render_block(sizing)
    if open_loop:
        cell += "\n" + render_block(sizing, name="bandgap_open", probes=["amp_o"])
    names = ["vref", "isink", "iq1", "tap_a", "tap_b", "vclamp", "vbl", "rsrc", "vbl_gate", "vbl_load", "ifollow", "idd"]
    if open_loop:
        names += ["open_q1", "open_diff"]
    found = run("bandgap_op", folder, names, header=kit.corner_header(corner), cell=cell, open_loop=open_loop,
                enabled=enabled,
                fingers=COLUMN_SLICES, finger=slice_device["MP_REF"], finger_switch=slice_device["MP_REF_SW"],
                sweep=OPEN_SWEEP)
    return found


def detect_reference_current(corner, folder):
    """Current of MN_DET_REF with its gate and drain at the supply, from the device tables."""
    size = DETECT_REFERENCE
    point = tables.operating_point("nmos", corner, size["w"], size["l"], size["ng"], corner["vdd"], folder,
                                   vds=corner["vdd"])
    return point["ids"]


# ENGINE

def size(slice_path=sizes.SIZING, column_path=sizes.ROOT / "specs" / "column.toml", runs=RUNS):
    started = time.monotonic()
    runs = Path(runs)
    chosen = corners()
    slice_sizing = sizes.load_sizing(slice_path)
    slice_device = sizes.load_sizes(slice_path)
    column_spec = dict(sizes.load_toml(column_path), **slice_sizing["column"])
    share = slice_sizing["column"]["reference_share"]
    currents = slice_sizing["currents_ua"]
    i_ref = currents["tt_27"]["ref"] * 1e-6
    branch = share * i_ref
    unit_current = branch / CORE_UNITS

    # zero-TC ratio from each corner's Vbe curve
    curves = {name: vbe_curve(corner, runs / f"vbe_{name}") for name, corner in chosen.items()}
    ratios = {name: ztc_ratio(curve) for name, curve in curves.items()}
    ratio = sum(ratios.values()) / len(ratios)
    peaks = {name: peak_temperature(curve, ratio) for name, curve in curves.items()}

    # resistors at the typical corner
    fit = rppd_fit(chosen["tt_27"], runs / "rppd")
    core_volts = at_27(core_voltage(curves["tt_27"], ratio))
    r2 = core_volts / branch
    r3 = VREF_TARGET / branch

    amplifier = choose_amplifier(chosen["tt_27"], TAIL_UNITS * unit_current / 2)
    device = device_sizes(amplifier, slice_device["MN_CLAMP"])
    replica_units = max(1, round(currents["tt_27"]["replica"] * 1e-6 / unit_current))
    device["MN_VBL_FOLLOW"] = follower_size(slice_device["MN_CLAMP"])
    device["MP_VBL_DROP"] = dict(VBL_DROP)
    device["MN_VBL_SINK"] = vbl_sink_size(VBL_FOLLOWER_SHARE * replica_units * unit_current,
                                          VBL_TAIL_UNITS * unit_current / 2)
    caps = decoupling(slice_device, column_spec, chosen["tt_27"])
    sizing = {
        "device": device,
        "count": {"core": CORE_UNITS, "q2": Q2_COUNT, "tail": TAIL_UNITS, "master": MASTER_UNITS,
                  "detect": DETECT_COPIES, "vref": CORE_UNITS, "sink_feed": CORE_UNITS, "sink": COLUMN_SLICES,
                  "replica": replica_units, "shunt_tail": SHUNT_TAIL_UNITS,
                  "shunt": shunt_devices(replica_units), "vbl_tail": VBL_TAIL_UNITS, "vbl_sink": VBL_SINKS},
        "resistor": {"w": RPPD_W},
        "capacitor": {"amp": AMP_CAP, "clamp": caps["clamp_side"], "vbl": caps["vbl_side"],
                      "replica_source": caps["vbl_side"], "shunt_miller": SHUNT_MILLER,
                      "vbl_gate": VBL_GATE_CAP},
    }

    # trim against the block at tt_27: the core resistors for the sink current, R1 for a level VREF between
    # the ends of the range, and R3 for VREF and its tap
    scale = 1.0
    vref_scale = 1.0
    ratio_scale = 1.0
    for attempt in range(TRIMS + 1):
        trimmed_ratio = ratio * ratio_scale
        sizing["resistor"].update(resistor_lengths(r2 * scale, r2 * scale / trimmed_ratio, r3 * vref_scale, fit))
        sizing["resistor"]["zero"] = length_for(ZERO_OHM, fit)
        op = block_op(sizing, chosen["tt_27"], runs / f"trim_{attempt}", slice_device)
        ends = vref_ends(sizing, runs / f"trim_{attempt}")
        sink = op["isink"][0]
        scale *= sink / (COLUMN_SLICES * branch)
        vref_scale *= VREF_TARGET / op["vref"][0]
        ratio_scale *= ratio_correction(ends, op["vref"][0], curves["tt_27"], trimmed_ratio, core_volts)
    trimmed = {"core_scale": scale, "vref_scale": vref_scale, "isink_ua": sink * 1e6, "vref_v": op["vref"][0],
               "ratio": trimmed_ratio, "vref_cold_v": ends[0], "vref_hot_v": ends[1]}

    # operating points and start-up window at every corner
    operating = {}
    startup = {}
    loops = {}
    for name, corner in chosen.items():
        op = block_op(sizing, corner, runs / f"op_{name}", slice_device, open_loop=True)
        target = COLUMN_SLICES * share * currents[name]["ref"] * 1e-6
        operating[name] = {"vref_v": op["vref"][0], "isink_ua": op["isink"][0] * 1e6,
                           "sink_error_pct": 100 * (op["isink"][0] / target - 1), "iq1_ua": op["iq1"][0] * 1e6,
                           "taps_mv": (op["tap_a"][0] - op["tap_b"][0]) * 1e3, "tap_v": op["tap_a"][0],
                           "vclamp_v": op["vclamp"][0], "vbl_v": op["vbl"][0], "replica_source_v": op["rsrc"][0],
                           "vbl_gate_v": op["vbl_gate"][0], "vbl_load_v": op["vbl_load"][0],
                           "follower_ua": op["ifollow"][0] * 1e6,
                           "supply_ua": op["idd"][0] * 1e6}
        zero = zero_state_current(op["open_q1"], op["open_diff"], amplifier["three_sigma_mv"] * 1e-3)
        threshold = detect_reference_current(corner, runs / f"detect_{name}") / DETECT_COPIES
        startup[name] = {"zero": zero, "threshold": threshold, "operating": op["iq1"][0]}
        forced = [OPEN_SWEEP["start"] + index * OPEN_SWEEP["step"] for index in range(len(op["open_diff"]))]
        loops[name] = settling_prediction(amplifier, TAIL_UNITS * unit_current, loop_slope(forced, op["open_diff"]),
                                          AMP_CAP ** 2 * CMIM_DENSITY)
    startup_check = check_startup(startup)
    predicted = block_prediction(curves["tt_27"], sizing["resistor"], fit, share)
    spread = spread_prediction(amplifier, at_27(core_voltage(curves["tt_27"], trimmed_ratio)),
                               at_27(differences(curves["tt_27"])), trimmed_ratio, branch,
                               operating["tt_27"]["iq1_ua"] * 1e-6, tables.load_pelgrom(), chosen["tt_27"],
                               sizing["resistor"], device["MN_SINK_D"])

    return {
        "generator": "akaread.reference.engine",
        **sizing,
        "rules": {
            "branch_ua": branch * 1e6, "share": share, "unit_ua": unit_current * 1e6,
            "ztc_ratio": {"per_corner": ratios, "chosen": ratio, "peak_c": peaks,
                          "ptat_v_per_k": ptat_slope(curves["tt_27"])},
            "targets": {"vref_v": VREF_TARGET, "i_ref_ua": branch * 1e6 / share, "core_v": core_volts,
                        "r2_ohm": r2, "r1_ohm": r2 / ratio, "r3_ohm": r3},
            "rppd": fit, "amplifier": amplifier, "decoupling": caps,
            "startup_ua": {name: {key: value * 1e6 for key, value in point.items()} for name, point in startup.items()},
            "startup_margin": startup_check, "settling": loops, "spread": spread,
        },
        "predictions": predicted,
        "trim": trimmed,
        "operating": operating,
        "seconds": round(time.monotonic() - started, 1),
    }


def shunt_devices(replica_units, tail_units=SHUNT_TAIL_UNITS):
    """Shunt devices of the shunt load's size, so each carries the load's current and their gate rests at
    the load's gate voltage."""
    return max(1, round(replica_units / (tail_units / 2)))


def vref_ends(sizing, folder):
    """VREF at -40 and 125 C at tt_27 from the tempco bench of the block."""
    netlist = Path(folder) / "bandgap.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render_block(sizing))
    found = benches.run_bench("tempco", "tt_27", Path(folder) / "tempco", ["vref_cold_v", "vref_hot_v"], block=netlist)
    return found["vref_cold_v"][0], found["vref_hot_v"][0]


def ptat_slope(curve):
    """Mean slope (V/K) of the simulated Vbe difference over the range."""
    points = differences(curve)
    return (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])


def ratio_correction(ends, vref, curve, ratio, core_volts):
    """Factor on R2/R1 that levels VREF between the ends of the range, from the slope of the PTAT term."""
    return levelling_ratio(ends, vref, ratio, ptat_slope(curve), core_volts) / ratio


def levelling_ratio(ends, vref, ratio, ptat, core_volts):
    """R2/R1 that would level VREF between the ends of the range, from VREF at both ends with the ratio used."""
    cold, hot = ends
    slope = (hot - cold) / (TEMPS[-1] - TEMPS[0]) * core_volts / vref
    return ratio - slope / ptat


def resistance(length, fit):
    return fit["head"] + fit["per_um"] * length


def block_prediction(curve, lengths, fit, share):
    """VREF, I_REF and the branch current at 27 C from the drawn resistor lengths and the simulated Vbe curve.

    The branch carries Vbe over R2 and the Vbe difference over R1, and VREF is that current through R3."""
    r1 = resistance(lengths["r1"], fit)
    r2 = resistance(lengths["r2_upper"], fit) + resistance(lengths["r2_lower"], fit)
    r3 = resistance(lengths["r3_upper"], fit) + resistance(lengths["r3_lower"], fit)
    vbe = at_27([(point[0], point[1]) for point in curve])
    difference = at_27(differences(curve))
    branch = vbe / r2 + difference / r1
    return {"branch_ua": branch * 1e6, "vref_v": branch * r3, "i_ref_ua": branch / share * 1e6,
            "core_v": branch * r2, "r1_ohm": r1, "r2_ohm": r2, "r3_ohm": r3, "ratio": r2 / r1}


def resistor_lengths(r2, r1, r3, fit):
    return {
        "r1": length_for(r1, fit),
        "r2_upper": length_for(r2 * (1 - TAP), fit),
        "r2_lower": length_for(r2 * TAP, fit),
        "r3_upper": length_for(r3 * (1 - VBL / VREF_TARGET), fit),
        "r3_lower": length_for(r3 * VBL / VREF_TARGET, fit),
    }


def write(result, path=OUT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return path


def report(result):
    rules = result["rules"]
    ratio = rules["ztc_ratio"]
    amplifier = rules["amplifier"]
    lines = [
        f"bandgap: branch {rules['branch_ua']:.3f} uA ({rules['share']:g} of I_REF), unit {rules['unit_ua']:.3f} uA",
        "bandgap: zero-TC R2/R1 " + ", ".join(f"{name} {value:.3f}" for name, value in ratio["per_corner"].items())
        + f", chosen {ratio['chosen']:.3f}; predicted VREF peak "
        + ", ".join(f"{name} {value} C" for name, value in ratio["peak_c"].items()),
        f"bandgap: amplifier {amplifier['fingers']} fingers of {AMP_FINGER_W:g}/{AMP_L:g} um, 3 sigma "
        f"{amplifier['three_sigma_mv']:.2f} mV at the taps (limit {OFFSET_LIMIT_MV} mV)",
    ]
    for name, point in result["operating"].items():
        start = rules["startup_ua"][name]
        lines.append(
            f"bandgap: {name} VREF {point['vref_v']:.4f} V, sink {point['isink_ua']:.2f} uA "
            f"({point['sink_error_pct']:+.2f}% of 8 fingers' share), VCLAMP {point['vclamp_v']:.4f} V, "
            f"replica source {point['replica_source_v']:.4f} V, VBL {point['vbl_v']:.4f} V, Q1 {point['iq1_ua']:.3f} uA, "
            f"start-up threshold {start['threshold']:.3f} uA "
            f"above a zero state of {start['zero']:.4f} uA")
    follower, sink = result["device"]["MN_VBL_FOLLOW"], result["device"]["MN_VBL_SINK"]
    lines.append(f"bandgap: VBL follower {follower['w']:g}/{follower['l']:g} um, {VBL_FOLLOWER_SHARE:g} times the "
                 f"replica's width, {result['count']['vbl_sink']} sinks of {sink['w']:g}/{sink['l']:g} um")
    decoupling = rules["decoupling"]
    lines.append(f"bandgap: VCLAMP cap_cmim {decoupling['clamp_pf']:.2f} pF, VBL cap_cmim {decoupling['vbl_pf']:.2f} pF, "
                 f"predicted steps {decoupling['clamp_step_mv']:.2f} and {decoupling['vbl_step_mv']:.2f} mV when eight "
                 f"slices read; worst start-up corner {rules['startup_margin']['worst']}")
    predicted = result["predictions"]
    lines.append(f"bandgap: predicted from the drawn resistors VREF {predicted['vref_v']:.4f} V, I_REF "
                 f"{predicted['i_ref_ua']:.2f} uA, R2/R1 {predicted['ratio']:.3f}")
    return "\n".join(lines)



# MONTE CARLO OF THE AMPLIFIER ALONE

AMPLIFIER_SEED = 1401
AMPLIFIER_SAMPLES = 40


def amplifier_monte_carlo(sizing, folder, corner_name="tt_27", samples=AMPLIFIER_SAMPLES, seed=AMPLIFIER_SEED):
    """Input offsets (mV) of the first stage over mismatch samples, at the tap voltage of the operating point."""
    corner = dict(find_corner(corner_name))
    corner["process"] = f"{corner['process']}_mismatch"
    tap = sizing.get("operating", {}).get(corner_name, {}).get("tap_v")
    if not isinstance(tap, (int, float)) or isinstance(tap, bool) or not math.isfinite(tap):
        raise BandgapError(f"the sizing has no tap voltage at {corner_name}")
    found = run("bandgap_amplifier", folder, ["offset_mv"], header=kit.corner_header(corner),
                device=sizing["device"], count=sizing["count"], unit_current=sizing["rules"]["unit_ua"] * 1e-6,
                tap=tap, seed=seed, samples=samples)
    if len(found["offset_mv"]) != samples:
        raise BandgapError(f"{len(found['offset_mv'])} offsets printed for {samples} samples")
    return found["offset_mv"]


# SIGN-OFF RUNS

SIGNOFF_SPEC = BUILD / "signoff" / "readpath" / "spec"
SIGNOFF_TEMPCO = SIGNOFF_SPEC / "tempco"
SPREAD_SAMPLES = 40


def read_run(folder, figure):
    """The one value of a figure in the log of one sign-off run."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BandgapError(f"{log} is missing")
    found = results.parse_figures(log.read_text(), [figure])[figure]
    if len(found) != 1:
        raise BandgapError(f"{log}: {figure} printed {len(found)} times")
    return found[0]


def read_signoff_figure(bench, figure, corner="tt_27", folder=SIGNOFF_SPEC):
    """One figure of a bench's nominal run at one corner in the last sign-off."""
    run = Path(folder) / bench / corner
    if not run.is_dir():
        raise BandgapError(f"{run} is missing; run the sign-off first")
    return read_run(run, figure)


def read_samples(figure, folder=SIGNOFF_TEMPCO, corner="tt_27", samples=SPREAD_SAMPLES):
    """One figure of every mismatch sample of a sign-off run, read from its run folders."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BandgapError(f"{folder} is missing; run the sign-off first")
    if (folder / f"{corner}_sample_{samples + 1}").exists():
        raise BandgapError(f"{folder} holds more than {samples} samples")
    return [read_run(folder / f"{corner}_sample_{index}", figure) for index in range(1, samples + 1)]
