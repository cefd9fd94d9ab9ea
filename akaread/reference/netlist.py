import json
from pathlib import Path

from akaread import BUILD, render, sizes

OUT = BUILD / "sizing" / "bandgap.json"
GROUPS = ("device", "count", "resistor", "capacitor")


class BandgapError(RuntimeError):
    pass


def render_block(sizing, name="bandgap", probes=(), source=OUT):
    source = Path(source)
    source = source.relative_to(sizes.ROOT) if source.is_absolute() and source.is_relative_to(sizes.ROOT) else source
    return render.render("cells/bandgap.spice.j2", sizes_source=str(source), name=name, probes=list(probes),
                         **{group: sizing[group] for group in GROUPS})


def load(path=OUT):
    """The engine's output, with every group present and every device size checked."""
    path = Path(path)
    if not path.is_file():
        raise BandgapError(f"{path} is missing; run python -m akaread size-bandgap")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BandgapError(f"{path}: {error}") from None
    missing = [group for group in GROUPS if not isinstance(found.get(group), dict)]
    if missing:
        raise BandgapError(f"{path} has no {', '.join(missing)}")
    try:
        found["device"] = {name: sizes.check_device(name, size) for name, size in found["device"].items()}
    except sizes.SizeError as error:
        raise BandgapError(f"{path}: {error}") from None
    return found
