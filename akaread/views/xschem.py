import os
import re
import shutil
import subprocess
from pathlib import Path

from akaread import ROOT, kit, sizes
from akaread.slice import benches
from akaread.views import CELL, NETLIST, OUT, ViewError, generated_by, shown, subckt_ports

DOC = ROOT / "doc" / f"{CELL}.md"
VERSION = "xschem version=3.4.7 file_version=1.2"
DIRECTIONS = {"input": "in", "output": "out", "inout": "inout", "supply": "inout"}
VDD = 1.2  # tt_27 supply of the testbench
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\S+)")

# SYMBOL GEOMETRY
HALF_WIDTH = 130
PIN_LENGTH = 20
PITCH = 20


def doc_directions(doc=DOC):
    """Direction of every pin in the Pins table of the cell's note."""
    doc = Path(doc)
    if not doc.is_file():
        raise ViewError(f"{shown(doc)} is missing")
    found, inside = {}, False
    for line in doc.read_text().splitlines():
        if line.startswith("#"):
            inside = line.strip() == "## Pins"
            continue
        if not inside or not line.startswith("|") or line.startswith("|---"):
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["Pin", "Direction"]:
            continue
        if len(cells) < 2 or cells[1] not in DIRECTIONS:
            raise ViewError(f"{shown(doc)}: cannot read the pin row '{line.strip()}'")
        for name in re.findall(r"`([^`]+)`", cells[0]):
            found[name] = DIRECTIONS[cells[1]]
    if not found:
        raise ViewError(f"{shown(doc)} has no Pins table")
    return found


def pins(netlist=NETLIST, doc=DOC):
    ports = subckt_ports(netlist)
    directions = doc_directions(doc)
    unknown = [name for name in ports if name not in directions]
    if unknown:
        raise ViewError(f"{', '.join(unknown)} of .subckt {CELL} not in the pin table of {shown(doc)}")
    missing = [name for name in directions if name not in ports]
    if missing:
        raise ViewError(f"{', '.join(missing)} of the pin table in {shown(doc)} missing from .subckt {CELL} "
                        f"in {shown(netlist)}")
    return [(name, directions[name]) for name in ports]


