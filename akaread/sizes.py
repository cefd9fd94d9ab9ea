import tomllib
from pathlib import Path

from akaread import ROOT

HAND_SIZES = ROOT / "specs" / "csa_slice.hand.toml"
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


def load_sizes(path=HAND_SIZES):
    table = load_toml(path)
    devices = table.get("device")
    if not devices:
        raise SizeError(f"{path} has no [device] table")
    return {name: check_device(name, size) for name, size in devices.items()}
