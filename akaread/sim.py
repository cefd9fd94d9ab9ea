from pathlib import Path

from akaread import kit, ngspice, results


def corner(name):
    """A corner of the locked table, or else one of specs/crossings.toml."""
    for table in (kit.corners(), kit.corners(kit.CROSSINGS)):
        if name in table:
            return table[name]
    raise kit.KitError(f"no corner {name} in the locked table or specs/crossings.toml")


def run_bench(deck, corner_name, folder, figures, netlists, seed=None):
    """One bench at one corner, in its own folder; returns the figures it printed.

    netlists maps each cell that the bench holds to its netlist text, which is written into the folder as
    CELL.spice. deck(corner, paths) gives the deck for the corner and those paths. With a seed, the corner's
    mismatch section is used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell, text in netlists.items():
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(text)
    chosen = corner(corner_name)
    if seed is not None:
        chosen = dict(chosen, process=f"{chosen['process']}_mismatch")
    return results.parse_figures(ngspice.run_deck(deck(chosen, paths), folder), figures)
