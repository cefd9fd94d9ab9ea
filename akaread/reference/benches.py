from pathlib import Path

from akaread import BUILD, kit, ngspice, render, results, sim
from akaread.reference import netlist
from akaread.reference.netlist import GROUPS, BandgapError

BENCHES = ("tempco", "settle")
FIGURES = {
    "tempco": ("vref_dev_pct", "vref_v", "vref_peak_c", "isink_ua", "vce_max_v", "vref_cold_v", "vref_hot_v"),
    "settle": ("settle_us", "settle_ipref_us", "settle_vclamp_us", "tau_us", "ipref_ua", "vclamp_v", "vce_max_v"),
}
SIZING = BUILD / "sizing" / "bandgap.json"
NETLIST = BUILD / "cells" / "bandgap.spice"
SLICE = BUILD / "cells" / "csa_slice.spice"
SETTLE = {"en_ns": 100, "edge_ns": 0.05, "stop_us": 4, "step_ns": 5}


def load_sizes(path=SIZING):
    found = netlist.load(path)
    return {group: found[group] for group in GROUPS}


def render_block(sizes_path=SIZING):
    return netlist.render_block(netlist.load(sizes_path), source=sizes_path)


def needs_slice(bench):
    return bench == "settle"


def render_bench(bench, standalone=False, corner=None, netlists=()):
    if bench not in BENCHES:
        raise render.RenderError(f"{bench} is not a bench of the bandgap ({', '.join(BENCHES)})")
    netlists = [str(path) for path in netlists]
    if standalone and (corner is None or not netlists):
        raise render.RenderError("a standalone bench needs a corner and the cell netlists")
    header = kit.corner_header(corner) if standalone else None
    return render.render(f"benches/{bench}.sp.j2", standalone=standalone, header=header, netlists=netlists, **SETTLE)


def run_bench(bench, corner_name, folder, figures=None, block=NETLIST, slice_netlist=SLICE):
    """One bench of the block at one corner, in its own folder; returns the figures it printed."""
    netlists = [Path(block)] + ([Path(slice_netlist)] if needs_slice(bench) else [])
    for path in netlists:
        if not path.is_file():
            raise BandgapError(f"{path} is missing")
    deck = render_bench(bench, True, sim.corner(corner_name), [path.resolve() for path in netlists])
    output = ngspice.run_deck(deck, folder, bench)
    return results.parse_figures(output, figures or FIGURES[bench])


def write_all(out=BUILD, sizes_path=SIZING):
    written = [Path(out) / "cells" / "bandgap.spice"]
    written[0].parent.mkdir(parents=True, exist_ok=True)
    written[0].write_text(render_block(sizes_path))
    for bench in BENCHES:
        path = Path(out) / "benches" / f"{bench}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render_bench(bench))
        written.append(path)
    return written
