import math
from pathlib import Path

from akaread import kit, ngspice, render, results

ACCESS = {"w": 4.0, "l": 0.13}  # um, access device of every cell
RPPD_W = 0.5  # um
STEPS = 12  # trimming passes, each a secant step on the log of the length
TOLERANCE = 0.002  # relative error of a trimmed current


class ColumnError(RuntimeError):
    pass


def currents(corner, lengths, folder, vbl=0.2, access=ACCESS):
    """Cell currents (A) with vbl across an access device and an rppd of each length (um)."""
    if not lengths or any(length <= 0 for length in lengths):
        raise ColumnError(f"rppd lengths must be positive, got {lengths}")
    deck = render.render("sizing/cell_op.sp.j2", header=kit.corner_header(corner), vbl=vbl, lengths=lengths,
                         access_w=access["w"] if access else None, access_l=access["l"] if access else None,
                         rppd_w=RPPD_W)
    names = [f"current{index}" for index in range(len(lengths))]
    figures = results.parse_figures(ngspice.run_deck(deck, folder, name="cells"), names)
    return [figures[name][0] for name in names]


def trim(corner, targets, folder, vbl=0.2, access=ACCESS):
    """rppd lengths (um) that carry each target current (A), trimmed together by secant steps on log(length)."""
    if any(target <= 0 for target in targets):
        raise ColumnError(f"target currents must be positive, got {targets}")
    sheet = 260.0  # ohm per square, first guess only
    lengths = [max(RPPD_W * (vbl / target) / sheet, 0.5) for target in targets]
    previous = None
    for step in range(STEPS):
        found = currents(corner, lengths, Path(folder) / f"pass{step}", vbl, access)
        errors = [got / target - 1 for got, target in zip(found, targets)]
        if all(abs(error) < TOLERANCE for error in errors):
            return lengths, found
        # The current falls roughly as 1/L, so the log of the current is close to linear in log L.
        slopes = [-1.0] * len(lengths)
        if previous is not None:
            for index, ((old_length, old_current), length, current) in enumerate(zip(previous, lengths, found)):
                if abs(math.log(length / old_length)) > 1e-9:
                    slopes[index] = math.log(current / old_current) / math.log(length / old_length)
        previous = list(zip(lengths, found))
        lengths = [length * math.exp(math.log(target / current) / slope)
                   for length, target, current, slope in zip(lengths, targets, found, slopes)]
    raise ColumnError(f"cell lengths did not trim to within {TOLERANCE:.1%} after {STEPS} passes: {errors}")
