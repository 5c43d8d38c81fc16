import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
from xspice_netlist import interpolate, truth_table  # noqa: E402


def test_truth_table_takes_the_first_input_as_least_significant_bit():
    assert truth_table("!(!A_N*B)", ["A_N", "B"]) == "1101"
    assert truth_table("((A1*A2)+B1)", ["A1", "A2", "B1"]) == "00011111"
    assert truth_table("!(A^B)", ["A", "B"]) == "1001"


def test_truth_table_refuses_an_unknown_operator():
    with pytest.raises(ValueError):
        truth_table("A'", ["A"])


def test_interpolate_is_linear_inside_and_beyond_the_table():
    assert interpolate(1.5, [1, 2, 4], [10, 20, 40]) == 15
    assert interpolate(5, [1, 2, 4], [10, 20, 40]) == 50