# SYMBOL
def pin_places(listed):
    """Pin centres: supplies on top and bottom, outputs on the right, every other pin on the left."""
    left = [name for name, direction in listed if direction != "out" and name not in ("VDD", "VSS")]
    right = [name for name, direction in listed if direction == "out"]
    height = PITCH * (max(len(left), len(right)) + 1)
    places = {}
    for index, name in enumerate(left):
        places[name] = (-HALF_WIDTH - PIN_LENGTH, -height // 2 + PITCH * (index + 1), "left")
    for index, name in enumerate(right):
        places[name] = (HALF_WIDTH + PIN_LENGTH, -height // 2 + PITCH * (index + 1), "right")
    places["VDD"] = (0, -height // 2 - PIN_LENGTH, "top")
    places["VSS"] = (0, height // 2 + PIN_LENGTH, "bottom")
    return places, height


def symbol_text(listed, sources):
    places, height = pin_places(listed)
    top, bottom = -height // 2, height // 2
    lines = [
        f"v {{{VERSION} * {generated_by('akaread.views.xschem', sources)}",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="** {CELL} is the rendered netlist build/cells/{CELL}.spice, which the schematic includes"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"P 4 5 {-HALF_WIDTH} {top} {HALF_WIDTH} {top} {HALF_WIDTH} {bottom} {-HALF_WIDTH} {bottom} {-HALF_WIDTH} {top} {{}}",
    ]
    for number, (name, direction) in enumerate(listed, start=1):
        x, y, _ = places[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction} sim_pinnumber={number}}}")
    for name, _ in listed:
        x, y, side = places[name]
        if side == "left":
            lines.append(f"L 4 {x} {y} {-HALF_WIDTH} {y} {{}}")
            lines.append(f"T {{{name}}} {-HALF_WIDTH + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"L 4 {HALF_WIDTH} {y} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {HALF_WIDTH - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            lines.append(f"L 4 {x} {y} {x} {top} {{}}")
            lines.append(f"T {{{name}}} {x + 5} {top + 2} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 {x} {bottom} {x} {y} {{}}")
            lines.append(f"T {{{name}}} {x + 5} {bottom - 16} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {bottom - 40} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {HALF_WIDTH - 20} {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """Pin names and centres of a symbol, in netlist order."""
    found = []
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            found.append((match.group(5), ((x1 + x2) / 2, (y1 + y2) / 2)))
    return found


def check_symbol(text, listed, where="symbol"):
    drawn = [name for name, _ in symbol_pins(text)]
    wanted = [name for name, _ in listed]
    missing = [name for name in wanted if name not in drawn]
    if missing:
        raise ViewError(f"{where} has no pin {', '.join(missing)}")
    if drawn != wanted:
        raise ViewError(f"{where} lists its pins as {' '.join(drawn)}, not as the subcircuit's {' '.join(wanted)}")
    if "type=subcircuit" not in text or "format=" not in text:
        raise ViewError(f"{where} needs type=subcircuit and a format line")


# TESTBENCH
# Pin offsets of the kit and xschem symbols used below, at rotation 0.
NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}
RPPD_PINS = {"P": (0, -30), "M": (0, 30)}


def label(x, y, net, index):
    if net == "GND":
        return f"C {{devices/gnd.sym}} {x} {y} 0 0 {{name=l{index} lab=GND}}"
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=p{index} sig_type=std_logic lab={net}}}"


def pulse(start, stop, schedule):
    """PWL text of a pulse from 0 to vdd with the cycle's edge (ns)."""
    edge = schedule["edge"]
    return f"pwl(0 0 {start:.4g}n 0 {start + edge:.4g}n {VDD} {stop:.4g}n {VDD} {stop + edge:.4g}n 0)"


def testbench_text(symbol, sizing_path, sources):
    found = sizes.load_sizing(sizing_path)
    device = sizes.load_sizes(sizing_path)
    values = benches.bench_values(device, sizing_path=sizing_path)
    at, column, timing = values["at"], values["column"], values["timing"]
    currents = found["currents_ua"]["tt_27"]
    clamp = device["MN_CLAMP"]
    net_of = {"BL": "bl", "VBL": "vbl", "VPREF": "vpref", "VCLAMP": "vclamp", "EN": "en", "PRE": "pre", "SAE": "sae",
              "OUT": "out", "OUTB": "outb", "VDD": "vdd", "VSS": "GND"}

    lines = [f"v {{{VERSION} * {generated_by('akaread.views.xschem', sources)}", "}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = []

    def place(symbol_name, x, y, offsets, nets, attributes):
        lines.append(f"C {{{symbol_name}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = offsets[pin]
            labels.append((x + dx, y + dy, net))

    # SLICE
    slice_pins = dict(symbol_pins(symbol))
    place("csa_slice.sym", 0, 0, slice_pins, {pin: net_of[pin] for pin in slice_pins}, "name=x1")
    place("devices/capa.sym", 280, 200, TWO_PINS, {"p": "out", "m": "GND"},
          f"name=C_OUT m=1 value={timing['load_ff']:g}f")
    place("devices/capa.sym", 360, 200, TWO_PINS, {"p": "outb", "m": "GND"},
          f"name=C_OUTB m=1 value={timing['load_ff']:g}f")

    # CELL
    place("sg13g2_pr/sg13_lv_nmos.sym", -600, 200, NMOS_PINS, {"D": "bl", "G": "wl", "S": "cell", "B": "GND"},
          f"name=M_ACCESS l={column['access_l']:g}u w={column['access_w']:g}u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X")
    place("sg13g2_pr/rppd.sym", -580, 320, RPPD_PINS, {"P": "cell", "M": "GND"},
          f"name=R_CELL w={column['rppd_w']:g}e-6 l={column['lrs_l']:g}e-6 model=rppd body=GND spiceprefix=X b=0 m=1")
    place("devices/capa.sym", -480, 200, TWO_PINS, {"p": "bl", "m": "GND"},
          f"name=C_WIRE m=1 value={column['wire_ff']:g}f")

    # REFERENCE STAND-IN
    share = column["reference_share"]
    place("devices/isource.sym", -600, -300, TWO_PINS, {"p": "vpref", "m": "GND"},
          f"name=I_REF value={currents['ref'] * share:.4f}u")
    place("devices/isource.sym", -480, -300, TWO_PINS, {"p": "vdd", "m": "vclamp"},
          f"name=I_REPLICA value={currents['replica']:.4f}u")
    place("sg13g2_pr/sg13_lv_nmos.sym", -380, -300, NMOS_PINS, {"D": "vclamp", "G": "vclamp", "S": "vbl", "B": "GND"},
          f"name=M_REPLICA l={clamp['l']:g}u w={clamp['w']:g}u ng={clamp['ng']} m=1 model=sg13_lv_nmos spiceprefix=X")

    # SUPPLIES AND CONTROLS
    controls = {
        "V_VDD": ("vdd", f"{VDD}"),
        "V_VBL": ("vbl", f"{column['vbl']:g}"),
        "V_WL": ("wl", pulse(at["en"], at["end"], at)),
        "V_EN": ("en", pulse(at["en"], at["end"], at)),
        "V_PRE": ("pre", f"pwl(0 {VDD} {at['pre']:.4g}n {VDD} {at['pre'] + at['edge']:.4g}n 0 "
                         f"{at['off']:.4g}n 0 {at['off'] + at['edge']:.4g}n {VDD})"),
        "V_SAE": ("sae", pulse(at["sae"], at["off"], at)),
    }
    for index, (name, (net, value)) in enumerate(controls.items()):
        place("devices/vsource.sym", -200 + 100 * index, -400, TWO_PINS, {"p": net, "m": "GND"},
              f'name={name} value="{value}" savecurrent=false')

    # MODELS AND ANALYSIS
    # The rendered netlist is found from the schematic's folder, so the committed copy under views/ and the
    # built one under build/views/ both reach build/cells/.
    netlist = f"{CELL}.spice"
    include = (f"[file normalize [lindex [glob -nocomplain -directory [xschem get current_dirname] "
               f"../build/cells/{netlist} ../../build/cells/{netlist}] 0]]")
    lines.append('C {devices/code_shown.sym} -700 -700 0 0 {name=MODELS only_toplevel=true\n'
                 'format="tcleval( @value )"\n'
                 'value="\n'
                 '.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt\n'
                 '.lib $::MODELS_NGSPICE/cornerRES.lib res_typ\n'
                 f'.include {include}\n'
                 '"}')
    half = VDD / 2
    lines.append('C {devices/code_shown.sym} 200 -700 0 0 {name=READ only_toplevel=true\n'
                 'value="\n'
                 '.temp 27\n'
                 f'.tran 5p {at["off"] + 1:.4g}n\n'
                 '.control\n'
                 'set num_threads=1\n'
                 'run\n'
                 f'meas tran delay_lrs trig v(sae) val={half} rise=1 targ v(out) val={half} rise=1\n'
                 f'meas tran outb_at_end find v(outb) at={at["end"]:.4g}n\n'
                 'let delay_ns = delay_lrs * 1e9\n'
                 'echo delay_ns = $&delay_ns\n'
                 'echo outb_v = $&outb_at_end\n'
                 '.endc\n'
                 '"}')

    for index, (x, y, net) in enumerate(labels, start=1):
        lines.append(label(x, y, net, index))
    return "\n".join(lines) + "\n"


# WRITE
def write(out=OUT, netlist=NETLIST, doc=DOC, sizing_path=sizes.SIZING):
    listed = pins(netlist, doc)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    symbol = symbol_text(listed, [netlist, doc])
    check_symbol(symbol, listed, f"{CELL}.sym")
    symbol_path = out / f"{CELL}.sym"
    symbol_path.write_text(symbol)
    bench_path = out / f"{CELL}_tb.sch"
    bench_path.write_text(testbench_text(symbol, sizing_path, [symbol_path.name, sizing_path]))
    return symbol_path, bench_path


# NETLIST
def netlist(schematic, folder):
    """SPICE netlist of a schematic by xschem in batch, with the kit's xschemrc."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH")
    if not schematic.is_file():
        raise ViewError(f"{shown(schematic)} is missing")
    rcfile = kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise ViewError(f"{rcfile} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's xschemrc takes the kit's name from PDK, which names another kit on these machines.
    env = dict(os.environ, PDK=kit.KIT, XSCHEM_USER_LIBRARY_PATH=str(schematic.parent))
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--netlist_path",
                           str(folder), str(schematic)], cwd=folder, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "xschem.log").write_text(log)
    written = folder / f"{schematic.stem}.spice"
    if done.returncode != 0 or not written.is_file():
        raise ViewError(f"xschem exited {done.returncode} on {shown(schematic)} and wrote no netlist; "
                        f"see {folder / 'xschem.log'}")
    for line in log.splitlines():
        if re.search(r"\berror\b|not found|unable|can not|cannot", line, re.IGNORECASE):
            raise ViewError(f"xschem on {shown(schematic)}: {line.strip()}")
    for line in written.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and (len(words) < 2 or not Path(words[1]).is_file()):
            raise ViewError(f"xschem on {shown(schematic)} wrote '{line.strip()}', which names no file")
    return written


def instance_line(text, name="x1"):
    """The X line of one instance, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words
    raise ViewError(f"the netlist has no instance {name}")
