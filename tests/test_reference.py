import json
import math
from pathlib import Path

import pytest

from akaread import kit, ngspice, render, results, sim
from akaread.reference import benches

CASES = Path(__file__).parent / "cases"
SIZES = CASES / "bandgap_sizes.json"

# STAND-INS
# VREF is a current into a resistor with a quadratic temperature law, so its peak and drift are known exactly.
TEMPCO_STAND_IN = """* bandgap stand-in with a known VREF(T)
.subckt bandgap EN VREF VPREF VCLAMP VBL VDD VSS
IREF VSS VREF 10u
RREF VREF VSS 50k tc1={tc1} tc2={tc2}
ISINK VPREF VSS 40u
VQA qa VSS {qa}
VQ2 q2 VSS {q2}
VDP det_c VSS {dp}
RCLAMP VCLAMP VSS 1meg
RBL VBL VSS 1meg
.ends bandgap
"""

# The sink current and VCLAMP follow EN through single poles of 200 ns and 100 ns.
SETTLE_STAND_IN = """* bandgap and csa_slice stand-ins with single-pole settling
.subckt bandgap EN VREF VPREF VCLAMP VBL VDD VSS
RSLOW EN slow 1k
CSLOW slow VSS 200p
GSINK VPREF VSS slow VSS 40u
EHALF half VSS EN VSS 0.5
RCLAMP half VCLAMP 1k
CCLAMP VCLAMP VSS {clamp_pf}p
RQA VDD qa 1k
RQA2 qa VSS 1k
RQ2 VDD q2 2k
RQ22 q2 VSS 1k
RDP VDD det_c 1k
RDP2 det_c VSS 3k
RREF VREF VSS 1meg
RBL VBL VSS 1meg
.ends bandgap
.subckt csa_slice BL VBL VPREF VCLAMP EN PRE SAE OUT OUTB VDD VSS
RFEED VDD VPREF 10k
RBL BL VBL 1k
.ends csa_slice
"""


