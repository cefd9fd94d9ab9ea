from pathlib import Path

import pytest

from akaread.results import ResultError, parse_figures

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_both_states_are_read_in_order():
    assert parse_figures(read("delay_ok.out"), ["delay_ns"]) == {"delay_ns": [0.235616, 0.235483]}


def test_garbled_value_fails():
    with pytest.raises(ResultError, match="not a number"):
        parse_figures(read("delay_garbled.out"), ["delay_ns"])


def test_empty_output_fails():
    with pytest.raises(ResultError, match="no value printed for delay_ns"):
        parse_figures(read("delay_empty.out"), ["delay_ns"])


def test_missing_figure_fails():
    with pytest.raises(ResultError, match="energy_pj"):
        parse_figures(read("delay_ok.out"), ["delay_ns", "energy_pj"])


def test_nan_fails():
    with pytest.raises(ResultError, match="not finite"):
        parse_figures("delay_ns = nan\n", ["delay_ns"])
