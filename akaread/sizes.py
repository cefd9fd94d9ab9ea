import json
import tomllib
from pathlib import Path

from akaread import ROOT

SIZING = ROOT / "build" / "sizing" / "csa_slice.json"
DESIGN = ROOT / "specs" / "readpath.toml"
SIZE_KEYS = ("w", "l", "ng")


class SizeError(ValueError):
    pass


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None


def check_device(name, size):
    for key in SIZE_KEYS:
        if key not in size:
            raise SizeError(f"device {name} has no {key}")
        value = size[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizeError(f"device {name}: {key} = {value!r} is not a positive number")
    if int(size["ng"]) != size["ng"]:
        raise SizeError(f"device {name}: ng = {size['ng']} is not a whole number")
    if size["w"] / size["ng"] < 0.15:
        raise SizeError(f"device {name}: finger width {size['w'] / size['ng']:.3f} um is under the kit's 0.15 um")
    return {"w": float(size["w"]), "l": float(size["l"]), "ng": int(size["ng"])}


def load_sizing(path=SIZING):
    """The engine's output: sizes, column, timing and predictions."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing; run python -m akaread size")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    for key in ("device", "column", "timing", "currents_ua"):
        if key not in found:
            raise SizeError(f"{path} has no {key}")
    return found


def load_sizes(path=SIZING):
    """Device sizes from the engine's JSON, or from a TOML file with a [device] table."""
    path = Path(path)
    if path.suffix == ".json":
        devices = load_sizing(path)["device"]
    else:
        devices = load_toml(path).get("device")
    if not devices:
        raise SizeError(f"{path} has no [device] table")
    return {name: check_device(name, size) for name, size in devices.items()}


def design_currents(path=SIZING):
    """Cell and reference currents at tt_27 (A) of the engine's chosen pair."""
    currents = load_sizing(path)["currents_ua"]["tt_27"]
    return {"i_lrs": currents["lrs"] * 1e-6, "i_hrs": currents["hrs"] * 1e-6, "i_ref": currents["ref"] * 1e-6}
