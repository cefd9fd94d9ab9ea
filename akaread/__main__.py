import argparse
import sys

from akaread import BUILD, kit, ngspice, render, results, sim, sizes


def command_render(arguments):
    for path in render.write_all():
        print(f"wrote {path.relative_to(BUILD.parent)}")


def command_layout(arguments):
    from akaread import layout
    return layout.main()


def command_sim(arguments):
    folder = BUILD / "runs" / f"{arguments.bench}_{arguments.corner}"
    for name, values in sim.run_bench(arguments.bench, arguments.corner, folder, arguments.figures).items():
        print(f"{name} = {' '.join(f'{value:.6g}' for value in values)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akaread")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("render", help="netlists and benches into build/").set_defaults(run=command_render)
    commands.add_parser("layout", help="Magic layout into build/gds/").set_defaults(run=command_layout)
    bench = commands.add_parser("sim", help="one bench at one corner on the schematic")
    bench.add_argument("bench")
    bench.add_argument("--corner", default="tt_27")
    bench.add_argument("--figures", nargs="+", default=["delay_ns"])
    bench.set_defaults(run=command_sim)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (kit.KitError, sizes.SizeError, render.RenderError, ngspice.SimulationError, results.ResultError) as error:
        print(f"akaread: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
