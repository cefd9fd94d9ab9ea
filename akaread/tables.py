import json
import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from akaread import BUILD, kit, ngspice, render, results

TABLES = BUILD / "tables"
RUNS = BUILD / "runs" / "tables"

# SWEEP GRID
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
SWEEP = {"width": 4.0, "fingers": 2, "vds": 0.6, "vgs_max": 1.2, "step": 0.005}
SAVED = ("ids", "gm", "gds", "vdss", "cgg", "cgsol", "cgdol")
WRITTEN = ("ids", "gm", "gds", "vdss", "cgg")
QUANTITIES = ("vgs", "id_w", "gm_id", "vdsat", "gm_gds", "ft")
GEOMETRIC = ("id_w", "gm_gds", "ft")  # close to power laws of L, so mixed in log-log
MIN_POINTS = 20

# MISMATCH RUNS
PAIR_SIDES = (0.5, 0.75, 1.0, 2.0, 4.0)  # um, square pairs from 0.25 to 16 um2
PAIR_SAMPLES = 200
PAIR_BIAS = {"vds": 0.6, "weak": 0.3, "strong": 0.9}
PAIR_SEED = 1000
MISMATCH_SECTION = "tt_mismatch"


class TableError(RuntimeError):
    pass


def corner_key(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(int(temp))}"


def area_factor(width, length):
    """Pelgrom scaling of a pair's sigma with gate area (um)."""
    return 1.0 / math.sqrt(width * length)


# SWEEPS

def sweep_deck(process, temp, output="sweep.txt"):
    corner = {"name": corner_key(process, temp), "process": process, "temp": temp, "vdd": 1.2}
    return render.render(
        "sweeps/mos_sweep.sp.j2",
        header=kit.corner_header(corner),
        process=process,
        temp=temp,
        lengths=LENGTHS,
        quantities=SAVED,
        output=output,
        **SWEEP,
    )


def sweep_columns():
    names = ["v-sweep", "vgs"]
    for prefix in ("n", "p"):
        for index in range(len(LENGTHS)):
            names += [f"{prefix}{index}_{quantity}" for quantity in WRITTEN]
    return names


