from akaread import tables
from akaread.slice.spec import CELL_UNITS, COPY_RATIO, CROWBAR, CYCLE_NS, DRAIN_PER_UM, LOAD, UNIT


# MIRRORING WINDOW
def mirroring_window(corners, currents):
    """Gate-voltage separation of I_LRS and I_HRS at a diode-connected PMOS and NMOS of the P_CELL size."""
    found = {}
    width = CELL_UNITS * UNIT["w"]
    for name, corner in corners.items():
        row = {}
        for kind in ("pmos", "nmos"):
            curves = tables.load_corner(kind, corner)
            high = curves.bias(UNIT["l"], width, currents[name]["lrs"])["vgs"]
            low = curves.bias(UNIT["l"], width, currents[name]["hrs"])["vgs"]
            row[f"{kind}_mv"] = (high - low) * 1e3
        found[name] = row
    return found


# ENERGY
def switched_capacitance(corner, device, common):
    """Capacitance charged from the supply in one read (F): the rising latch node, the buffers, saeb and enb."""
    def gate(name, kind):
        return tables.gate_capacitance(kind, corner, device[name]["w"], device[name]["l"])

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
