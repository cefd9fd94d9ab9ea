import argparse
import sys
import time
from pathlib import Path

from akaread import BUILD, kit, ngspice, render, results
from akaread.reference.benches import BENCHES, NETLIST, SLICE, run_bench
from akaread.reference.netlist import BandgapError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m akaread.reference", description="one bench of the bandgap")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--block", default=str(NETLIST), help="bandgap netlist")
    parser.add_argument("--slice", default=str(SLICE), help="csa_slice netlist, for settle")
    parser.add_argument("--out", default=None, help="run folder, build/runs/BENCH_CORNER by default")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or BUILD / "runs" / f"{arguments.bench}_{arguments.corner}")
    start = time.monotonic()
    try:
        found = run_bench(arguments.bench, arguments.corner, folder, block=arguments.block, slice_netlist=arguments.slice)
    except (BandgapError, kit.KitError, render.RenderError, ngspice.SimulationError, results.ResultError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        print(f"{name} = {' '.join(f'{value:.6g}' for value in values)}")
    print(f"{arguments.bench} at {arguments.corner} took {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
