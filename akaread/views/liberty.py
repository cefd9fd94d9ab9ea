import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from akaread import BUILD, ROOT, kit, ngspice, render, results, sizes
from akaread.slice import benches

CELL = "csa_slice"
CORNERS = ("tt_27", "ss_125", "ff_m40")
SLEWS_NS = (0.04, 0.1, 0.2)  # 10-90%, the first is the delay bench's 50 ps edge
LOADS_FF = (2.0, 5.0, 15.0)
MAX_JOBS = 3
EXTRACTED = BUILD / "extracted" / f"{CELL}.spice"
GDS = BUILD / "gds" / f"{CELL}.gds"
VIEWS = BUILD / "views"
RUNS = BUILD / "runs" / "liberty"

READS = ("lrs", "hrs")
POINT_FIGURES = tuple(f"{read}_{name}" for read in READS
                      for name in ("rise_ns", "rise_slew_ns", "fall_ns", "fall_slew_ns", "other_v"))
INPUTS = ("EN", "PRE", "SAE")
PIN_FIGURES = ("idle_ua",) + tuple(f"{pin.lower()}_ff" for pin in INPUTS)

# PIN BENCH SCHEDULE
PIN_EDGE_NS = 0.05
PIN_WINDOW_NS = 0.9
PIN_SWINGS = {"SAE": (1.0, 2.0), "PRE": (3.0, 4.0), "EN": (5.0, 7.0)}
PIN_STOP_NS = 8.0


class LibertyError(RuntimeError):
    pass


def label(slew_ns, load_ff):
    return f"slew{slew_ns * 1e3:.0f}ps_load{load_ff:g}fF"


# DECKS
def point_deck(corner, slew_ns, load_ff, netlist=EXTRACTED):
    values = benches.bench_values(sizes.load_sizes())
    values["load_ff"] = load_ff
    return render.render("benches/liberty.sp.j2", header=kit.corner_header(corner), cell_netlist=str(Path(netlist).resolve()),
                         slew_ns=slew_ns, **values)


def pins_deck(corner, netlist=EXTRACTED):
    values = benches.bench_values(sizes.load_sizes())
    pins = []
    for name in INPUTS:
        first, second = PIN_SWINGS[name]
        idle, active, sign = ("{vdd}", "0", -1) if name == "PRE" else ("0", "{vdd}", 1)
        pins.append({"name": name, "first": first, "second": second, "idle": idle, "active": active, "sign": sign})
    return render.render("benches/liberty_pins.sp.j2", header=kit.corner_header(corner),
                         cell_netlist=str(Path(netlist).resolve()), pins=pins, edge=PIN_EDGE_NS, window=PIN_WINDOW_NS,
                         stop=PIN_STOP_NS, **values)


# READING RUNS
def figures(text, names, where):
    try:
        return {name: found[0] for name, found in results.parse_figures(text, names).items()}
    except results.ResultError as error:
        raise LibertyError(f"{where}: {error}") from None


def read_point(text, vdd, where):
    """Delays and transitions of one table point; every read must raise exactly its own output."""
    found = figures(text, POINT_FIGURES, where)
    for read, output, other in (("lrs", "OUT", "OUTB"), ("hrs", "OUTB", "OUT")):
        for name in ("rise_ns", "rise_slew_ns", "fall_ns", "fall_slew_ns"):
            if found[f"{read}_{name}"] <= 0:
                raise LibertyError(f"{where}: {read}_{name} = {found[f'{read}_{name}']:g} is not a positive time")
        if found[f"{read}_other_v"] > vdd / 2:
            raise LibertyError(f"{where}: the {read.upper()} read took {other} to {found[f'{read}_other_v']:.3f} V "
                               f"besides {output}")
    return found


def read_pins(text, where):
    found = figures(text, PIN_FIGURES, where)
    for name, value in found.items():
        if value <= 0:
            raise LibertyError(f"{where}: {name} = {value:g} is not positive")
    return found


def run_job(job):
    corner, kind, slew_ns, load_ff, netlist, folder = job
    if kind == "pins":
        where = f"{corner['name']} pin bench ({folder})"
        deck = pins_deck(corner, netlist)
    else:
        where = f"{corner['name']} at {slew_ns * 1e3:.0f} ps and {load_ff:g} fF ({folder})"
        deck = point_deck(corner, slew_ns, load_ff, netlist)
    start = time.monotonic()
    try:
        text = ngspice.run_deck(deck, folder, "liberty")
    except ngspice.SimulationError as error:
        raise LibertyError(f"{where}: {error}") from None
    seconds = time.monotonic() - start
    found = read_pins(text, where) if kind == "pins" else read_point(text, corner["vdd"], where)
    return corner["name"], kind, slew_ns, load_ff, found, seconds


