from pathlib import Path

import pytest

from akaread import ngspice

CASES = Path(__file__).parent / "cases"


def test_failed_measure_fails_the_run():
    with pytest.raises(ngspice.SimulationError, match="out of interval"):
        ngspice.check_output((CASES / "delay_failed_measure.out").read_text())


def test_clean_output_passes():
    ngspice.check_output((CASES / "delay_ok.out").read_text())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run_deck("* empty\n.end\n", tmp_path / "run")


def test_deck_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_deck("* broken\nXM1 a b c d no_such_model\n.op\n.end\n", tmp_path / "run")
