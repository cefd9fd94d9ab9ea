import cmath
import contextlib
import io
import math
from pathlib import Path

import pytest

from akaread import kit, sim
from akaread.reference import benches, loop

CASES = Path(__file__).parent / "cases"

# HAND CASE
# Three loops of ideal elements under the block's break names. Each load device senses its gate through a
# buffer, and its gate sees 1 kohm parallel to 100 pF. The driver is a gain of -A behind a 1 MHz pole and
# 3 kohm, so neither injection alone reads the loop gain.
HAND = """* three ideal loops under the names of the bandgap's breaks
.subckt gate d g s b
RLOAD g s 1k
CLOAD g s 100p
ESENSE d s g s 1
.ends gate
.subckt bandgap EN VREF VPREF VCLAMP VBL VDD VSS
RPREF VPREF VSS 10k
XMN_DRIVE0 core_m amp_o VSS VSS gate
RCORE_POLE core_m core_f 1k
CCORE_POLE core_f VSS 159.1549p
ECORE core_e VSS core_f VSS -40
RCORE_DRIVE core_e amp_o 3k
XMP_SHUNT_IN_A shunt_m rsrc VSS VSS gate
RSHUNT_POLE shunt_m shunt_f 1k
CSHUNT_POLE shunt_f VSS 159.1549p
ESHUNT shunt_e VSS shunt_f VSS -100
RSHUNT_DRIVE shunt_e rsrc 3k
XMP_VBL_IN_A vbl_m VBL VSS VSS gate
RVBL_POLE vbl_m vbl_f 1k
CVBL_POLE vbl_f VSS 159.1549p
EVBL vbl_e VSS vbl_f VSS -60
RVBL_DRIVE vbl_e VBL 3k
.ends bandgap
"""
GAINS = {"core": 40, "replica": 100, "vbl": 60}


def hand_gain(gain, frequency):
    s = 2j * math.pi * frequency
    load = 1e3 / (1 + s * 1e3 * 100e-12)
    return gain / (1 + s * 1e3 * 159.1549e-12) * load / (3e3 + load)


def hand_crossing(gain):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_gain(gain, middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(hand_gain(gain, low)))


SIGNOFF = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    (folder / "hand.spice").write_text(HAND)
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        for name in SIGNOFF:
            patch.delenv(name, raising=False)
        status = loop.main([str(folder / "hand.spice"), "--out", str(folder / "run")])
    assert status == 0
    return folder, figures(printed.getvalue())


def test_hand_loops_match_their_analytic_gain(hand):
    _, found = hand
    for name, gain in GAINS.items():
        crossing, margin = hand_crossing(gain)
        assert found[f"{name}_gain_db"] == pytest.approx(20 * math.log10(gain / 4), abs=0.01)
        assert found[f"{name}_fc_hz"] == pytest.approx(crossing, rel=0.01)
        assert found[f"{name}_pm_deg"] == pytest.approx(margin, abs=0.5)


def test_combination_at_one_frequency(hand):
    # Tv alone is off by the driver's 3 kohm and Ti alone by the load, so only the combination lands here.
    run = hand[0] / "run" / "core"
    frequencies, gains = loop.loop_gain(run / "voltage.txt", run / "current.txt")
    index = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - 1e6))
    expected = hand_gain(40, frequencies[index])
    assert abs(gains[index] / expected - 1) < 0.005
    assert abs(cmath.phase(gains[index] / expected)) < math.radians(0.5)


def test_signoff_environment_is_read(hand, monkeypatch, capsys):
    folder = hand[0]
    header = folder / "signoff_header.spice"
    header.write_text("* tt_27\n" + kit.corner_header(sim.corner("tt_27")) + "\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "hand.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "signoff"))
    assert loop.main(["--loops", "core", "--corner", "ss_125"]) == 0
    assert figures(capsys.readouterr().out)["core_pm_deg"] == pytest.approx(hand[1]["core_pm_deg"])
    assert f".include {header}" in (folder / "signoff" / "core" / "loop.sp").read_text()


# BREAKS
@pytest.fixture(scope="module")
def block():
    return benches.render_block(CASES / "bandgap_sizes.json")


@pytest.mark.parametrize("name, count", [("core", 3), ("replica", 1), ("vbl", 1)])
def test_break_moves_only_the_named_gates(block, name, count):
    chosen = loop.BREAKS[name]
    broken, load = loop.break_loop(block, name, chosen["device"], chosen["net"])
    before, after = block.splitlines(), broken.splitlines()
    changed = [line for line in after if line not in before]
    assert load == f"{chosen['net']}_load"
    assert len(changed) == count + 2
    assert all(line.split()[2] == load for line in changed[:count])
    voltage, current = loop.source_names(name)
    assert changed[count:] == [f"{voltage} {load} {chosen['net']} dc 0 ac 1", f"{current} 0 {load} dc 0 ac 0"]
    assert after[after.index(changed[-1]) + 1].startswith(".ends")


def test_missing_device_fails(block):
    with pytest.raises(loop.LoopError, match="no device XMN_BOOST or XMN_BOOST0"):
        loop.break_loop(block, "core", "XMN_BOOST", "amp_o")


def test_gate_on_another_net_fails(block):
    with pytest.raises(loop.LoopError, match="gate of XMN_DRIVE0 is not on sh_g"):
        loop.break_loop(block, "core", "XMN_DRIVE", "sh_g")


