import argparse
import math
import sys

from akaread import BUILD
from akaread.checks import CheckError, centroid, gds, layout_rules

SLICE = BUILD / "gds" / "csa_slice.gds"
HEADINGS = ("check", "figure", "limit", "where", "result")


def point(where):
    return f"({where.x:.3f}, {where.y:.3f})"


def box(where):
    return f"({where.left:.3f}, {where.bottom:.3f})-({where.right:.3f}, {where.top:.3f})"


def verdict(passed):
    return "pass" if passed else "FAIL"


# ROWS OF EACH CHECK

def extblock_rows(layout, cell):
    cover = layout_rules.extblock_cover(layout, cell)
    if not cover.bodies:
        return [("EXTBlock", "no rppd body", "whole body", "", "pass")]
    if not cover.uncovered:
        return [("EXTBlock", f"every rppd body covered ({len(cover.bodies)})", "whole body", "", "pass")]
    return [("EXTBlock", f"{body.uncovered:.3f} of {body.area:.3f} um2 uncovered", "whole body", box(body.box), "FAIL")
            for body in cover.uncovered]


def latchup_rows(layout, cell):
    found = layout_rules.latchup(layout, cell)
    limit = f"{found.limit:g} um"
    if found.distance is None:
        return [("LU.b", "no N+ active in pwell", limit, "", "pass")]
    if math.isinf(found.distance):
        return [("LU.b", "no substrate tie", limit, point(found.where), "FAIL")]
    figure = f"{found.distance:.3f} um (grid {found.step:g} um, +{found.error:.3f})"
    return [("LU.b", figure, limit, point(found.where), verdict(found.passed))]


def spacing_rows(layout, cell):
    rows = []
    for found in layout_rules.wide_spacings(layout, cell):
        rule = found.rule
        limit = f"{rule.space:g} um, w > {rule.width:g}, run > {rule.run:g}"
        if not found.present:
            figure = f"no {rule.layer}"
        elif not found.wide:
            figure = f"no line wider than {rule.width:g} um"
        elif found.margin is None:
            figure = f"{found.wide} wide, none within {rule.space + layout_rules.SEARCH:g} um"
        else:
            figure = f"margin {found.margin:+.3f} um"
        where = box(found.pair) if found.pair is not None else ""
        rows.append((rule.name, figure, limit, where, verdict(found.passed)))
    return rows


def centroid_rows(layout, cell, expected):
    found = centroid.groups(layout, cell)
    names = {group.name for group in found}
    rows = [(f"{name} group", "missing", "expected", "", "FAIL") for name in expected if name not in names]
    if not found and not expected:
        rows.append(("centroid", "no common-centroid group", "", "", "pass"))
    for group in found:
        for device in group.devices:
            figure = f"{device.offset:+.1f} nm over {device.units} units"
            rows.append((f"{group.name} {device.name}", figure, f"{centroid.LIMIT:g} nm",
                         f"centroid {device.centroid / 1000:.3f}", verdict(device.passed)))
        ends = " ".join("dummy" if dummy else "member" for dummy in (group.left_dummy, group.right_dummy))
        worst = group.worst
        rows.append((f"{group.name} group", f"ends {ends}, worst {worst.name} {worst.offset:+.1f} nm",
                     "dummy at both ends", f"centre {group.centre / 1000:.3f}", verdict(group.passed)))
    return rows


# DRIVER

def table(rows):
    widths = [max(len(str(row[column])) for row in (HEADINGS, *rows)) for column in range(len(HEADINGS))]
    return "\n".join("  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
                     for row in (HEADINGS, *rows))


def check_cell(layout, cell, groups=()):
    """Every row of every check on one cell, a check that cannot run giving an ERROR row."""
    steps = (("EXTBlock", extblock_rows), ("LU.b", latchup_rows), ("spacing", spacing_rows),
             ("centroid", lambda layout, cell: centroid_rows(layout, cell, groups)))
    rows = []
    for name, step in steps:
        try:
            rows.extend(step(layout, cell))
        except CheckError as error:
            rows.append((name, str(error), "", "", "ERROR"))
    return rows


def main(paths, cell=None, groups=()):
    """Checks every GDS in paths (its only top cell, or the cell named) and returns 1 on any FAIL or ERROR.

    groups names the common-centroid groups that every checked cell must hold (MIRROR, for example).
    """
    failed = False
    for path in paths:
        try:
            layout, top = gds.load(path, cell)
        except CheckError as error:
            print(f"layout check: {error}", file=sys.stderr)
            failed = True
            continue
        rows = check_cell(layout, top, groups)
        print(f"{top.name} in {path}")
        print(table(rows))
        print()
        failed = failed or any(row[-1] != "pass" for row in rows)
    print(f"layout check: {'FAIL' if failed else 'pass'}")
    return 1 if failed else 0


def planned():
    """[(GDS, [group, ...])] for every block with a placement plan: the layout that the generator writes for
    it and the common-centroid groups that its plan asks for."""
    from akaread.layout import plan as plans
    from akaread.layout.rules import LayoutError

    found = []
    for path in sorted(plans.PLANS.glob("*.toml")):
        try:
            plan = plans.load(path)
        except LayoutError as error:
            raise CheckError(str(error)) from None
        found.append((BUILD / "gds" / f"{plan.cell}.gds", [group.name for group in plan.groups]))
    if not found:
        raise CheckError(f"no placement plan in {plans.PLANS}")
    return found


def cli(argv=None):
    parser = argparse.ArgumentParser(prog="akaread check", description="layout rules and common-centroid groups; "
                                     "with no GDS named, every planned block with the groups of its plan")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--cell", help="cell to check instead of the only top cell")
    parser.add_argument("--group", action="append", default=[], help="common-centroid group that must be present")
    arguments = parser.parse_args(argv)
    if arguments.gds:
        return main(arguments.gds, arguments.cell, arguments.group)
    try:
        blocks = planned()
    except CheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    status = 0
    for path, groups in blocks:
        status |= main([path], arguments.cell, [*groups, *arguments.group])
    return status


if __name__ == "__main__":
    sys.exit(cli())
