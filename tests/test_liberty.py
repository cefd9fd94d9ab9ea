import re
import shutil
import subprocess
from pathlib import Path

import pytest

from akaread import ROOT, kit, ngspice, results, sizes
from akaread.slice import benches
from akaread.views import liberty, libertyfile

CASES = Path(__file__).parent / "cases"
COMMITTED = ROOT / "views"
CORNERS = liberty.CORNERS
TOOL_SECONDS = 120
DELAY_AGREEMENT = 0.05  # relative, Liberty against the delay bench
CAPACITANCE_RATIO = 1.3  # a factor of 2 either way must fail

# SAE HAND SUM
# Gates on SAE: MN_TAIL 4/0.13 um and MN_SAE_INV 1/0.13 um, MP_SAE_INV 2/0.13 um. Cox is epsilon_ox / toxo
# of the kit's PSP cards (3.9 over 2.2404 nm NMOS, 1.9704 nm PMOS): 15.41 and 17.52 fF/um2. Each gate edge
# adds Cox times lov of the extracted devices (pre_layout=0: 20.4 nm NMOS, 16.4 nm PMOS), 0.315 and 0.288 fF/um.
#   NMOS 5 um x 0.13 um x 15.41 fF/um2 + 2 x 5 um x 0.315 fF/um = 10.02 + 3.15 = 13.17 fF
#   PMOS 2 um x 0.13 um x 17.52 fF/um2 + 2 x 2 um x 0.288 fF/um = 4.56 + 1.15 = 5.71 fF
SAE_GATE_AREA_UM2 = {"sg13_lv_nmos": 5 * 0.13, "sg13_lv_pmos": 2 * 0.13}
SAE_HAND_FF = 13.17 + 5.71


def committed(corner):
    path = COMMITTED / f"{liberty.CELL}_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run python -m akaread views liberty and copy build/views/ to views/")
    return path


def tool(command, cwd):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} ran past {TOOL_SECONDS} s")
    return done.returncode, done.stdout + done.stderr


def point_value(library, pin, related, table, slew_ns, load_pf):
    cell = library.one("cell", liberty.CELL)
    arcs = [arc for arc in cell.one("pin", pin).find("timing") if arc.value("related_pin") == f'"{related}"']
    if len(arcs) != 1:
        pytest.fail(f"{pin} has {len(arcs)} arcs from {related}")
    first, second, rows = libertyfile.table(arcs[0].one(table), f"{pin} {table}")
    for wanted, index in ((slew_ns, first), (load_pf, second)):
        if not any(abs(value - wanted) < 1e-9 for value in index):
            pytest.fail(f"{pin} {table} has no grid point at {wanted} (index {index})")
    return rows[[round(value, 9) for value in first].index(round(slew_ns, 9))][
        [round(value, 9) for value in second].index(round(load_pf, 9))]


def agrees(value, reference, relative=DELAY_AGREEMENT):
    return abs(value - reference) <= relative * abs(reference)


def near(measured, hand, ratio=CAPACITANCE_RATIO):
    return 1 / ratio <= measured / hand <= ratio


