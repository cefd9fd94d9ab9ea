from pathlib import Path

import pytest

from akaread.slice import fresh, montecarlo

CASE = str(Path(__file__).parent / "cases" / "fresh_header.spice")


def header():
    with open(CASE) as file:
        return file.read()


# SEED
def test_seed_moves_by_the_shift():
    text, seed = fresh.shifted_header(header())
    assert seed == 1007
    assert ".option seed=1007" in text.splitlines()
    assert ".option seed=7" not in text.splitlines()
    assert ".temp 27" in text.splitlines()


def test_seed_just_past_the_sign_off_block():
    assert fresh.shifted_header(".option seed=40\n", shift=1)[1] == 41
    assert fresh.shifted_header(".options seed = 1\n", shift=0)[1] == 1


@pytest.mark.parametrize("text, words", [
    (".temp 27\n", "0 times"),
    (".option seed=1\n.option seed=2\n", "2 times"),
    (".option seed=random\n", "not a whole number"),
])
def test_header_without_one_plain_seed_fails(text, words):
    with pytest.raises(fresh.FreshError, match=words):
        fresh.shifted_header(text)


# DECK
def test_deck_keeps_the_title_first():
    deck = fresh.fresh_deck(".option seed=1007\n", "/cells/csa_slice.spice", "* offset bench\nVVDD vdd 0 1.2\n.end\n")
    assert deck.splitlines() == ["* offset bench", ".option seed=1007", ".include /cells/csa_slice.spice",
                                 "VVDD vdd 0 1.2", ".end"]


def test_body_without_a_title_fails():
    with pytest.raises(fresh.FreshError, match="no title"):
        fresh.fresh_deck("", "x.spice", "VVDD vdd 0 1.2\n")


def test_main_without_the_sign_off_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fresh.main([]) == 1
    assert "must be set" in capsys.readouterr().err


def test_main_with_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", CASE)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fresh.main([]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


# AGAINST THE SIGN-OFF
def test_no_shift_gives_the_sign_off_sample(tmp_path, monkeypatch, capsys):
    # The first fresh sample's header and cells with the shift taken away must give the sign-off's own
    # offset bench result for seed 1, which it drew from a deck of its own.
    run = montecarlo.BUILD / "signoff" / "readpath" / "spec" / "offset_fresh" / "tt_27_sample_1"
    header = (run / "header.spice").read_text()
    assert ".option seed=1" in [line.strip() for line in header.splitlines()]
    monkeypatch.setenv("SIGNOFF_HEADER", str(run / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fresh.main(["--shift", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["seed"] == "1"
    signed = montecarlo.read_sample(montecarlo.SIGNOFF_OFFSET / "tt_27_sample_1" / "run.log")
    assert abs(float(printed["offset_ua"]) - signed) < 0.05
