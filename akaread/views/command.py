import argparse
import sys

from akaread.checks import CheckError
from akaread.kit import KitError
from akaread.views import ViewError

KINDS = ("model", "lef", "liberty")


def cli(argv=None):
    """python -m akaread views KIND ...: model (Verilog and xschem), lef or liberty."""
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in KINDS:
        print(f"usage: akaread views {{{','.join(KINDS)}}} [options]", file=sys.stderr)
        return 2
    kind, rest = argv[0], argv[1:]
    if kind == "model":
        from akaread.views import build
        return build.main(rest)
    if kind == "liberty":
        from akaread.views import liberty
        return liberty.main(["liberty", *rest])

    from akaread.views import lef

    parser = argparse.ArgumentParser(prog="akaread views lef", description="LEF abstract of a drawn block into build/views/")
    parser.add_argument("cells", nargs="*", default=[lef.CELL])
    arguments = parser.parse_args(rest)
    try:
        return lef.command(arguments) or 0
    except (ViewError, CheckError, KitError) as error:
        print(f"akaread: {error}", file=sys.stderr)
        return 1
