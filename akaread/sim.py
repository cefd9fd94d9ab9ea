from pathlib import Path

from akaread import kit, ngspice, render, results, sizes


def corner(name):
    """A corner of the locked table, or else one of specs/crossings.toml."""
    for table in (kit.corners(), kit.corners(kit.CROSSINGS)):
        if name in table:
            return table[name]
    raise kit.KitError(f"no corner {name} in the locked table or specs/crossings.toml")


def run_bench(bench, corner_name, folder, figures, sizes_path=sizes.HAND_SIZES):
    """One bench on the schematic at one corner, in its own folder; returns the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "csa_slice.spice"
    netlist.write_text(render.render_cell(sizes_path=sizes_path))
    device = sizes.load_sizes(sizes_path)
    deck = render.render_bench(bench, device, standalone=True, corner=corner(corner_name), cell_netlist=netlist)
    return results.parse_figures(ngspice.run_deck(deck, folder), figures)
