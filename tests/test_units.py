"""Lengths, counts and their errors"""

import pytest

from wiscell.units import RuleError, count, length, snap_down, snap_up, um_text


def test_length_accepts_grid_values():
    print("length on the grid and at its minimum")
    assert length("width", 150, 150, "poly.1a") == 150
    assert length("offset", 0) == 0


def test_length_just_below_minimum_names_value_and_rule():
    with pytest.raises(RuleError, match=r"length = 145 nm is below the minimum of 150 nm \(poly\.1a\)"):
        length("length", 145, 150, "poly.1a")


def test_length_off_grid():
    with pytest.raises(RuleError, match="152 nm is off the 5 nm grid"):
        length("width", 152)


def test_length_negative():
    with pytest.raises(RuleError, match="-5 nm is negative"):
        length("width", -5)


@pytest.mark.parametrize("value", [0.15, "150", None, True, 150.0])
def test_length_garbled(value):
    with pytest.raises(RuleError, match="is not an integer length"):
        length("width", value)


def test_count_limits():
    assert count("fingers", 1) == 1
    with pytest.raises(RuleError, match="fingers = 0 is below the minimum of 1"):
        count("fingers", 0)
    with pytest.raises(RuleError, match="not a whole number"):
        count("fingers", 2.0)


def test_um_text():
    assert um_text(420) == "0.42"
    assert um_text(2660) == "2.66"
    assert um_text(5) == "0.005"
    assert um_text(0) == "0"
    assert um_text(-1330) == "-1.33"


def test_snap_up():
    assert snap_up(151) == 155
    assert snap_up(150) == 150


def test_snap_down():
    assert snap_down(154) == 150
    assert snap_down(150) == 150
    assert snap_down(-1) == -5
