import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from akaread import BUILD, kit, ngspice, render, results, sim, sizes, tables
from akaread.checks.coupling import EXTRACTED
from akaread.slice import benches

FIGURES = ("out_v", "outb_v", "cell_ua", "iref_ua", "bl_v")
STEPS = 9  # bisection steps on the cell length
RUNS = BUILD / "runs" / "trip"


class TripError(RuntimeError):
    pass


def read_once(corner_name, length, netlist, folder):
    """One read of a cell of the given rppd length: the state read and the cell and reference currents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    device = sizes.load_sizes()
    values = benches.bench_values(device)
    deck = render.render("benches/trip.sp.j2", header=kit.corner_header(sim.corner(corner_name)),
                         cell_netlist=str(Path(netlist).resolve()), cell_l=f"{length:.4f}", **values)
    figures = {name: found[0] for name, found in results.parse_figures(ngspice.run_deck(deck, folder, "trip"), FIGURES).items()}
    figures["state"] = read_state(figures["out_v"], figures["outb_v"], sim.corner(corner_name)["vdd"])
    return figures


def read_state(out_v, outb_v, vdd):
    """The state read: exactly one output above half the supply when the read ends, or else none."""
    out, outb = out_v > vdd / 2, outb_v > vdd / 2
    return "lrs" if out and not outb else "hrs" if outb and not out else "none"


def bisect(corner_name, netlist, folder, low, high, counts_as_lrs, steps):
    """Bisects the cell length between a read taken as LRS and one that is not, in steps bounded by count."""
    folder = Path(folder)
    ends = {name: read_once(corner_name, length, netlist, folder / name) for name, length in (("low", low), ("high", high))}
    if not counts_as_lrs(ends["low"]["state"]) or counts_as_lrs(ends["high"]["state"]):
        raise TripError(f"{corner_name}: no flip between {low:g} um ({ends['low']['state']}) and {high:g} um "
                        f"({ends['high']['state']}) on {netlist}")
    lrs, other = ends["low"], ends["high"]
    for step in range(steps):
        middle = math.sqrt(low * high)
        point = read_once(corner_name, middle, netlist, folder / f"step{step}")
        if counts_as_lrs(point["state"]):
            low, lrs = middle, point
        else:
            high, other = middle, point
    return (lrs["cell_ua"] + other["cell_ua"]) / 2, (lrs["cell_ua"] - other["cell_ua"]) / 2, lrs["iref_ua"]


def find_trip(corner_name, netlist, folder, low=None, high=None, steps=STEPS):
    """Cell currents at the edges of the LRS and HRS reads, and the trip between them.

    The LRS edge is the least in-read cell current that still reads LRS by the end of the read, and the HRS
    edge the greatest that still reads HRS. A read that has not resolved when EN falls lies between them."""
    column = benches.bench_values(sizes.load_sizes())["column"]
    low = low if low is not None else column["lrs_l"]
    high = high if high is not None else column["hrs_l"]
    folder = Path(folder)
    lrs_edge, lrs_step, iref = bisect(corner_name, netlist, folder / "lrs", low, high, lambda state: state == "lrs", steps)
    hrs_edge, hrs_step, _ = bisect(corner_name, netlist, folder / "hrs", low, high, lambda state: state != "hrs", steps)
    return {
        "trip_ua": (lrs_edge + hrs_edge) / 2,
        "lrs_edge_ua": lrs_edge,
        "hrs_edge_ua": hrs_edge,
        "resolution_ua": max(lrs_step, hrs_step),
        "iref_ua": iref,
    }


def trip_job(job):
    corner_name, label, netlist = job
    return corner_name, label, find_trip(corner_name, netlist, RUNS / f"{label}_{corner_name}")


def main(corners=("tt_27", "ss_125"), extracted=EXTRACTED, jobs=None):
    if not Path(extracted).is_file():
        raise TripError(f"{extracted} is missing; run signoff first, which extracts the slice")
    schematic = RUNS / "csa_slice.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(benches.render_cell())
    work = [(corner, label, path) for corner in corners for label, path in (("schematic", schematic), ("extracted", extracted))]
    with ProcessPoolExecutor(max_workers=jobs or tables.default_jobs()) as pool:
        found = list(pool.map(trip_job, work))
    print(f"{'corner':8} {'netlist':10} {'HRS edge':>9} {'LRS edge':>9} {'trip (uA)':>10} {'+/-':>5} {'I_REF (uA)':>11}"
          f" {'trip - I_REF':>13}")
    for corner, label, figures in found:
        print(f"{corner:8} {label:10} {figures['hrs_edge_ua']:9.2f} {figures['lrs_edge_ua']:9.2f} {figures['trip_ua']:10.2f}"
              f" {figures['resolution_ua']:5.2f} {figures['iref_ua']:11.2f} {figures['trip_ua'] - figures['iref_ua']:13.2f}")
    return found
