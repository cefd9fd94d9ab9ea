from pathlib import Path

from akaread import BUILD, kit, sim, sizes
from akaread.render import RenderError, render

CELLS = ("csa_slice", "mirror_load")
BENCHES = ("delay", "energy", "neighbours", "offset", "clamp", "clamp_block", "clamp_repeat", "kickback",
           "margin")
BLOCK_BENCHES = ("neighbours", "clamp_block", "clamp_repeat")  # benches that hold the reference block


def bench_values(device, column_path=sizes.ROOT / "specs" / "column.toml", sizing_path=sizes.SIZING):
    """Values of every bench template: the fixed column and cycle settings, and the engine's choices."""
    column = sizes.load_toml(column_path)
    tables = {name: column.pop(name, None) for name in ("timing", "offset", "margin")}
    for name, table in tables.items():
        if table is None:
            raise RenderError(f"{column_path} has no [{name}] table")
    sizing = sizes.load_sizing(sizing_path)
    column.update(sizing["column"])
    timing = dict(tables["timing"], **sizing["timing"])
    if timing["resolve_ns"] > timing["hold_ns"]:
        raise RenderError(f"the read ends {timing['resolve_ns']} ns after SAE, after the cycle's {timing['hold_ns']} ns")
    reference = sizing["currents_ua"]["tt_27"]["ref"]
    offset = dict(tables["offset"], start_ua=reference, high_ua=3 * reference)
    schedule = {"en": 1.0, "period": timing["period_ns"], "edge": timing["edge_ns"]}
    schedule["pre"] = schedule["en"] + timing["settle_ns"]
    schedule["sae"] = schedule["pre"] + timing["integrate_ns"]
    schedule["end"] = schedule["sae"] + timing["resolve_ns"]
    schedule["off"] = schedule["sae"] + timing["hold_ns"]
    return {"device": device, "column": column, "load_ff": timing["load_ff"], "at": schedule, "timing": timing,
            "offset": offset, "margin": tables["margin"], "neighbours": sizing["neighbours"]}


def render_cell(cell="csa_slice", sizes_path=sizes.SIZING):
    device = sizes.load_sizes(sizes_path)
    source = Path(sizes_path)
    source = source.relative_to(sizes.ROOT) if source.is_absolute() and source.is_relative_to(sizes.ROOT) else source
    return render(f"cells/{cell}.spice.j2", device=device, sizes_source=str(source))


def render_bench(bench, device, standalone=False, corner=None, cell_netlist=None, seed=None, sizing_path=sizes.SIZING,
                 bandgap_netlist=None):
    values = bench_values(device, sizing_path=sizing_path)
    values["standalone"] = standalone
    values["seed"] = seed
    if standalone:
        if corner is None or cell_netlist is None:
            raise RenderError("a standalone bench needs a corner and the cell netlist")
        values["header"] = kit.corner_header(corner)
        values["cell_netlist"] = str(cell_netlist)
        values["bandgap_netlist"] = str(bandgap_netlist or Path(cell_netlist).with_name("bandgap.spice"))
    return render(f"benches/{bench}.sp.j2", **values)


def write_all(out=BUILD, sizes_path=sizes.SIZING):
    device = sizes.load_sizes(sizes_path)
    written = []
    for cell in CELLS:
        path = Path(out) / "cells" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render_cell(cell, sizes_path))
        written.append(path)
    for bench in BENCHES:
        path = Path(out) / "benches" / f"{bench}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render_bench(bench, device, sizing_path=sizes_path))
        written.append(path)
    return written


def run_bench(bench, corner_name, folder, figures, sizes_path=sizes.SIZING, seed=None, block=None):
    """One bench on the schematic at one corner, in its own folder; returns the figures it printed.

    A bench that holds the reference block needs the block's netlist text (block). With a seed, the corner's
    mismatch section is used and the bench draws one fixed sample."""
    netlists = {"csa_slice": render_cell(sizes_path=sizes_path)}
    if bench in BLOCK_BENCHES:
        if block is None:
            raise RenderError(f"the {bench} bench holds the reference block, so it needs the block's netlist")
        netlists["bandgap"] = block
    device = sizes.load_sizes(sizes_path)

    def deck(corner, paths):
        return render_bench(bench, device, standalone=True, corner=corner, cell_netlist=paths["csa_slice"], seed=seed,
                            sizing_path=sizes_path, bandgap_netlist=paths.get("bandgap"))

    return sim.run_bench(deck, corner_name, folder, figures, netlists, seed)
