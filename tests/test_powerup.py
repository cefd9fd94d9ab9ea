import pytest

from akaread import kit, sim
from akaread.reference import powerup

NOMINAL_UA = 48.0


def figures(corner="ff_m40", seed=1, vce=0.9, **changes):
    found = {"corner": corner, "seed": seed, "vce_max_v": vce}
    for name, end in (("vref", 0.5), ("vclamp", 0.6), ("isink", 40.0)):
        unit = powerup.UNITS[name]
        found.update({f"{name}_end_{unit}": end, f"{name}_low_{unit}": end, f"{name}_high_{unit}": end})
    found.update(changes)
    return found


# VERDICT
def test_settled_sample_has_started():
    assert powerup.started(figures(), NOMINAL_UA)


@pytest.mark.parametrize("name", ["vref_low_v", "vref_high_v", "vclamp_low_v", "vclamp_high_v", "isink_low_ua",
                                  "isink_high_ua"])
@pytest.mark.parametrize("share, verdict", [(0.0199, True), (0.0201, False)])
def test_band_edge_of_each_quantity(name, share, verdict):
    quantity = name.split("_")[0]
    end = figures()[f"{quantity}_end_{powerup.UNITS[quantity]}"]
    moved = end * (1 - share) if "_low_" in name else end * (1 + share)
    assert powerup.started(figures(**{name: moved}), NOMINAL_UA) is verdict


@pytest.mark.parametrize("sink, verdict", [(24.01, True), (23.99, False)])
def test_sink_current_against_half_the_nominal(sink, verdict):
    stuck = figures(isink_end_ua=sink, isink_low_ua=sink, isink_high_ua=sink)
    assert powerup.started(stuck, NOMINAL_UA) is verdict


def test_nominal_without_current_fails():
    with pytest.raises(powerup.PowerUpError, match="nominal run did not start"):
        powerup.started(figures(), 0.0)


# SUMMARY
def nominal(vce=0.9):
    return figures(seed=None, vce=vce, isink_end_ua=NOMINAL_UA, isink_low_ua=NOMINAL_UA, isink_high_ua=NOMINAL_UA)


@pytest.mark.parametrize("first, second", [(1.1, 0.8), (0.8, 1.1)])
def test_highest_collector_voltage_of_the_corner(first, second):
    entry, lines = powerup.summarize([nominal(), figures(seed=1, vce=first), figures(seed=2, vce=second)])
    assert entry["vce_max_v"] == 1.1
    assert entry["started"] == 2 and entry["of"] == 2
    assert lines[-1].startswith("ff_m40: started = 2 of 2")


def test_stuck_and_failed_samples_do_not_count():
    stuck = figures(seed=2, isink_end_ua=1.0, isink_low_ua=1.0, isink_high_ua=1.0)
    failed = {"corner": "ff_m40", "seed": 3, "error": "ngspice exited 1"}
    entry, lines = powerup.summarize([nominal(), figures(seed=1), stuck, failed])
    assert entry["started"] == 1 and entry["of"] == 3 and entry["failed_runs"] == 1
    assert [sample["started"] for sample in entry["samples"]] == [True, False, None]
    assert any("seed 3 failed" in line for line in lines)
    assert any("NOT STARTED" in line for line in lines)


def test_failed_nominal_voids_the_corner():
    entry, _ = powerup.summarize([{"corner": "ss_m40", "seed": None, "error": "no value printed"}, figures(seed=1)])
    assert entry == {"error": "no value printed"}


# DECKS
@pytest.mark.parametrize("name, sections", [
    ("tt_27", ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"]),
    ("ss_m40", ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"]),
    ("ff_m40", ["mos_ff_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch", "hbt_bcs_mismatch"]),
])
def test_mismatch_sections_exist_in_the_kit(name, sections):
    header = kit.corner_header(powerup.mismatch_corner(sim.corner(name)))
    assert [line.split()[-1] for line in header.splitlines() if line.startswith(".lib")] == sections


def test_sample_deck_redraws_from_its_seed(tmp_path):
    deck = powerup.deck(sim.corner("ss_m40"), tmp_path / "bandgap.spice", tmp_path / "csa_slice.spice", seed=7)
    lines = [line.strip() for line in deck.splitlines()]
    assert lines.index("setseed 7") + 1 == lines.index("reset") < lines.index("run")
    assert ".temp -40" in lines and "XDUT vdd vref vpref vclamp vbl vdd vss bandgap" in lines


def test_nominal_deck_has_no_mismatch(tmp_path):
    deck = powerup.deck(sim.corner("ff_m40"), tmp_path / "bandgap.spice", tmp_path / "csa_slice.spice")
    assert "mismatch" not in deck and "setseed" not in deck


# COMMAND LINE
def test_missing_netlist_fails(tmp_path, capsys):
    assert powerup.main(["--block", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    for name in ("bandgap.spice", "csa_slice.spice"):
        (tmp_path / name).write_text("* empty\n")
    arguments = ["--block", str(tmp_path / "bandgap.spice"), "--slice", str(tmp_path / "csa_slice.spice")]
    assert powerup.main(arguments + ["--corners", "tt_99"]) == 1
    assert "no corner tt_99" in capsys.readouterr().err


def test_no_samples_fails(capsys):
    assert powerup.main(["--samples", "0"]) == 1
    assert "must be 1 or more" in capsys.readouterr().err
