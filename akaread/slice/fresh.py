import argparse
import os
import re
import sys
from pathlib import Path

from akaread import ngspice, results, sizes
from akaread.render import RenderError
from akaread.slice import benches, montecarlo

SEED_SHIFT = 1000  # past every seed that the sign-off draws, so these samples are new ones
SEED_LINE = re.compile(r"^\s*\.options?\s+seed\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class FreshError(RuntimeError):
    pass


def shifted_header(text, shift=SEED_SHIFT):
    """The corner header with its one seed moved on by shift, and the new seed."""
    found = SEED_LINE.findall(text)
    if len(found) != 1:
        raise FreshError(f"the header sets the seed {len(found)} times, not once")
    if not found[0].isdigit():
        raise FreshError(f"the header's seed '{found[0]}' is not a whole number")
    seed = int(found[0]) + shift
    return SEED_LINE.sub(f".option seed={seed}", text), seed


def fresh_deck(header, netlist, body):
    """The offset bench's body under its own title, with the shifted header and the cell netlist."""
    title, _, rest = body.partition("\n")
    if not title.startswith("*"):
        raise FreshError("the offset bench has no title line")
    return f"{title}\n{header.rstrip()}\n.include {netlist}\n{rest}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m akaread.slice.fresh",
                                     description="offset bench of the slice on mismatch samples past the sign-off's")
    parser.add_argument("--shift", type=int, default=SEED_SHIFT, help="added to the sign-off's seed")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if not (header and netlist and folder):
            raise FreshError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise FreshError(f"{path} is missing")
        text, seed = shifted_header(Path(header).read_text(), arguments.shift)
        body = benches.render_bench("offset", sizes.load_sizes())
        output = ngspice.run_deck(fresh_deck(text, Path(netlist).resolve(), body), folder, "offset")

        # The Monte Carlo reader refuses a trip at the range edge, as it does for the sign-off's samples.
        offset = montecarlo.read_sample(Path(folder) / "offset.out")
        band = results.parse_figures(output, ["band_ua"])["band_ua"]
        if len(band) != 1:
            raise FreshError(f"the offset bench printed band_ua {len(band)} times")
        print(f"seed = {seed}")
        print(f"offset_ua = {offset:.6g}")
        print(f"band_ua = {band[0]:.6g}")
    except (FreshError, RenderError, sizes.SizeError, ngspice.SimulationError, results.ResultError,
            montecarlo.MonteCarloError) as error:
        print(f"fresh: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