def read_sweep(path, points=None):
    """Columns of one wrdata file, checked against the names and the number of points expected."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    header = lines[0].split()
    expected = sweep_columns()
    if header != expected:
        raise TableError(f"{path}: header does not name the columns of the sweep deck")
    points = points or round(SWEEP["vgs_max"] / SWEEP["step"]) + 1
    if len(lines) - 1 != points:
        raise TableError(f"{path}: {len(lines) - 1} rows, expected {points}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(expected)}


def device_curves(columns, prefix, index, width=SWEEP["width"]):
    """gm/ID and the other quantities of one device, from the peak of gm/ID to the top of the sweep."""
    name = f"{prefix}{index}"
    ids = columns[f"{name}_ids"]
    gm = columns[f"{name}_gm"]
    if np.any(ids <= 0):
        raise TableError(f"{name}: drain current is not positive over the whole sweep")
    gm_id = gm / ids
    start = int(np.argmax(gm_id))
    gm_id = gm_id[start:]
    if len(gm_id) < MIN_POINTS:
        raise TableError(f"{name}: only {len(gm_id)} points above the peak of gm/ID")
    if np.any(np.diff(gm_id) >= 0) or np.any(np.diff(ids[start:]) <= 0):
        raise TableError(f"{name}: gm/ID does not fall, or the current does not rise, monotonically above the peak")
    ids = ids[start:]
    gm = gm[start:]
    gds = columns[f"{name}_gds"][start:]
    return {
        "vgs": columns["vgs"][start:].tolist(),
        "id_w": (ids / width).tolist(),
        "gm_id": gm_id.tolist(),
        "vdsat": columns[f"{name}_vdss"][start:].tolist(),
        "gm_gds": (gm / gds).tolist(),
        "ft": (gm / (2 * math.pi * columns[f"{name}_cgg"][start:])).tolist(),
    }


def run_sweep(process, temp, folder):
    folder = Path(folder)
    ngspice.run_deck(sweep_deck(process, temp), folder, name="sweep")
    columns = read_sweep(folder / "sweep.txt")
    tables = {}
    for device, prefix in (("nmos", "n"), ("pmos", "p")):
        curves = {f"{length:g}": device_curves(columns, prefix, index) for index, length in enumerate(LENGTHS)}
        tables[device] = {
            "device": f"sg13_lv_{device}",
            "process": process,
            "temp": temp,
            "vds": SWEEP["vds"],
            "width": SWEEP["width"],
            "fingers": SWEEP["fingers"],
            "lengths": curves,
        }
    return process, temp, tables


# MISMATCH

def pair_deck(kind, side, seed, samples):
    corner = {"name": "mismatch", "process": MISMATCH_SECTION, "temp": 27, "vdd": 1.2}
    return render.render(
        "sweeps/pelgrom.sp.j2",
        header=kit.corner_header(corner),
        kind=kind,
        width=side,
        length=side,
        fingers=1,
        seed=seed,
        samples=samples,
        **PAIR_BIAS,
    )


def pair_statistics(output, samples):
    """Per-sample threshold and current-factor differences of a pair, solved from its two bias points.

    ln(I_A/I_B) = -(gm/ID)·dVT + dbeta at each bias, with gm/ID from the nominal device, so two biases
    give both terms of every sample.
    """
    names = ["gm_id_weak", "gm_id_strong", "log_ratio_weak", "log_ratio_strong", "delta_vth"]
    figures = results.parse_figures(output, names)
    for name in names[2:]:
        if len(figures[name]) != samples:
            raise TableError(f"{len(figures[name])} values of {name}, expected {samples}")
    weak = figures["gm_id_weak"][0]
    strong = figures["gm_id_strong"][0]
    if weak - strong < 5:
        raise TableError(f"gm/ID of {weak:.3g} and {strong:.3g} at the two biases are too close to separate")
    ratio_weak = np.array(figures["log_ratio_weak"])
    ratio_strong = np.array(figures["log_ratio_strong"])
    delta_vt = (ratio_strong - ratio_weak) / (weak - strong)
    delta_beta = (weak * ratio_strong - strong * ratio_weak) / (weak - strong)
    return {
        "gm_id_weak": weak,
        "gm_id_strong": strong,
        "sigma_vt": float(np.std(delta_vt, ddof=1)),
        "sigma_beta": float(np.std(delta_beta, ddof=1)),
        "sigma_vth_model": float(np.std(figures["delta_vth"], ddof=1)),
        "sigma_ratio_weak": float(np.std(ratio_weak, ddof=1)),
        "sigma_ratio_strong": float(np.std(ratio_strong, ddof=1)),
        "mean_vt": float(np.mean(delta_vt)),
    }


def run_pair(kind, side, seed, samples, folder):
    output = ngspice.run_deck(pair_deck(kind, side, seed, samples), folder, name="pair")
    point = {"device": kind, "w": side, "l": side, "area": side * side, "samples": samples, "seed": seed}
    point.update(pair_statistics(output, samples))
    return point


def fit_area_law(points, key):
    """Coefficient A of sigma = A·area_factor(W, L), least squares on the relative error, and its residual."""
    if len(points) < 2:
        raise TableError(f"{len(points)} areas are too few for a fit")
    x = np.array([area_factor(point["w"], point["l"]) for point in points])
    sigma = np.array([point[key] for point in points])
    if np.any(sigma <= 0):
        raise TableError(f"a measured {key} is not positive")
    coefficient = float(np.sum(x / sigma) / np.sum(x * x / (sigma * sigma)))
    residual = (sigma - coefficient * x) / sigma
    return coefficient, float(np.sqrt(np.mean(residual * residual))), float(np.max(np.abs(residual)))


def kit_mismatch():
    """The kit's one-device mismatch parameters, as written in its mismatch library."""
    path = kit.model_dir() / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0].lower() == ".param":
            found[fields[1]] = float(fields[2])
    values = {}
    for kind in DEVICES:
        keys = {name: f"sg13g2_lv_{kind}_{name}_mm" for name in ("delvto", "factuo", "dw", "dl")}
        missing = [key for key in keys.values() if key not in found]
        if missing:
            raise TableError(f"{path} has no {', '.join(missing)}")
        values[kind] = {name: found[key] for name, key in keys.items()}
    return values


# BUILD

def default_jobs():
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1)


