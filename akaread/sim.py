from pathlib import Path

from akaread import kit, ngspice, render, results, sizes


def corner(name):
    """A corner of the locked table, or else one of specs/crossings.toml."""
    for table in (kit.corners(), kit.corners(kit.CROSSINGS)):
        if name in table:
            return table[name]
    raise kit.KitError(f"no corner {name} in the locked table or specs/crossings.toml")


def run_bench(bench, corner_name, folder, figures, sizes_path=sizes.SIZING, seed=None):
    """One bench on the schematic at one corner, in its own folder; returns the figures it printed.

    With a seed, the corner's mismatch section is used and the bench draws one fixed sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "csa_slice.spice"
    netlist.write_text(render.render_cell(sizes_path=sizes_path))
    if bench in render.BLOCK_BENCHES:
        from akaread import bandgap
        (folder / "bandgap.spice").write_text(bandgap.render_block(bandgap.load()))
    device = sizes.load_sizes(sizes_path)
    chosen = corner(corner_name)
    if seed is not None:
        chosen = dict(chosen, process=f"{chosen['process']}_mismatch")
    deck = render.render_bench(bench, device, standalone=True, corner=chosen, cell_netlist=netlist, seed=seed,
                               sizing_path=sizes_path)
    return results.parse_figures(ngspice.run_deck(deck, folder), figures)