def default_jobs():
    return max(1, min(MAX_JOBS, os.cpu_count() or 1))


def characterise(corner_names=CORNERS, netlist=EXTRACTED, jobs=None, runs=RUNS, run=run_job):
    """Every table point and the pin bench at each corner, at most MAX_JOBS ngspice runs at a time."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LibertyError(f"{netlist} is missing; run signoff extract signoff/readpath.toml {CELL}")
    jobs = jobs or default_jobs()
    if not 1 <= jobs <= MAX_JOBS:
        raise LibertyError(f"{jobs} workers asked, the limit is {MAX_JOBS}")
    table = kit.corners()
    work = []
    for name in corner_names:
        if name not in table:
            raise LibertyError(f"no corner {name} in {kit.LIMITS.relative_to(ROOT)}")
        corner = table[name]
        work.append((corner, "pins", None, None, netlist, Path(runs) / name / "pins"))
        for slew_ns in SLEWS_NS:
            for load_ff in LOADS_FF:
                work.append((corner, "point", slew_ns, load_ff, netlist, Path(runs) / name / label(slew_ns, load_ff)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(run, work))
    found = {name: {"corner": table[name], "points": {}, "seconds": 0.0} for name in corner_names}
    for name, kind, slew_ns, load_ff, values, seconds in done:
        if kind == "pins":
            found[name]["pins"] = values
        else:
            found[name]["points"][slew_ns, load_ff] = values
        found[name]["seconds"] += seconds
    return found


def area_um2(gds=GDS, cell=CELL):
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise LibertyError(f"{gds} is missing; run make layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LibertyError(f"{gds} is not a readable GDS: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise LibertyError(f"{gds} has no cell {cell}")
    box = top.dbbox()
    return box.width() * box.height()


# LIBERTY TEXT
def row(values):
    return ", ".join(f"{value:.4f}" for value in values)


def lut(kind, template, points, read, figure, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{"]
    lines.append(f'{pad}  index_1 ("{row(SLEWS_NS)}");')
    lines.append(f'{pad}  index_2 ("{row(load / 1000 for load in LOADS_FF)}");')
    rows = [f'"{row(points[slew, load][f"{read}_{figure}"] for load in LOADS_FF)}"' for slew in SLEWS_NS]
    lines.append(f"{pad}  values ( \\")
    lines.extend(f"{pad}    {text}{', ' if number < len(rows) - 1 else ''}\\" for number, text in enumerate(rows))
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def liberty_text(corner_data, area, netlist=EXTRACTED):
    corner = corner_data["corner"]
    name, vdd, temp = corner["name"], corner["vdd"], corner["temp"]
    points, pins = corner_data["points"], corner_data["pins"]
    source = Path(netlist)
    source = source.relative_to(ROOT) if source.is_absolute() and source.is_relative_to(ROOT) else source
    template = "slew_load"
    leakage_nw = pins["idle_ua"] * vdd * 1e3

    lines = [
        f"/* Generated by akaread.views.liberty from {source} at {name}. */",
        f"library ({CELL}_{name}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        "",
        "  /* UNITS */",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "",
        "  /* THRESHOLDS */",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 10;",
        "  slew_lower_threshold_pct_fall : 10;",
        "  slew_upper_threshold_pct_rise : 90;",
        "  slew_upper_threshold_pct_fall : 90;",
        "  slew_derate_from_library : 1.0;",
        "",
        "  /* OPERATING CONDITIONS */",
        "  nom_process : 1.0;",
        f"  nom_voltage : {vdd:g};",
        f"  nom_temperature : {temp:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1.0;",
        f"    voltage : {vdd:g};",
        f"    temperature : {temp:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  voltage_map (VDD, {vdd:g});",
        "  voltage_map (VSS, 0);",
        "",
        f"  lu_table_template ({template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(SLEWS_NS)}");',
        f'    index_2 ("{row(load / 1000 for load in LOADS_FF)}");',
        "  }",
        "",
        f"  cell ({CELL}) {{",
        f"    area : {area:.4f};",
        "    dont_touch : true;",
        "    dont_use : true;",
        f"    cell_leakage_power : {leakage_nw:.3f};",
        "",
        "    /* SUPPLIES */",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
        "",
        "    /* ANALOGUE PINS */",
    ]
    for pin, direction in (("BL", "inout"), ("VBL", "input"), ("VPREF", "inout"), ("VCLAMP", "input")):
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};", "    }"]

    lines += ["", "    /* CONTROLS */"]
    for pin in INPUTS:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == "SAE":
            lines.append("      clock : true;")
        lines += [f"      capacitance : {pins[f'{pin.lower()}_ff'] / 1000:.6f};",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]

    lines += ["", "    /* OUTPUTS */"]
    for pin, read in (("OUT", "lrs"), ("OUTB", "hrs")):
        lines += [f"    pin ({pin}) {{", "      direction : output;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        lines += ["      timing () {", '        related_pin : "SAE";', "        timing_type : rising_edge;"]
        lines += lut("cell_rise", template, points, read, "rise_ns", 8)
        lines += lut("rise_transition", template, points, read, "rise_slew_ns", 8)
        lines += ["      }"]
        # PRE clears the stage, so its rising edge is the only one that takes the output low.
        lines += ["      timing () {", '        related_pin : "PRE";', "        timing_type : clear;",
                  "        timing_sense : negative_unate;"]
        lines += lut("cell_fall", template, points, read, "fall_ns", 8)
        lines += lut("fall_transition", template, points, read, "fall_slew_ns", 8)
        lines += ["      }", "    }"]
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def write(found, area, out=VIEWS, netlist=EXTRACTED):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, corner_data in found.items():
        path = out / f"{CELL}_{name}.lib"
        path.write_text(liberty_text(corner_data, area, netlist))
        written.append(path)
    return written


# REPORT
def report(found):
    lines = []
    for name, corner_data in found.items():
        pins = corner_data["pins"]
        vdd = corner_data["corner"]["vdd"]
        lines.append(f"{name}: EN {pins['en_ff']:.2f} fF, PRE {pins['pre_ff']:.2f} fF, SAE {pins['sae_ff']:.2f} fF, "
                     f"idle {pins['idle_ua']:.3f} uA ({pins['idle_ua'] * vdd:.3f} uW), "
                     f"{corner_data['seconds']:.0f} s of ngspice")
        for read, output in (("lrs", "OUT"), ("hrs", "OUTB")):
            for figure, title in (("rise_ns", "SAE to rise"), ("rise_slew_ns", "rise transition"),
                                  ("fall_ns", "PRE to fall"), ("fall_slew_ns", "fall transition")):
                lines.append(f"  {output} {title} (ns), rows by SAE or PRE slew, columns by load "
                             f"({', '.join(f'{load:g}' for load in LOADS_FF)} fF)")
                for slew in SLEWS_NS:
                    values = " ".join(f"{corner_data['points'][slew, load][f'{read}_{figure}']:7.4f}" for load in LOADS_FF)
                    lines.append(f"    {slew * 1e3:5.0f} ps {values}")
    return "\n".join(lines)


# COMMAND
def command(arguments):
    start = time.monotonic()
    try:
        found = characterise(arguments.corners, arguments.netlist, arguments.jobs)
        area = area_um2(arguments.gds)
        written = write(found, area, arguments.out, arguments.netlist)
    except (LibertyError, kit.KitError, sizes.SizeError, render.RenderError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(report(found))
    print(f"area {area:.4f} um2 (GDS bounding box)")
    for path in written:
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        print(f"liberty: wrote {shown}")
    print(f"liberty: {time.monotonic() - start:.0f} s in all")
    return 0


def add_command(commands):
    views = commands.add_parser("views", help="timing views of the extracted slice into build/views/")
    kinds = views.add_subparsers(dest="view", required=True)
    liberty = kinds.add_parser("liberty", help="Liberty of csa_slice at every locked corner")
    liberty.add_argument("--corners", nargs="+", default=list(CORNERS))
    liberty.add_argument("--jobs", type=int, default=None, help=f"ngspice runs at a time, at most {MAX_JOBS}")
    liberty.add_argument("--netlist", default=str(EXTRACTED))
    liberty.add_argument("--gds", default=str(GDS))
    liberty.add_argument("--out", default=str(VIEWS))
    liberty.set_defaults(run=command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="akaread")
    add_command(parser.add_subparsers(dest="command", required=True))
    arguments = parser.parse_args(["views"] + list(sys.argv[1:] if argv is None else argv))
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
