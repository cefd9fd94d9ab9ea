import os
import tomllib
from pathlib import Path

from akaread import ROOT

KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "readpath.limits.toml"

# MODEL SECTIONS
CORNER_FILES = {
    "process": ("cornerMOSlv.lib", "mos_{}"),
    "res": ("cornerRES.lib", "res_{}"),
    "cap": ("cornerCAP.lib", "cap_{}"),
    "hbt": ("cornerHBT.lib", "hbt_{}"),
}
TYPICAL = {"res": "typ", "cap": "typ", "hbt": "typ"}


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; akaread is built for {KIT}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({pdk_root})")
    return root


def model_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


CROSSINGS = ROOT / "specs" / "crossings.toml"


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    if table.get("kit") != KIT:
        raise KitError(f"{limits} names kit {table.get('kit')!r}, not {KIT}")
    found = {corner["name"]: corner for corner in table.get("corner", [])}
    if not found:
        raise KitError(f"{limits} has no corners")
    return found


def has_section(path, section):
    wanted = f".lib {section}".lower()
    with open(path, encoding="latin-1") as handle:
        return any(line.strip().lower() == wanted for line in handle)


def corner_header(corner, kit=KIT):
    """Model sections, temperature and supply of one corner, as ngspice lines."""
    models = model_dir(kit)
    lines = []
    for key, (filename, pattern) in CORNER_FILES.items():
        value = corner.get(key, TYPICAL.get(key))
        if value is None:
            raise KitError(f"corner {corner.get('name')!r} has no {key}")
        section = pattern.format(value)
        path = models / filename
        if not has_section(path, section):
            raise KitError(f"{filename} has no section {section}")
        lines.append(f".lib {path} {section}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines)
