"""Writes doc/datasheet_csa_slice.md and its two plots from the last sign-off run and the built views.

Run from the project's root after `make`:  .venv/bin/python doc/datasheet.py
It reads the locked limits (signoff/readpath.limits.toml), the figures of the sign-off run
(build/signoff/readpath/spec/values.csv and its offset samples) and the Liberty files in build/views/.
The datasheet and the plots are generated; this script is hand-written.
"""
import csv
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from akaread.slice import montecarlo  # noqa: E402
from akaread.views import libertyfile  # noqa: E402

LIMITS = ROOT / "signoff" / "readpath.limits.toml"
VALUES = ROOT / "build" / "signoff" / "readpath" / "spec" / "values.csv"
REPORT = ROOT / "build" / "signoff" / "readpath" / "report.json"
VIEWS = ROOT / "build" / "views"
DATASHEET = ROOT / "doc" / "datasheet_csa_slice.md"
FIGURES = ROOT / "doc" / "figures"
CORNERS = ("tt_27", "ss_125", "ff_m40")
SLICE_ROWS = ("sense_delay", "offset_3sigma", "energy_per_read", "bitline_clamp", "kickback", "slice_area",
              "read_pattern", "read_access")


# INPUTS
def limits():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: row for row in table["spec"]}, table["corner"]


def figures():
    if not VALUES.is_file():
        raise SystemExit(f"{VALUES} is missing; run make first")
    found = {}
    with open(VALUES) as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].replace(",", " ").split()[0]
            found.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    return found


def delay_table(corner, output):
    library = libertyfile.read(VIEWS / f"csa_slice_{corner}.lib")
    cell = library.one("cell", "csa_slice")
    pin = cell.one("pin", output)
    arc = next(timing for timing in pin.find("timing")
               if libertyfile.unquote(str(timing.value("related_pin"))) == "SAE")
    return libertyfile.table(arc.one("cell_rise"), f"{corner} {output} cell_rise")


# TABLE OF ROWS
def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def figure_text(values, unit):
    if not values:
        return "not measured"
    if len(values) == 1:
        return f"{values[0]:.4g} {unit}".strip()
    return f"{min(values):.4g} to {max(values):.4g} {unit}".strip()


def rows_table(spec, found):
    lines = ["| Row | Limit | `tt_27` | `ss_125` | `ff_m40` |", "|---|---|---|---|---|"]
    for name in SLICE_ROWS:
        row = spec[name]
        unit = row.get("unit", "")
        measured = found.get(name, {})
        if name == "slice_area":
            # One bounding box, not a corner figure
            cells = [figure_text([value for values in measured.values() for value in values], unit), "", ""]
        elif name == "offset_3sigma":
            # Mean less and plus 3 sigma of the Monte Carlo, which runs at the typical corner only
            cells = [figure_text(measured.get("tt_27", []), unit), "tt_27 only", "tt_27 only"]
        else:
            cells = [figure_text(measured.get(corner, []), unit) for corner in CORNERS]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| `{name}`{stretch} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# PLOTS
def delay_plot(path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for output, style in (("OUT", "-"), ("OUTB", "--")):
            slews, loads, values = delay_table(corner, output)
            axes.plot([load * 1e3 for load in loads], [value * 1e3 for value in values[0]], style, marker="o",
                      label=f"{corner} {output}")
    axes.set_xlabel("load on the output (fF)")
    axes.set_ylabel("SAE to output, 50% to 50% (ps)")
    axes.set_title(f"csa_slice, extracted, SAE slew {slews[0] * 1e3:.0f} ps")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def offset_plot(path, offsets, spec):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(offsets, bins=12, color="tab:blue", alpha=0.8)
    for bound in (spec["offset_3sigma"]["min"], spec["offset_3sigma"]["max"]):
        axes.axvline(bound, color="tab:red", linestyle="--")
    axes.set_xlabel("trip current less I_REF (uA)")
    axes.set_ylabel("samples")
    axes.set_title(f"csa_slice, extracted, tt_27, {len(offsets)} mismatch samples")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# DATASHEET
def main():
    spec, corners = limits()
    found = figures()
    offsets = montecarlo.read_offsets()
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    FIGURES.mkdir(parents=True, exist_ok=True)
    delay_plot(FIGURES / "datasheet_delay_load.png")
    offset_plot(FIGURES / "datasheet_offset.png", offsets, spec)
    _, loads, typical = delay_table("tt_27", "OUT")
    conditions = "\n".join(f"| `{corner['name']}` | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                           f"{corner.get('res', 'typ')} |" for corner in corners)
    text = f"""<!-- Generated by doc/datasheet.py from the sign-off run's figures and the built views; do not edit. -->
# csa_slice datasheet

`csa_slice` senses one bitline of a resistive memory column. It copies the cell current and its share of the
reference current into two integrating nodes, and a latch strobed by `SAE` decides which is larger. `OUT`
rises for a cell in its low-resistance state and `OUTB` for a cell in its high-resistance state. Operation,
sizes and layout are described in the design note of the slice.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `BL` | inout | bitline, held near 0.2 V by the clamp during a read and at `VBL` between reads |
| `VBL` | input | 0.2 V bitline level between reads |
| `VPREF` | inout | gate line of the reference diode, one finger in every slice |
| `VCLAMP` | input | clamp gate bias, static |
| `EN` | input | read enable |
| `PRE` | input | equalise and reset, both outputs low while high |
| `SAE` | input | sense enable, latch strobe |
| `OUT` | output | rises for a low-resistance cell |
| `OUTB` | output | rises for a high-resistance cell |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |

## Operating conditions

| Corner | MOS | Supply | Temperature | Resistors |
|---|---|---|---|---|
{conditions}

## Specification after extraction

Every figure is from the benches that `signoff run signoff/readpath.toml` runs on the RC-extracted slice
(`build/signoff/readpath/spec/values.csv`). A range gives the least and greatest of both cell states.
`read_pattern` and `read_access` need the array and the reference block and are not measured yet.

{rows_table(spec, found)}

The offset over {len(offsets)} mismatch samples at `tt_27` has a mean of {mean:+.2f} uA and a sigma of
{sigma:.2f} uA. The energy row is open (see the pending list of the sign-off).

![Offset histogram](figures/datasheet_offset.png)

## Timing

The Liberty files `views/csa_slice_<corner>.lib` give `SAE` to `OUT` and `OUTB` over the `SAE` slew and
the output load, characterised on the extracted netlist. At `tt_27` with a 40 ps `SAE` edge, `OUT` rises
{typical[0][0] * 1e3:.0f} ps after `SAE` into {loads[0] * 1e3:g} fF and {typical[0][-1] * 1e3:.0f} ps into
{loads[-1] * 1e3:g} fF.

![Delay against load](figures/datasheet_delay_load.png)

## Views

| View | File |
|---|---|
| Behavioural model | `views/csa_slice.v` |
| xschem symbol and read testbench | `views/csa_slice.sym`, `views/csa_slice_tb.sch` |
| LEF abstract | `views/csa_slice.lef` |
| Liberty | `views/csa_slice_tt_27.lib`, `views/csa_slice_ss_125.lib`, `views/csa_slice_ff_m40.lib` |
"""
    DATASHEET.write_text(text)
    print(f"wrote {DATASHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
