import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ResultError(RuntimeError):
    pass


def parse_figures(text, names):
    """Every value printed as 'name = number' for the names wanted, in order of appearance."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        raw = match.group(2)
        try:
            value = float(raw)
        except ValueError:
            raise ResultError(f"{match.group(1)} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ResultError(f"{match.group(1)} is not finite: {raw!r}")
        found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise ResultError(f"no value printed for {', '.join(missing)}")
    return found
