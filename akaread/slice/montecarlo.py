import math
import re
import statistics
from pathlib import Path

from akaread import BUILD

SIGNOFF_OFFSET = BUILD / "signoff" / "readpath" / "spec" / "offset"
SAMPLES = 40  # samples of the offset row in the locked table
# The prediction must lie within this ratio of the Monte Carlo sigma, which a factor of 2 breaks.
RATIO = 1.5
LINE = re.compile(r"(offset_ua|range_edge) = (\S+)")


class MonteCarloError(ValueError):
    pass


def read_sample(log):
    """The offset (uA) that one mismatch sample's run printed; a trip at the range edge is refused."""
    log = Path(log)
    if not log.is_file():
        raise MonteCarloError(f"{log} is missing")
    found = {"offset_ua": [], "range_edge": []}
    for line in log.read_text().splitlines():
        match = LINE.fullmatch(line.strip())
        if match:
            found[match[1]].append(match[2])
    for name, values in found.items():
        if len(values) != 1:
            raise MonteCarloError(f"{log}: {name} printed {len(values)} times")
    try:
        offset, edge = float(found["offset_ua"][0]), float(found["range_edge"][0])
    except ValueError:
        raise MonteCarloError(f"{log}: a printed figure is not a number") from None
    if not math.isfinite(offset):
        raise MonteCarloError(f"{log}: offset_ua is {offset}")
    if edge != 0:
        raise MonteCarloError(f"{log}: the bisection found no trip inside its range")
    return offset


def read_offsets(folder=SIGNOFF_OFFSET, corner="tt_27", samples=SAMPLES):
    """Offsets (uA) of every mismatch sample of a sign-off run, read from its run folders."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder} is missing; run the sign-off first")
    extra = folder / f"{corner}_sample_{samples + 1}"
    if extra.exists():
        raise MonteCarloError(f"{folder} holds more than {samples} samples")
    return [read_sample(folder / f"{corner}_sample_{index}" / "run.log") for index in range(1, samples + 1)]


def agrees(predicted, measured, ratio=RATIO):
    if predicted <= 0 or measured <= 0:
        raise MonteCarloError(f"sigmas must be positive, got {predicted} and {measured}")
    return 1 / ratio <= predicted / measured <= ratio


def compare(predicted, folder=SIGNOFF_OFFSET, samples=SAMPLES):
    """The predicted offset sigma against the sample sigma of the sign-off Monte Carlo (uA)."""
    offsets = read_offsets(folder, samples=samples)
    measured = statistics.stdev(offsets)
    return {"predicted_ua": predicted, "sigma_ua": measured, "mean_ua": statistics.mean(offsets),
            "samples": len(offsets), "agrees": agrees(predicted, measured)}
