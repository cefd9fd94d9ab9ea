import re
import shutil
import subprocess

from akaread import kit
from akaread.layout.rules import LayoutError, um

# TCL
PROLOGUE = """\
drc off
set top {top}

proc r {{layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    paint $layer
}}

proc pin {{name layer x1 y1 x2 y2}} {{
    box values ${{x1}}um ${{y1}}um ${{x2}}um ${{y2}}um
    label $name c $layer
    port make
}}

proc generate {{name model params}} {{
    global top
    load ${{top}}_$name
    box values 0 0 0 0
    sg13g2::${{model}}_draw [dict merge [sg13g2::${{model}}_defaults] $params]
}}
"""

MEASURE = """\
proc device {name model params x y} {
    global top
    generate $name $model $params
    save ${top}_$name
}
"""

DRAW = """\
proc device {name model params x y} {
    global top
    generate $name $model $params
    load $top
    getcell ${top}_$name child 0 0 parent ${x}um ${y}um
}
"""

LAYER_ORDER = ("nwell", "psd", "nsd", "m1", "psc", "nsc", "m2", "m3", "m4", "via1", "via2", "via3")


def script(body, top, gds=None):
    lines = [PROLOGUE.format(top=top), MEASURE if gds is None else DRAW, "if {[catch {"]
    lines += ["    " + line for line in body]
    if gds is not None:
        lines += ["    load $top", "    select top cell", f"    gds write {{{gds}}}"]
    lines += ["} message]} {", '    puts stderr "LAYOUT FAILED: $message"', "    exit 2", "}", "quit -noprompt", ""]
    return "\n".join(lines)


def drawing_lines(drawing):
    lines = ["load $top"]
    for layer in LAYER_ORDER:
        lines += [f"r {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}"
                  for name, x1, y1, x2, y2 in drawing.shapes if name == layer]
    unknown = {shape[0] for shape in drawing.shapes} - set(LAYER_ORDER)
    if unknown:
        raise LayoutError(f"no paint order for {', '.join(sorted(unknown))}")
    lines += [f"pin {text} {layer} {um(x1)} {um(y1)} {um(x2)} {um(y2)}" for text, layer, x1, y1, x2, y2 in drawing.labels]
    return lines


# MAGIC
def magicrc():
    path = kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    return path


def run_magic(text, folder, name, cells):
    """Runs one script in its own folder. Every cell must be created afresh: a cell that Magic found
    on disk instead would carry old shapes under the new ones."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(text)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        failed = re.search(r"LAYOUT FAILED: .*", log)
        raise LayoutError(f"magic exited {done.returncode} on {path}: {failed[0] if failed else 'see ' + name + '.log'}")
    if complaint := re.search(r"(?im)^.*\b(error|isn't|invalid|unknown|unrecognized)\b.*$", log):
        raise LayoutError(f"magic complained on {path}: {complaint[0].strip()}")
    created = log.count("Creating new cell")
    if created != cells:
        raise LayoutError(f"magic created {created} cells on {path}, not {cells}; see {name}.log")
    return log


