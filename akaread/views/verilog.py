import math
import shutil
import subprocess
from pathlib import Path

from akaread import BUILD, ROOT, ngspice, render, sizes
from akaread.slice import estimate, spec
from akaread.views import CELL, NETLIST, OUT, ViewError, generated_by, shown, subckt_ports

COLUMN = ROOT / "specs" / "column.toml"
RUNS = BUILD / "runs" / "views"
KINDS = {"EN": "input wire", "PRE": "input wire", "SAE": "input wire", "OUT": "output wire", "OUTB": "output wire"}
NEEDED = ("EN", "PRE", "SAE", "OUT", "OUTB", "VDD", "VSS")


# SIZING INPUT
def number(found, keys, path):
    value = found
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ViewError(f"{shown(path)} has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ViewError(f"{shown(path)}: {'.'.join(keys)} = {value!r} is not a positive number")
    return float(value)


def read_sizing(path=sizes.SIZING):
    try:
        found = sizes.load_sizing(path)
        device = {name: sizes.check_device(name, size) for name, size in found["device"].items()}
    except (sizes.SizeError, AttributeError, TypeError) as error:
        raise ViewError(f"sizing input: {error}") from None
    currents = {state: number(found, ("currents_ua", "tt_27", state), path) for state in ("lrs", "hrs", "ref")}
    integrate = number(found, ("timing", "integrate_ns"), path)
    return {"device": device, "currents_ua": currents, "integrate_ns": integrate}


# TYPICAL DELAY
def typical_delay(chosen, folder=RUNS / "estimate_tt_27", column=COLUMN):
    """The engine's delay estimate at tt_27, with the extracted wiring of X and Y that it adds at ss_125 (ns)."""
    timing = sizes.load_toml(column).get("timing", {})
    for key in ("edge_ns", "load_ff"):
        if key not in timing:
            raise ViewError(f"{shown(column)} has no timing.{key}")
    design = {f"i_{state}": value * 1e-6 for state, value in chosen["currents_ua"].items()}
    settings = {"edge_ns": timing["edge_ns"], "integrate_ns": chosen["integrate_ns"], "load_ff": timing["load_ff"]}
    try:
        parts = estimate.estimate("tt_27", folder, chosen["device"], design, settings, spec.WIRING_X, spec.WIRING_XY)
    except (ngspice.SimulationError, KeyError) as error:
        raise ViewError(f"delay estimate at tt_27: {error}") from None
    delay = parts["delay_ns"]
    if not math.isfinite(delay) or delay <= 0:
        raise ViewError(f"delay estimate at tt_27 gave {delay!r} ns")
    return round(delay, 3)


# MODEL
def model_ports(netlist=NETLIST):
    ports = subckt_ports(netlist)
    missing = [name for name in NEEDED if name not in ports]
    if missing:
        raise ViewError(f"{shown(netlist)}: .subckt {CELL} has no {', '.join(missing)}")
    return [{"name": name, "kind": KINDS.get(name, "inout wire")} for name in ports]


def model_text(ports, delay_ns, ref_ua, sources):
    return render.render("views/csa_slice.v.j2", ports=ports, delay_ns=f"{delay_ns:.3f}", ref_ua=f"{ref_ua:.3f}",
                         generated=generated_by("akaread.views.verilog", sources))


def write(out=OUT, sizing_path=sizes.SIZING, netlist=NETLIST, folder=RUNS / "estimate_tt_27"):
    chosen = read_sizing(sizing_path)
    ports = model_ports(netlist)
    delay = typical_delay(chosen, folder)
    path = Path(out) / f"{CELL}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(model_text(ports, delay, chosen["currents_ua"]["ref"], [sizing_path]))
    lint(path)
    return path, delay


# ICARUS
def tool(name):
    found = shutil.which(name)
    if found is None:
        raise ViewError(f"{name} is not on PATH")
    return found


def lint(path):
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", "/dev/null", str(path)],
                          capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or said:
        raise ViewError(f"iverilog -g2012 -Wall on {shown(path)} exited {done.returncode}: {said or 'no message'}")


def simulate(model, bench, folder, plusargs=()):
    """Compiles model and bench with iverilog and returns what vvp printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "bench.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), str(model), str(bench)],
                          capture_output=True, text=True)
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or said:
        raise ViewError(f"iverilog on {shown(model)} and {shown(bench)} exited {done.returncode}: {said or 'no message'}")
    done = subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], capture_output=True, text=True, cwd=folder)
    output = done.stdout + done.stderr
    (folder / "bench.log").write_text(output)
    if done.returncode != 0:
        raise ViewError(f"vvp exited {done.returncode} on {shown(bench)}; see {folder / 'bench.log'}")
    return output
