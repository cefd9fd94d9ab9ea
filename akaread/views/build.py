import argparse
import sys

from akaread import kit, render, sizes
from akaread.views import NETLIST, OUT, ViewError, shown, verilog, xschem


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akaread views",
                                     description="behavioural Verilog model and xschem views of csa_slice")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--sizing", default=str(sizes.SIZING))
    parser.add_argument("--netlist", default=str(NETLIST))
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        model, delay = verilog.write(arguments.out, arguments.sizing, arguments.netlist)
        symbol, bench = xschem.write(arguments.out, arguments.netlist, sizing_path=arguments.sizing)
    except (ViewError, kit.KitError, sizes.SizeError, render.RenderError) as error:
        print(f"akaread views: {error}", file=sys.stderr)
        return 1
    print(f"views: wrote {shown(model)} with a sense delay of {delay:.3f} ns at tt_27 (engine estimate)")
    for path in (symbol, bench):
        print(f"views: wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
