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


def test_switching_net_with_a_static_twin_is_held_against_itself():
    found = rows("coupling_static_twin.spice")
    assert found["gcell"].partner == "gcell"
    assert found["gcell"].onto_x == pytest.approx(0.20e-15) and found["gcell"].onto_y == pytest.approx(0.18e-15)
    assert found["gcell"].passed
    assert not found["vpref"].judged


def test_switching_net_with_a_static_twin_just_past_its_limit_fails(tmp_path):
    text = (CASES / "coupling_static_twin.spice").read_text().replace("C2 gcell y 0.18f", "C2 gcell y 0.149f")
    (tmp_path / "past.spice").write_text(text)
    found = {row.net: row for row in coupling.balance(coupling.read_couplings(tmp_path / "past.spice"))}
    assert not found["gcell"].passed


def totals_case(tmp_path, x, y):
    text = f"* totals case\n.subckt case X Y A VSS\nC1 VSS X {x}f\nC2 A__n1 X 0.5f\nC3 VSS Y {y}f\nC4 A Y 0.5f\n.ends\n"
    (tmp_path / "totals.spice").write_text(text)
    return coupling.totals(coupling.read_couplings(tmp_path / "totals.spice"))


def test_totals_sum_every_capacitor_on_each_net():
    found = coupling.totals(coupling.read_couplings(CASES / "coupling_inside.spice"))
    # X: 0.6 + 0.4 + 0.1 + 3 + 2 fF; Y: 0.91 + 0.051 + 2 fF, the X-Y capacitor counted on both
    assert found.onto_x == pytest.approx(6.1e-15) and found.onto_y == pytest.approx(2.961e-15)


@pytest.mark.parametrize("larger", ["x", "y"])
def test_totals_just_inside_five_percent_pass_and_just_past_fail(tmp_path, larger):
    # 10.0 fF against 9.51 fF is 4.9% apart, against 9.49 fF 5.1% apart
    for smaller, passed in ((9.01, True), (8.99, False)):
        x, y = (9.5, smaller) if larger == "x" else (smaller, 9.5)
        found = totals_case(tmp_path, x, y)
        assert found.passed is passed, (x, y, found.difference)


def test_net_without_capacitance_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* no Y\n.subckt case X Y A\nC1 A X 1f\n.ends\n")
    with pytest.raises(CheckError, match="no capacitance on y"):
        coupling.totals(coupling.read_couplings(tmp_path / "empty.spice"))