def stand_in(tmp_path, text, name="stand_in.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_stand_in(bench, netlist, folder):
    deck = benches.render_bench(bench, True, sim.corner("tt_27"), [netlist])
    return {name: values[0] for name, values in
            results.parse_figures(ngspice.run_deck(deck, folder, bench), benches.FIGURES[bench]).items()}


def ratio(tc1, tc2, temperature):
    return 1 + tc1 * (temperature - 27) + tc2 * (temperature - 27) ** 2


# SIZES
def test_block_renders_every_device_of_the_sizes():
    netlist = benches.render_block(SIZES)
    assert ".subckt bandgap EN VREF VPREF VCLAMP VBL VDD VSS" in netlist
    assert sum(line.startswith("XMN_DRIVE") for line in netlist.splitlines()) == 3
    assert sum(line.startswith("XMN_SHUNT") and line.split()[0][9:].isdigit() for line in netlist.splitlines()) == 22


def test_missing_size_group_fails(tmp_path):
    table = json.loads(SIZES.read_text())
    del table["resistor"]
    with pytest.raises(benches.BandgapError, match="has no resistor"):
        benches.load_sizes(stand_in(tmp_path, json.dumps(table), "sizes.json"))


def test_garbled_sizes_fail(tmp_path):
    with pytest.raises(benches.BandgapError, match="sizes.json"):
        benches.load_sizes(stand_in(tmp_path, '{"device": {', "sizes.json"))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(benches.BandgapError, match="is missing"):
        benches.load_sizes(tmp_path / "none.json")


def test_device_under_kit_minimum_fails(tmp_path):
    table = json.loads(SIZES.read_text())
    table["device"]["MP_UNIT"]["w"] = 0.1
    with pytest.raises(benches.BandgapError, match="MP_UNIT"):
        benches.load_sizes(stand_in(tmp_path, json.dumps(table), "sizes.json"))


# DECKS
def test_signoff_decks_have_no_models():
    for bench in benches.BENCHES:
        deck = benches.render_bench(bench)
        assert deck.splitlines()[0].startswith("* ")
        assert ".lib" not in deck and ".include" not in deck and ".temp" not in deck


def test_standalone_deck_holds_corner_and_netlists():
    deck = benches.render_bench("settle", True, kit.corners()["ss_125"], ["/a/bandgap.spice", "/a/csa_slice.spice"])
    assert "mos_ss" in deck and "hbt_wcs" in deck and ".temp 125" in deck
    assert ".include /a/bandgap.spice" in deck and ".include /a/csa_slice.spice" in deck


def test_standalone_deck_without_netlists_fails():
    with pytest.raises(render.RenderError, match="needs a corner"):
        benches.render_bench("tempco", True, kit.corners()["tt_27"], [])


def test_unknown_bench_fails():
    with pytest.raises(render.RenderError, match="not a bench"):
        benches.render_bench("loop")


def test_tempco_fingers_copy_the_slice():
    deck = benches.render_bench("tempco")
    assert deck.count("sg13_lv_pmos w=1.0u l=0.13u") == 8 and deck.count("sg13_lv_pmos w=2.0u l=0.5u") == 8
    assert "XMP_REF_SW0 finger0 vss vdd vdd" in deck and "XMP_REF0 fingers fingers finger0 vdd" in deck


def test_settle_slices_are_idle():
    deck = benches.render_bench("settle")
    slices = [line.split() for line in deck.splitlines() if line.startswith("XSLICE")]
    assert len(slices) == 8
    # BL VBL VPREF VCLAMP EN PRE SAE OUT OUTB VDD VSS
    assert all(words[5:8] == ["vss", "vdd", "vss"] and words[-1] == "csa_slice" for words in slices)
    assert deck.count(" 20f") == 8


# TEMPCO ON STAND-INS
@pytest.mark.parametrize("tc1, tc2, peak, volts, highest", [
    (7e-4, -1e-5, 60, (0.7, 0.6, 0.9), 0.9),     # vertex at 62 C, nearer 60 C than 65 C
    (-7e-4, -1e-5, -10, (0.9, 0.6, 0.7), 0.9),   # vertex at -8 C, nearer -10 C than -5 C
    (0.0, -1e-5, 27, (0.6, 0.9, 0.7), 0.9),      # vertex at 27 C, off the 5 C grid
])
def test_tempco_reads_a_known_law(tmp_path, tc1, tc2, peak, volts, highest):
    qa, q2, dp = volts
    netlist = stand_in(tmp_path, TEMPCO_STAND_IN.format(tc1=tc1, tc2=tc2, qa=qa, q2=q2, dp=dp))
    found = run_stand_in("tempco", netlist, tmp_path / "run")
    grid = range(-40, 130, 5)
    drift = max(abs(ratio(tc1, tc2, temperature) - 1) for temperature in grid) * 100
    assert found["vref_v"] == pytest.approx(0.5, rel=1e-4)
    assert found["vref_dev_pct"] == pytest.approx(drift, rel=1e-3)
    assert found["vref_peak_c"] == peak
    assert found["isink_ua"] == pytest.approx(40, rel=1e-4)
    assert found["vce_max_v"] == pytest.approx(highest, rel=1e-6)


# SETTLE ON STAND-INS
def test_settle_reads_single_poles(tmp_path):
    slice_and_block = stand_in(tmp_path, SETTLE_STAND_IN.format(clamp_pf=100))
    found = run_stand_in("settle", slice_and_block, tmp_path / "run")
    # A single pole leaves a 1% band after tau ln 100, and 10% after tau ln 10.
    assert found["settle_ipref_us"] == pytest.approx(0.2 * math.log(100), rel=0.02)
    assert found["settle_vclamp_us"] == pytest.approx(0.1 * math.log(100), rel=0.02)
    assert found["settle_us"] == found["settle_ipref_us"]
    assert found["tau_us"] == pytest.approx(0.2, rel=0.02)
    assert found["ipref_ua"] == pytest.approx(48, rel=1e-3)
    assert found["vce_max_v"] == pytest.approx(0.9, rel=1e-3)


def test_settle_takes_the_later_of_the_two(tmp_path):
    slice_and_block = stand_in(tmp_path, SETTLE_STAND_IN.format(clamp_pf=300))
    found = run_stand_in("settle", slice_and_block, tmp_path / "run")
    assert found["settle_vclamp_us"] == pytest.approx(0.3 * math.log(100), rel=0.02)
    assert found["settle_us"] == found["settle_vclamp_us"] > found["settle_ipref_us"]


def test_settle_without_a_band_crossing_fails(tmp_path):
    # VCLAMP held by a source never leaves its band after EN, so its measure finds nothing.
    held = SETTLE_STAND_IN.format(clamp_pf=100).replace("RCLAMP half VCLAMP 1k", "VHOLD VCLAMP VSS 0.6")
    with pytest.raises(ngspice.SimulationError, match="vclamp_exit_1|measure"):
        run_stand_in("settle", stand_in(tmp_path, held), tmp_path / "run")


# THE BLOCK
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    path = tmp_path_factory.mktemp("bandgap") / "bandgap.spice"
    path.write_text(benches.render_block(SIZES))
    return path


def test_tempco_of_the_block(block, tmp_path):
    found = {name: values[0] for name, values in benches.run_bench("tempco", "tt_27", tmp_path, block=block).items()}
    assert 0.4 < found["vref_v"] < 0.6
    assert 0 < found["vref_dev_pct"] < 2
    assert found["vref_peak_c"] == 27 or (found["vref_peak_c"] + 40) % 5 == 0
    assert 20 < found["isink_ua"] < 80
    assert 0.6 < found["vce_max_v"] < 1.0


def test_missing_block_netlist_fails(tmp_path):
    with pytest.raises(benches.BandgapError, match="is missing"):
        benches.run_bench("tempco", "tt_27", tmp_path, block=tmp_path / "none.spice")
