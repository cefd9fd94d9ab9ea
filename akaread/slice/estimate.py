import math
from dataclasses import dataclass

from akaread import BUILD, kit, ngspice, render, results, sizes
from akaread.slice import benches

LOG2 = math.log(2)
QUANTITIES = ("gm", "ids", "cgg", "cgsol", "cgdol", "cjd")


@dataclass
class Probe:
    name: str
    kind: str
    bias: str


def feeder(device):
    """The device whose drain feeds X: the drain switch where the copy has one, else the copy itself."""
    return "MP_DRAIN_X" if "MP_DRAIN_X" in device else "MP_CELL_COPY"


def probes(device=None):
    wanted = [
        ("MN_LAT_X", "cm"), ("MP_LAT_X", "cm"), ("MP_LAT_X", "full"),
        ("MN_LAT_X", "half"), ("MP_LAT_X", "half"),
        ("MN_BUF_X1", "half"), ("MP_BUF_X1", "half"),
        ("MN_BUF_X2", "half"), ("MP_BUF_X2", "half"), ("MP_BUF_X2", "full"),
        ("MN_RST_X", "half"), ("MN_EQ", "half"), (feeder(device or {}), "half"),
        ("MN_SAE_INV", "full"), ("MN_SAE_INV", "half"), ("MP_SAE_INV", "half"),
        ("MP_TAIL", "half"),
    ]
    return [Probe(name, "nmos" if name.startswith("MN") else "pmos", bias) for name, bias in wanted]


def operating_points(device, corner, folder, common_mode):
    deck = render.render(
        "benches/latch_op.sp.j2",
        header=kit.corner_header(corner),
        device=device,
        probes=probes(device),
        quantities=QUANTITIES,
        common_mode=f"{common_mode:.4f}",
    )
    output = ngspice.run_deck(deck, folder, name="latch_op")
    names = [f"{probe.name}_{probe.bias}_{quantity}" for probe in probes(device) for quantity in QUANTITIES]
    figures = results.parse_figures(output, names)
    return {name: values[0] for name, values in figures.items()}


def gate(point, name, bias="half"):
    # PSP's cgg is the intrinsic part only; the overlaps are reported apart.
    return sum(point[f"{name}_{bias}_{part}"] for part in ("cgg", "cgsol", "cgdol"))


def drain(point, name, bias="half"):
    return point[f"{name}_{bias}_cjd"] + point[f"{name}_{bias}_cgdol"]


def node_capacitance(point, wiring=0.0, between=0.0, feeding="MP_CELL_COPY"):
    """Capacitance of X to a common-mode swing and to a differential one.

    The overlaps of the cross-coupled pair lie between X and Y, so they carry no charge in common mode
    and count twice in differential mode. So does wiring between X and Y (between); other wiring adds to both.
    """
    miller = point["MN_LAT_X_half_cgdol"] + point["MP_LAT_X_half_cgdol"] + between / 2
    common = (
        gate(point, "MN_LAT_X") + gate(point, "MP_LAT_X") + gate(point, "MN_BUF_X1") + gate(point, "MP_BUF_X1")
        + drain(point, "MN_LAT_X") + drain(point, "MP_LAT_X") + drain(point, "MN_RST_X") + drain(point, "MN_EQ")
        + drain(point, feeding) + wiring + between - 2 * miller
    )
    return common, common + 4 * miller


def integration(device, design, timing, common, differential):
    """Common mode and difference of X and Y when SAE rises, for an LRS read."""
    ratio = device["MP_CELL_COPY"]["w"] / device["MP_CELL"]["w"]
    window = timing["integrate_ns"] * 1e-9
    common_mode = ratio * (design["i_lrs"] + design["i_ref"]) / 2 * window / common
    difference = ratio * abs(design["i_lrs"] - design["i_ref"]) * window / differential
    return common_mode, difference


def lrs_delay(point, node, common_mode, difference, timing, vdd):
    """SAE to OUT: SAE inverter, small-signal regeneration, slew of X, last buffer."""

    def value(name, bias, quantity):
        return point[f"{name}_{bias}_{quantity}"]

    def stage(driver, load):
        resistance = 0.75 * vdd / value(driver, "full", "ids")
        return LOG2 * resistance * load

    # The PMOS half starts only once saeb has fallen. SAE is a ramp, so half its edge is added to the
    # step response of the inverter, and its output must fall all the way (2.2 RC) before the PMOS
    # tails conduct fully.
    sae_load = gate(point, "MP_TAIL")
    sae_load += drain(point, "MN_SAE_INV") + drain(point, "MP_SAE_INV")
    inverter = timing["edge_ns"] * 1e-9 / 2 + stage("MN_SAE_INV", sae_load) * 2.2 / LOG2

    # Small signal until the losing side cuts off, at a quarter of the supply.
    transconductance = value("MN_LAT_X", "cm", "gm") + value("MP_LAT_X", "cm", "gm")
    tau = node / transconductance
    split = vdd / 4
    regeneration = tau * math.log(split / min(difference, split))

    # Then the PMOS half alone pulls X on to three quarters of the supply, where the first buffer has switched.
    swing = max(0.75 * vdd - (common_mode + split / 2), 0.0)
    slew = node * swing / value("MP_LAT_X", "full", "ids")

    out_load = timing["load_ff"] * 1e-15 + drain(point, "MN_BUF_X2") + drain(point, "MP_BUF_X2")
    last = stage("MP_BUF_X2", out_load)

    parts = {
        "node_ff": node * 1e15,
        "common_mode_v": common_mode,
        "difference_mv": difference * 1e3,
        "tau_ps": tau * 1e12,
        "sae_inverter_ps": inverter * 1e12,
        "regeneration_ps": regeneration * 1e12,
        "slew_ps": slew * 1e12,
        "last_buffer_ps": last * 1e12,
    }
    parts["delay_ns"] = (inverter + regeneration + slew + last) * 1e9
    return parts


def estimate(corner_name="tt_27", folder=None, device=None, design=None, timing=None, wiring=0.0, between=0.0):
    """Sensing delay of an LRS read, with the currents of design (i_lrs, i_ref) and optional wiring on X."""
    corner = kit.corners()[corner_name]
    device = device or sizes.load_sizes()
    design = design or sizes.design_currents()
    timing = timing or benches.bench_values(device)["timing"]
    folder = folder or BUILD / "runs" / f"estimate_{corner_name}"
    feeding = feeder(device)

    # Capacitances hardly move with bias, so a first pass at VDD/2 sets the common mode for the second.
    first = operating_points(device, corner, folder, corner["vdd"] / 2)
    common_mode, _ = integration(device, design, timing, *node_capacitance(first, wiring, between, feeding))
    point = operating_points(device, corner, folder, min(common_mode, corner["vdd"] / 2))
    common, differential = node_capacitance(point, wiring, between, feeding)
    common_mode, difference = integration(device, design, timing, common, differential)
    parts = lrs_delay(point, differential, common_mode, difference, timing, corner["vdd"])
    parts["common_ff"] = common * 1e15
    parts["differential_ff"] = differential * 1e15
    return parts


if __name__ == "__main__":
    for name, number in estimate().items():
        print(f"{name} = {number:.4g}")