# TOOLS READ THE FILES
@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_without_warning(corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {committed(corner)}\nexit\n")
    code, output = tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output
    assert not re.search(r"warning|error", output, re.I), output


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_without_warning(corner, tmp_path):
    code, output = tool(["yosys", "-p", f"read_liberty -lib {committed(corner)}"], tmp_path)
    assert code == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert "Imported 1 cell types" in output, output


def test_opensta_times_the_strobe_arc(tmp_path):
    (tmp_path / "top.v").write_text(
        "module top (en, pre, sae, out, outb);\n  input en, pre, sae;\n  output out, outb;\n"
        "  csa_slice slice (.EN(en), .PRE(pre), .SAE(sae), .OUT(out), .OUTB(outb));\nendmodule\n")
    script = tmp_path / "path.tcl"
    script.write_text(
        f"read_liberty {committed('tt_27')}\nread_verilog top.v\nlink_design top\n"
        "create_clock -name strobe -period 5 [get_ports sae]\nset_clock_transition 0.04 [get_clocks strobe]\n"
        "set_load 0.005 [get_ports {out outb}]\nset_output_delay 0 -clock strobe [get_ports {out outb}]\n"
        "report_checks -to [get_ports out] -digits 4\nexit\n")
    code, output = tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert code == 0, output
    arrival = re.search(r"^\s*([0-9.]+)\s+([0-9.]+)\s+\^ slice/OUT", output, re.M)
    assert arrival, output
    expected = point_value(libertyfile.read(committed("tt_27")), "OUT", "SAE", "cell_rise", 0.04, 0.005)
    assert float(arrival.group(1)) == pytest.approx(expected, abs=1e-4)


# HEADER AGAINST THE LOCKED CORNERS
@pytest.mark.parametrize("corner", CORNERS)
def test_header_follows_the_locked_corner(corner):
    library = libertyfile.read(committed(corner))
    locked = kit.corners()[corner]
    assert library.value("time_unit") == '"1ns"'
    assert library.value("capacitive_load_unit") == [["1", "pf"]]
    assert float(library.value("nom_voltage")) == locked["vdd"]
    assert float(library.value("nom_temperature")) == locked["temp"]
    conditions = library.one("operating_conditions", corner)
    assert float(conditions.value("voltage")) == locked["vdd"]
    assert float(conditions.value("temperature")) == locked["temp"]
    assert ["VDD", str(locked["vdd"])] in library.value("voltage_map")
    cell = library.one("cell", liberty.CELL)
    assert float(cell.value("area")) == pytest.approx(liberty.area_um2(), abs=1e-3)
    assert float(cell.value("cell_leakage_power")) > 0
    for pin in ("EN", "PRE", "SAE"):
        assert float(cell.one("pin", pin).value("capacitance")) > 0
    for pin in ("BL", "VBL", "VPREF", "VCLAMP"):
        assert not cell.one("pin", pin).find("timing")


# OWN READER
@pytest.mark.parametrize("case, says", [
    ("liberty_garbled.lib", "liberty_garbled.lib:7: direction is not closed by ';'"),
    ("liberty_unclosed.lib", "liberty_unclosed.lib:3: group cell is not closed"),
])
def test_garbled_liberty_names_its_line(case, says):
    with pytest.raises(libertyfile.LibertyFormatError, match=re.escape(says)):
        libertyfile.read(CASES / case)


def test_ragged_table_fails():
    library = libertyfile.read(CASES / "liberty_ragged_table.lib")
    with pytest.raises(libertyfile.LibertyFormatError, match="values are not 3 by 3"):
        point_value(library, "OUT", "SAE", "cell_rise", 0.04, 0.005)


def test_missing_liberty_fails():
    with pytest.raises(libertyfile.LibertyFormatError, match="is missing"):
        libertyfile.read(CASES / "no_such.lib")


# DELAY AGAINST THE DELAY BENCH
def test_delay_agrees_with_the_delay_bench_on_the_extracted_slice(tmp_path):
    extracted = liberty.EXTRACTED
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing; run signoff extract signoff/readpath.toml csa_slice")
    bench = ROOT / "build" / "benches" / "delay.sp"
    title, body = bench.read_text().split("\n", 1)
    deck = "\n".join([title, kit.corner_header(kit.corners()["tt_27"]), f".include {extracted}", body])
    lrs, hrs = results.parse_figures(ngspice.run_deck(deck, tmp_path), ["delay_ns"])["delay_ns"]

    timing = benches.bench_values(sizes.load_sizes())["timing"]
    slew_ns, load_pf = round(0.8 * timing["edge_ns"], 6), timing["load_ff"] / 1000
    library = libertyfile.read(committed("tt_27"))
    for pin, bench_delay in (("OUT", lrs), ("OUTB", hrs)):
        table_delay = point_value(library, pin, "SAE", "cell_rise", slew_ns, load_pf)
        assert agrees(table_delay, bench_delay), (pin, table_delay, bench_delay)


def test_delay_agreement_limit():
    assert agrees(0.4641 * 1.049, 0.4641)
    assert not agrees(0.4641 * 1.051, 0.4641)
    assert not agrees(0.4641 * 0.949, 0.4641)


# SAE CAPACITANCE AGAINST THE GATES
def test_sae_gates_of_the_netlist_match_the_hand_sum():
    if not liberty.EXTRACTED.is_file():
        pytest.fail(f"{liberty.EXTRACTED} is missing; run signoff extract signoff/readpath.toml csa_slice")
    area = {kind: 0.0 for kind in SAE_GATE_AREA_UM2}
    for line in liberty.EXTRACTED.read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not re.fullmatch(r"SAE(__\w+)?", fields[2]):
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        area[fields[5]] += float(values["w"].rstrip("u")) * float(values["l"].rstrip("u"))
    for kind, expected in SAE_GATE_AREA_UM2.items():
        assert area[kind] == pytest.approx(expected), (kind, area)


@pytest.mark.parametrize("corner", CORNERS)
def test_sae_capacitance_against_the_gate_sum(corner):
    cell = libertyfile.read(committed(corner)).one("cell", liberty.CELL)
    measured_ff = float(cell.one("pin", "SAE").value("capacitance")) * 1000
    assert near(measured_ff, SAE_HAND_FF), (measured_ff, SAE_HAND_FF)


def test_capacitance_ratio_limit():
    assert near(SAE_HAND_FF * 1.29, SAE_HAND_FF)
    assert not near(SAE_HAND_FF * 1.31, SAE_HAND_FF)
    assert not near(SAE_HAND_FF / 2, SAE_HAND_FF)
    assert not near(SAE_HAND_FF * 2, SAE_HAND_FF)


# GENERATOR ON CANNED RUNS
def canned(point_case, pins_case="liberty_pins_ok.out"):
    point_text = (CASES / point_case).read_text()
    pins_text = (CASES / pins_case).read_text()

    def run_deck(text, folder, name="deck"):
        output = pins_text if "liberty pin bench" in text.splitlines()[0] else point_text
        ngspice.check_output(output, f"{folder}/{name}.sp")
        return output

    return run_deck


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "csa_slice.spice"
    path.write_text("* stands in for the extracted slice; ngspice is not run\n")
    return path


def test_generator_writes_what_the_runs_printed(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(ngspice, "run_deck", canned("liberty_point_ok.out"))
    found = liberty.characterise(["tt_27"], netlist, jobs=2, runs=tmp_path / "runs")
    path = liberty.write(found, 198.2331, tmp_path / "views", netlist)[0]
    assert path.read_text().startswith("/* Generated by akaread.views.liberty")
    library = libertyfile.read(path)
    assert point_value(library, "OUT", "SAE", "cell_rise", 0.2, 0.015) == 0.4641
    assert point_value(library, "OUTB", "PRE", "fall_transition", 0.04, 0.002) == 0.0591
    cell = library.one("cell", liberty.CELL)
    assert float(cell.one("pin", "SAE").value("capacitance")) == pytest.approx(0.0192372, abs=1e-6)
    assert float(cell.value("cell_leakage_power")) == pytest.approx(5.94742 * 1.2 * 1e3, abs=1e-3)


def test_generator_fails_on_a_failed_measurement(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(ngspice, "run_deck", canned("liberty_point_failed_measure.out"))
    with pytest.raises(liberty.LibertyError, match=r"tt_27 at \d+ ps and [0-9.]+ fF .*measure\s+lrs_rise_s.*out of interval"):
        liberty.characterise(["tt_27"], netlist, jobs=1, runs=tmp_path)


def test_generator_fails_on_a_garbled_delay(monkeypatch, tmp_path, netlist):
    monkeypatch.setattr(ngspice, "run_deck", canned("liberty_point_garbled.out"))
    with pytest.raises(liberty.LibertyError, match=r"hrs_rise_ns is not a number: '0\.43\.3502'"):
        liberty.characterise(["tt_27"], netlist, jobs=1, runs=tmp_path)


def test_generator_fails_on_a_missing_pin_figure(monkeypatch, tmp_path, netlist):
    pins = tmp_path / "pins.out"
    pins.write_text("\n".join(line for line in (CASES / "liberty_pins_ok.out").read_text().splitlines()
                              if not line.startswith("sae_ff")))
    monkeypatch.setattr(ngspice, "run_deck", canned("liberty_point_ok.out", pins))
    with pytest.raises(liberty.LibertyError, match="pin bench .*no value printed for sae_ff"):
        liberty.characterise(["tt_27"], netlist, jobs=1, runs=tmp_path)


@pytest.mark.parametrize("level, fails", [(0.59, False), (0.61, True)])
def test_other_output_just_past_half_supply_fails(level, fails):
    text = (CASES / "liberty_point_ok.out").read_text().replace("hrs_other_v = 0.00189365", f"hrs_other_v = {level}")
    if fails:
        with pytest.raises(liberty.LibertyError, match="HRS read took OUT to 0.610 V besides OUTB"):
            liberty.read_point(text, 1.2, "case")
    else:
        assert liberty.read_point(text, 1.2, "case")["hrs_other_v"] == level


def test_negative_delay_fails():
    text = (CASES / "liberty_point_ok.out").read_text().replace("lrs_fall_ns = 0.23936", "lrs_fall_ns = -0.001")
    with pytest.raises(liberty.LibertyError, match="lrs_fall_ns = -0.001 is not a positive time"):
        liberty.read_point(text, 1.2, "case")


def test_generator_refuses_more_workers_and_a_missing_netlist(tmp_path, netlist):
    with pytest.raises(liberty.LibertyError, match="4 workers asked, the limit is 3"):
        liberty.characterise(["tt_27"], netlist, jobs=4, runs=tmp_path)
    with pytest.raises(liberty.LibertyError, match="missing; run signoff extract"):
        liberty.characterise(["tt_27"], tmp_path / "none.spice", runs=tmp_path)
    with pytest.raises(liberty.LibertyError, match="no corner tt_99"):
        liberty.characterise(["tt_99"], netlist, jobs=1, runs=tmp_path)
