from pathlib import Path

import pytest

from akaread.checks import CheckError, coupling

CASES = Path(__file__).parent / "cases"


def rows(name):
    return {row.net: row for row in coupling.balance(coupling.read_couplings(CASES / name))}


def test_pieces_of_a_net_are_summed():
    found = rows("coupling_inside.spice")
    assert found["a"].onto_x == pytest.approx(1.0e-15)
    assert found["a"].onto_y == pytest.approx(0.91e-15)


def test_nets_just_inside_their_limits_pass():
    found = rows("coupling_inside.spice")
    assert found["a"].passed and found["b"].passed


def test_relative_limit_just_past_fails():
    assert not rows("coupling_past.spice")["a"].passed


def test_absolute_limit_just_past_fails():
    assert not rows("coupling_past.spice")["b"].passed


def test_supply_is_printed_but_not_judged():
    supply = rows("coupling_inside.spice")["vss"]
    assert not supply.judged and supply.passed and supply.onto_x == pytest.approx(3e-15)
    assert "static" in coupling.report(list(rows("coupling_inside.spice").values()))


def test_worse_net_is_reported_in_either_order():
    for name in ("coupling_two_worst_first.spice", "coupling_two_worst_last.spice"):
        worst = coupling.worst(list(rows(name).values()))
        assert worst.net == "a"
        assert worst.difference == pytest.approx(0.5e-15)


def test_twin_is_held_against_its_own_centre_net():
    found = rows("coupling_twins.spice")
    assert found["xbuf"].partner == "ybuf"
    assert found["xbuf"].onto_x == pytest.approx(2.0e-15) and found["xbuf"].onto_y == pytest.approx(1.95e-15)
    assert found["ybuf"].onto_x == pytest.approx(0.03e-15) and found["ybuf"].onto_y == pytest.approx(0.02e-15)
    assert all(row.passed for row in found.values())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        coupling.read_couplings(tmp_path / "csa_slice.spice")


def test_capacitor_without_value_fails():
    with pytest.raises(CheckError, match="coupling_garbled.spice:4"):
        coupling.read_couplings(CASES / "coupling_garbled.spice")


def test_capacitor_with_garbled_value_fails():
    with pytest.raises(CheckError, match="not a capacitance"):
        coupling.read_couplings(CASES / "coupling_bad_value.spice")


def test_netlist_without_coupling_onto_y_fails():
    with pytest.raises(CheckError, match="no coupling onto y"):
        coupling.balance(coupling.read_couplings(CASES / "coupling_no_y.spice"))


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "csa_slice.spice"
    path.write_text("C1 A X 1f\n")
    with pytest.raises(CheckError, match="no .subckt"):
        coupling.read_couplings(path)


def test_unknown_line_fails(tmp_path):
    path = tmp_path / "csa_slice.spice"
    path.write_text(".subckt csa_slice X Y\nL1 X Y 1n\n.ends\n")
    with pytest.raises(CheckError, match="cannot parse"):
        coupling.read_couplings(path)
