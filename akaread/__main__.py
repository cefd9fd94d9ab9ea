import argparse
import sys

from akaread import BUILD, kit, ngspice, render, results, sizes, tables
from akaread.checks import CheckError
from akaread.reference.netlist import BandgapError
from akaread.slice.column import ColumnError
from akaread.slice.spec import SizingError
from akaread.slice.trip import TripError


def command_render(arguments):
    from akaread.reference import benches as reference_benches
    from akaread.slice import benches as slice_benches
    for path in slice_benches.write_all() + reference_benches.write_all():
        print(f"wrote {path.relative_to(BUILD.parent)}")


def command_size(arguments):
    from akaread.slice import engine, spec
    result = engine.size(spec.load_spec(arguments.spec))
    path = engine.write(result)
    print(engine.report(result))
    print(f"sizing: wrote {path.relative_to(BUILD.parent)}")


def command_size_bandgap(arguments):
    from akaread.reference import engine
    result = engine.size()
    path = engine.write(result)
    print(engine.report(result))
    print(f"bandgap: wrote {path.relative_to(BUILD.parent)}")


def command_tables(arguments):
    written, pelgrom, seconds = tables.build(jobs=arguments.jobs)
    print(f"tables: wrote {len(written)} files into {tables.TABLES.relative_to(BUILD.parent)} in {seconds:.1f} s")
    print(f"{'device':8} {'A_VT (mV um)':>13} {'rms':>6} {'A_beta (% um)':>14} {'rms':>6} {'kit A_VT':>9}")
    for kind, fit in pelgrom["devices"].items():
        kit_a_vt = 2 ** 0.5 * fit["kit"]["delvto"]
        print(
            f"{kind:8} {fit['a_vt'] * 1e3:13.3f} {fit['residual_vt_rms']:6.1%} {fit['a_beta'] * 100:14.3f}"
            f" {fit['residual_beta_rms']:6.1%} {kit_a_vt * 1e3:9.3f}"
        )


def command_coupling(arguments):
    from akaread.checks import coupling
    couplings = coupling.read_couplings(arguments.netlist)
    rows = coupling.balance(couplings)
    failed = [row for row in rows if not row.passed]
    total = coupling.totals(couplings)
    print(f"coupling onto X and Y in {arguments.netlist}")
    print(coupling.report(rows))
    print(f"total on X {total.onto_x * 1e15:.2f} fF, on Y {total.onto_y * 1e15:.2f} fF, {total.difference:.1%} apart "
          f"(limit {coupling.TOTAL_RELATIVE:.0%}): {'pass' if total.passed else 'FAIL'}")
    # The copy drains join X and Y through the drain switches while the read lasts. Their totals are
    # printed only, because the offset bench of the sign-off judges what they do.
    drains = coupling.totals(couplings, ("xdrn", "ydrn"))
    print(f"total on xdrn {drains.onto_x * 1e15:.2f} fF, on ydrn {drains.onto_y * 1e15:.2f} fF, "
          f"{drains.difference:.1%} apart (printed only)")
    status = 0
    if failed:
        worst = coupling.worst(failed)
        print(f"coupling: {len(failed)} switching nets load X and Y unequally; worst {worst.net}, "
              f"{worst.difference * 1e15:+.3f} fF against {worst.limit * 1e15:.3f} fF", file=sys.stderr)
        status = 1
    if not total.passed:
        print(f"coupling: the totals on X and Y are {total.difference:.1%} apart", file=sys.stderr)
        status = 1
    if not status:
        print("coupling: every switching net loads X and Y within its limit, and so do the totals")
    return status


def command_check(arguments):
    from akaread.checks import layout_check
    return layout_check.cli(arguments.rest)


def command_views(arguments):
    from akaread.views import command
    return command.cli(arguments.rest)


def command_trip(arguments):
    from akaread.slice import trip
    trip.main(jobs=arguments.jobs)


def command_layout(arguments):
    from akaread import layout
    return layout.main()


def command_sim(arguments):
    from akaread.slice import benches
    folder = BUILD / "runs" / f"{arguments.bench}_{arguments.corner}"
    block = None
    if arguments.bench in benches.BLOCK_BENCHES:
        from akaread.reference import netlist
        block = netlist.render_block(netlist.load())
    found = benches.run_bench(arguments.bench, arguments.corner, folder, arguments.figures, block=block)
    for name, values in found.items():
        print(f"{name} = {' '.join(f'{value:.6g}' for value in values)}")


def sizing_spec():
    from akaread.slice import spec
    return spec.SPEC


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] in (["loop"], ["powerup"]):
        # Both keep their own options (akaread loop --help).
        from akaread.reference import loop, powerup
        return {"loop": loop, "powerup": powerup}[argv[0]].main(argv[1:])
    if argv[:1] == ["views"]:
        # The views keep their own options (akaread views KIND --help).
        return command_views(argparse.Namespace(rest=argv[1:]))
    if argv[:1] == ["check"]:
        # The layout checks keep their own options (akaread check --help).
        return command_check(argparse.Namespace(rest=argv[1:]))
    parser = argparse.ArgumentParser(prog="akaread")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("render", help="netlists and benches into build/").set_defaults(run=command_render)
    sizer = commands.add_parser("size", help="sizes and predictions of the slice into build/sizing/")
    sizer.add_argument("--spec", default=str(sizing_spec()))
    sizer.set_defaults(run=command_size)
    commands.add_parser("size-bandgap", help="sizes and predictions of the reference block into build/sizing/"
                        ).set_defaults(run=command_size_bandgap)
    table = commands.add_parser("tables", help="gm/ID tables and Pelgrom fit into build/tables/")
    table.add_argument("--jobs", type=int, default=None, help="pool workers, one per core by default")
    table.set_defaults(run=command_tables)
    check = commands.add_parser("coupling", help="coupling of every net onto X and Y in the extracted slice")
    check.add_argument("netlist", nargs="?", default=str(BUILD / "signoff" / "readpath" / "netlists" / "csa_slice.spice"))
    check.set_defaults(run=command_coupling)
    rules = commands.add_parser("check", add_help=False,
                                help="own layout checks on every planned block (python -m akaread check --help)")
    rules.add_argument("rest", nargs=argparse.REMAINDER)
    rules.set_defaults(run=command_check)
    commands.add_parser("views", add_help=False,
                        help="views of csa_slice into build/views/: model (Verilog, xschem), lef, liberty")
    stepped = commands.add_parser("trip", help="trip current of the schematic and the extracted slice")
    stepped.add_argument("--jobs", type=int, default=None, help="pool workers, one per core by default")
    stepped.set_defaults(run=command_trip)
    commands.add_parser("layout", help="Magic layout into build/gds/").set_defaults(run=command_layout)
    bench = commands.add_parser("sim", help="one bench at one corner on the schematic")
    bench.add_argument("bench")
    bench.add_argument("--corner", default="tt_27")
    bench.add_argument("--figures", nargs="+", default=["delay_ns"])
    bench.set_defaults(run=command_sim)
    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (kit.KitError, sizes.SizeError, render.RenderError, ngspice.SimulationError, results.ResultError,
            tables.TableError, CheckError, TripError, SizingError, ColumnError, BandgapError) as error:
        print(f"akaread: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