def test_existing_load_net_fails(block):
    with pytest.raises(loop.LoopError, match="already has a net amp_o_load"):
        loop.break_loop(block.replace("XR_ZERO amp_o", "XR_ZERO amp_o_load"), "core", "XMN_DRIVE", "amp_o")


def test_missing_cell_fails(block):
    with pytest.raises(loop.LoopError, match="no .subckt bandgap"):
        loop.break_loop(block.replace(".subckt bandgap", ".subckt other"), "core", "XMN_DRIVE", "amp_o")


def test_continuation_lines_are_joined():
    text = ".subckt bandgap A B\nXMN_DRIVE0 pg amp_o\n+ VSS VSS sg13_lv_nmos w=1u l=8u ng=1\n.ends\n"
    broken, _ = loop.break_loop(text, "core", "XMN_DRIVE", "amp_o")
    assert "XMN_DRIVE0 pg amp_o_load VSS VSS sg13_lv_nmos w=1u l=8u ng=1" in broken


def test_main_fails_on_a_missing_device(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    netlist = tmp_path / "bandgap.spice"
    netlist.write_text(HAND.replace("XMP_SHUNT_IN_A", "XMP_OTHER"))
    assert loop.main([str(netlist), "--out", str(tmp_path / "run"), "--loops", "replica"]) == 1
    assert "no device XMP_SHUNT_IN_A" in capsys.readouterr().err


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    netlist = tmp_path / "bandgap.spice"
    netlist.write_text(HAND.replace("ESENSE d s g s 1", "XBROKEN d g s no_such_model"))
    assert loop.main([str(netlist), "--out", str(tmp_path / "run"), "--loops", "core"]) == 1
    assert "loop: ngspice" in capsys.readouterr().err


def test_main_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop.main([]) == 1
    assert "no netlist" in capsys.readouterr().err


# MARGINS
def single_pole(frequencies, gain=10.0, pole=1e3):
    return [gain / (1 + 1j * frequency / pole) for frequency in frequencies]


GRID = [10 ** (index / 20) for index in range(0, 141)]


def test_single_pole_margin():
    found = loop.margins(GRID, single_pole(GRID))
    crossing = 1e3 * math.sqrt(99)
    assert found["gain_db"] == pytest.approx(20, abs=0.01)
    assert found["fc_hz"] == pytest.approx(crossing, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(crossing / 1e3)), abs=0.2)


@pytest.mark.parametrize("last_db, crosses", [(0.01, False), (-0.01, True)])
def test_crossing_just_inside_the_sweep(last_db, crosses):
    decibels = [20, 10, 3, last_db]
    gains = [10 ** (value / 20) for value in decibels]
    frequencies = [1, 10, 100, 1000]
    if crosses:
        assert loop.margins(frequencies, gains)["fc_hz"] == pytest.approx(1000, rel=0.01)
    else:
        with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
            loop.margins(frequencies, gains)


@pytest.mark.parametrize("first_db", [0.0, -3.0])
def test_gain_starting_at_or_under_0_db_fails(first_db):
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.margins([1, 10], [10 ** (first_db / 20), 0.1])


@pytest.mark.parametrize("decibels, crossings", [
    ([20, -10, 5, -10], 3),        # falls, rises and falls again
    ([20, 10, -10, 5], 2),         # falls and rises again
])
def test_gain_that_crosses_0_db_again_is_refused(decibels, crossings):
    # A margin read at the first fall would hide a second crossing, so the loop is refused.
    gains = [10 ** (value / 20) for value in decibels]
    with pytest.raises(loop.LoopError, match=f"crosses 0 dB {crossings} times"):
        loop.margins([1, 10, 100, 1000], gains)


def test_phase_is_unwrapped_past_180_degrees():
    gains = [10 * cmath.exp(-1j * math.radians(angle)) for angle in (0, 90, 170)] + [0.5 * cmath.exp(1j * math.radians(170))]
    found = loop.margins([1, 10, 100, 1000], gains)
    assert -20 < found["pm_deg"] < 10


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "voltage.txt"
    path.write_text(" 1.0e+00 1.0 0.0 1.0e+00 nan? 0.0\n")
    with pytest.raises(loop.LoopError, match="not a row of numbers"):
        loop.read_wrdata(path, 2)


def test_short_wrdata_row_fails(tmp_path):
    path = tmp_path / "current.txt"
    path.write_text(" 1.0e+00 1.0\n")
    with pytest.raises(loop.LoopError, match="2 columns, not 3"):
        loop.read_wrdata(path, 1)


def test_mismatched_runs_fail(tmp_path):
    (tmp_path / "voltage.txt").write_text("1 1 0 1 2 0\n10 1 0 10 2 0\n")
    (tmp_path / "current.txt").write_text("1 0.5 0\n20 0.5 0\n")
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.loop_gain(tmp_path / "voltage.txt", tmp_path / "current.txt")


def test_reversed_sense_fails():
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margins(GRID, [-gain for gain in single_pole(GRID)])


def test_loop_that_never_crosses_fails():
    with pytest.raises(loop.LoopError, match="never crosses 0 dB"):
        loop.margins(GRID, single_pole(GRID, gain=10.0, pole=1e12))


def test_second_crossing_fails():
    # A gain that falls through 0 dB at 1 kHz and rises through it again at 100 kHz.
    decibels = [20, 10, -5, -3, 4, -10]
    gains = [10 ** (value / 20) for value in decibels]
    frequencies = [1, 10, 1e3, 1e4, 1e5, 1e6]
    with pytest.raises(loop.LoopError, match="crosses 0 dB 3 times"):
        loop.margins(frequencies, gains)
