import math

from akaread.slice import estimate
from akaread.slice.mirrors import device_sizes
from akaread.slice.spec import FINGER_UNITS, INTEGRATIONS, LATCH_WIDTHS, LOAD, WIRING_X, WIRING_XY, SizingError


# LATCH AND DELAY
def latch_estimates(clamp, currents, design, runs):
    """{(latch width, integration): (estimate at ss_125 with wiring, estimate at ff_m40)} of an LRS read.

    The latch estimates do not depend on the share, so they are run once per latch width and integration."""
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
    return latches


def peak_at_sae(fast, wiring=WIRING_X, between=WIRING_XY):
    """Highest level of X or Y when SAE rises (V), from an estimate without wiring, with the wiring allowance
    added: the common mode falls as the wiring adds to the common-mode capacitance, and the difference as the
    wiring and twice the wiring between X and Y add to the differential one (estimate.node_capacitance)."""
    common, differential = fast["common_ff"] * 1e-15, fast["differential_ff"] * 1e-15
    if common <= 0 or differential <= 0:
        raise SizingError(f"the estimate's node capacitances must be positive, got {common} and {differential} F")
    level = fast["common_mode_v"] * common / (common + wiring)
    difference = fast["difference_mv"] * 1e-3 * differential / (differential + wiring + 2 * between)
    return level + difference / 2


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