def build(out=TABLES, runs=RUNS, jobs=None, samples=PAIR_SAMPLES):
    """Runs every sweep and pair in a process pool and writes the tables and the Pelgrom fit."""
    out = Path(out)
    runs = Path(runs)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs or default_jobs()) as pool:
        sweeps = [
            pool.submit(run_sweep, process, temp, runs / f"sweep_{corner_key(process, temp)}")
            for process in PROCESSES
            for temp in TEMPERATURES
        ]
        pairs = [
            pool.submit(run_pair, kind, side, PAIR_SEED + 10 * number + index, samples, runs / f"pair_{kind}_{side:g}")
            for number, kind in enumerate(DEVICES)
            for index, side in enumerate(PAIR_SIDES)
        ]
        written = []
        for job in sweeps:
            process, temp, tables = job.result()
            for device, table in tables.items():
                path = out / f"{device}_{corner_key(process, temp)}.json"
                path.write_text(json.dumps(table))
                written.append(path)
        points = [job.result() for job in pairs]

    pelgrom = {"section": f"mos_{MISMATCH_SECTION}", "temp": 27, "bias": PAIR_BIAS, "devices": {}}
    reference = kit_mismatch()
    for kind in DEVICES:
        own = [point for point in points if point["device"] == kind]
        a_vt, vt_rms, vt_worst = fit_area_law(own, "sigma_vt")
        a_beta, beta_rms, beta_worst = fit_area_law(own, "sigma_beta")
        pelgrom["devices"][kind] = {
            "a_vt": a_vt,
            "a_beta": a_beta,
            "residual_vt_rms": vt_rms,
            "residual_vt_worst": vt_worst,
            "residual_beta_rms": beta_rms,
            "residual_beta_worst": beta_worst,
            "kit": reference[kind],
            "points": own,
        }
    path = out / "pelgrom.json"
    path.write_text(json.dumps(pelgrom, indent=1))
    written.append(path)
    seconds = time.monotonic() - start
    return written, pelgrom, seconds


# LOOKUP

