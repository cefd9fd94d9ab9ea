import argparse
import sys

from akaread import BUILD, kit, ngspice, render, results, sizes


def command_render(arguments):
    for path in render.write_all():
        print(f"wrote {path.relative_to(BUILD.parent)}")


def command_layout(arguments):
    from akaread import layout
    return layout.main()


def command_sim(arguments):
    table = kit.corners()
    if arguments.corner not in table:
        table = kit.corners(kit.CROSSINGS)
    if arguments.corner not in table:
        raise kit.KitError(f"no corner {arguments.corner} in the locked table or specs/crossings.toml")
    corner = table[arguments.corner]
    device = sizes.load_sizes()
    netlist = BUILD / "cells" / "csa_slice.spice"
    render.write_all()
    deck = render.render_bench(arguments.bench, device, standalone=True, corner=corner, cell_netlist=netlist)
    folder = BUILD / "runs" / f"{arguments.bench}_{arguments.corner}"
    output = ngspice.run_deck(deck, folder)
    for name, values in results.parse_figures(output, arguments.figures).items():
        print(f"{name} = {' '.join(f'{value:.6g}' for value in values)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akaread")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("render", help="netlists and benches into build/").set_defaults(run=command_render)
    commands.add_parser("layout", help="Magic layout into build/gds/").set_defaults(run=command_layout)
    sim = commands.add_parser("sim", help="one bench at one corner on the schematic")
    sim.add_argument("bench")
    sim.add_argument("--corner", default="tt_27")
    sim.add_argument("--figures", nargs="+", default=["delay_ns"])
    sim.set_defaults(run=command_sim)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (kit.KitError, sizes.SizeError, render.RenderError, ngspice.SimulationError, results.ResultError) as error:
        print(f"akaread: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