class Table:
    """gm/ID tables of one device at one process corner and temperature."""

    def __init__(self, data, source="table"):
        self.source = source
        try:
            self.device = data["device"]
            self.width = data["width"]
            curves = data["lengths"]
            self.lengths = sorted(float(length) for length in curves)
            self.curves = {}
            for length in self.lengths:
                curve = curves[f"{length:g}"]
                self.curves[length] = {name: np.array(curve[name], dtype=float) for name in QUANTITIES}
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{source}: not a gm/ID table ({error})") from None
        for length, curve in self.curves.items():
            sizes = {len(values) for values in curve.values()}
            if len(sizes) != 1 or sizes.pop() < MIN_POINTS:
                raise TableError(f"{source}: the columns at L = {length:g} um differ in length or are too short")
            if np.any(np.diff(curve["gm_id"]) >= 0) or np.any(np.diff(curve["id_w"]) <= 0):
                raise TableError(f"{source}: gm/ID or ID/W at L = {length:g} um is not monotonic")

    def bracket(self, length):
        if not self.lengths[0] <= length <= self.lengths[-1]:
            raise TableError(f"{self.source}: L = {length:g} um is outside {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        for low, high in zip(self.lengths, self.lengths[1:]):
            if low <= length <= high:
                weight = math.log(length / low) / math.log(high / low)
                return [(low, 1 - weight), (high, weight)]
        raise TableError(f"{self.source}: no bracket for L = {length:g} um")

    def along(self, length, axis, value, quantity):
        curve = self.curves[length]
        # np.interp needs a rising axis; gm/ID falls and ID/W rises along the sweep.
        order = slice(None, None, -1) if axis == "gm_id" else slice(None)
        points = curve[axis][order]
        if not points[0] <= value <= points[-1]:
            raise TableError(
                f"{self.source}: {axis} = {value:.4g} is outside {points[0]:.4g} to {points[-1]:.4g} at L = {length:g} um"
            )
        return float(np.interp(value, points, curve[quantity][order]))

    def mix(self, length, axis, value, quantity):
        parts = [(self.along(grid, axis, value, quantity), weight) for grid, weight in self.bracket(length) if weight]
        if quantity in GEOMETRIC:
            return math.exp(sum(weight * math.log(part) for part, weight in parts))
        return sum(weight * part for part, weight in parts)

    def lookup(self, length, gm_id, quantity):
        """A quantity at a gm/ID and a length, linear in gm/ID and in log(L)."""
        if quantity not in QUANTITIES:
            raise TableError(f"{self.source}: no quantity {quantity!r}")
        return self.mix(length, "gm_id", gm_id, quantity)

    def bias(self, length, width, current):
        """Operating point of a device of W and L carrying a current: gm/ID, gm, VDSAT and the rest."""
        if width <= 0 or current <= 0:
            raise TableError(f"{self.source}: W = {width} um and I = {current} A must be positive")
        density = current / width
        point = {quantity: self.mix(length, "id_w", density, quantity) for quantity in QUANTITIES}
        point["gm"] = point["gm_id"] * current
        point["gds"] = point["gm"] / point["gm_gds"]
        return point


def load(device, process, temp, folder=TABLES):
    if device not in DEVICES:
        raise TableError(f"no device {device!r}; the tables hold {', '.join(DEVICES)}")
    path = Path(folder) / f"{device}_{corner_key(process, temp)}.json"
    if not path.is_file():
        raise TableError(f"{path} is missing; run make tables")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    return Table(data, source=str(path))


def load_corner(device, corner, folder=TABLES):
    return load(device, corner["process"], corner["temp"], folder)


def load_pelgrom(folder=TABLES):
    path = Path(folder) / "pelgrom.json"
    if not path.is_file():
        raise TableError(f"{path} is missing; run make tables")
    try:
        data = json.loads(path.read_text())
        return {kind: data["devices"][kind] for kind in DEVICES}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a Pelgrom fit ({error})") from None


# PREDICTIONS

def pair_sigma(device, width, length, gm_id=None, folder=TABLES):
    """Predicted 1-sigma mismatch of a pair: dVT (V), dbeta/beta, and dI/I at a gm/ID when one is given."""
    coefficients = load_pelgrom(folder)
    if device not in coefficients:
        raise TableError(f"no Pelgrom fit for {device!r}")
    scale = area_factor(width, length)
    sigma = {
        "sigma_vt": coefficients[device]["a_vt"] * scale,
        "sigma_beta": coefficients[device]["a_beta"] * scale,
    }
    if gm_id is not None:
        sigma["sigma_current"] = math.hypot(gm_id * sigma["sigma_vt"], sigma["sigma_beta"])
    return sigma


def predict(device, corner, length, current, width, folder=TABLES):
    """gm, VDSAT and pair sigma of one device at a corner, length, width and current."""
    point = load_corner(device, corner, folder).bias(length, width, current)
    point.update(pair_sigma(device, width, length, point["gm_id"], folder))
    return point


def gate_capacitance(kind, corner, width, length):
    """Gate capacitance (F) of a device of W and L (um) in strong inversion, from gm/(2 pi fT) of the table."""
    curves = load_corner(kind, corner)
    grid = min(curves.lengths, key=lambda grid: abs(math.log(grid / length)))
    curve = curves.curves[grid]
    gm = curve["gm_id"][-1] * curve["id_w"][-1] * curves.width
    cgg = gm / (2 * math.pi * curve["ft"][-1])
    return cgg * (width / curves.width) * (length / grid)


def switch_resistance(kind, corner, width, length):
    """On-resistance (ohm) of a switch with its gate at the full supply, from the top of the table."""
    curves = load_corner(kind, corner)
    grid = min(curves.lengths, key=lambda grid: abs(math.log(grid / length)))
    curve = curves.curves[grid]
    # Square law: in deep triode R = 1/(k (VGS - VT)) = VDSAT / (2 ID,sat).
    return curve["vdsat"][-1] / (2 * curve["id_w"][-1] * width) * (length / grid)


def relative_sigma(kind, area, gm_id, fits):
    """One device's current error sigma (dI/I) at a gm/ID, from the pair coefficients of the Pelgrom fit."""
    fit = fits[kind]
    vt = fit["a_vt"] / math.sqrt(2 * area)
    beta = fit["a_beta"] / math.sqrt(2 * area)
    return math.hypot(gm_id * vt, beta)


def operating_point(device, corner, width, length, fingers, vgs, folder, vds=SWEEP["vds"]):
    """Fresh .op of one device, body at source, for holding the tables against a second simulation."""
    if device not in DEVICES:
        raise TableError(f"no device {device!r}; the tables hold {', '.join(DEVICES)}")
    quantities = ("ids", "gm", "gds", "vdss", "fug")
    deck = render.render(
        "sweeps/op_point.sp.j2",
        header=kit.corner_header(corner),
        kind=device,
        width=width,
        length=length,
        fingers=fingers,
        vgs=vgs,
        vds=vds,
        quantities=quantities,
    )
    figures = results.parse_figures(ngspice.run_deck(deck, folder, name="op"), quantities)
    return {quantity: values[0] for quantity, values in figures.items()}
