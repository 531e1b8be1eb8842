import re

import pytest

from twin_margin import CharacterisationError
from twin_margin.sidestates import slower

FAST = {"cell_fall": 212e-12, "fall_transition": 61e-12}
SLOW = {"cell_fall": 247e-12, "fall_transition": 58e-12}


def test_high_slower():
    figures, state = slower(FAST, SLOW, "cell_fall")
    assert (figures, state) == (SLOW, "high")


def test_low_slower():
    figures, state = slower(SLOW, FAST, "cell_fall")
    assert (figures, state) == (SLOW, "low")


def test_transition_follows_delay():
    # the kept transition is that of the slower delay, even where it is the smaller one
    figures, _ = slower(FAST, SLOW, "cell_fall")
    assert figures["fall_transition"] == 58e-12


def test_equal_keeps_low():
    low = {"cell_rise": 301e-12, "rise_transition": 44e-12}
    high = {"cell_rise": 301e-12, "rise_transition": 47e-12}
    figures, state = slower(low, high, "cell_rise")
    assert (figures, state) == (low, "low")


@pytest.mark.parametrize("low_extra, high_extra, expected", [
    (0.0, 1e-15, "high"),
    (1e-15, 0.0, "low"),
])
def test_just_past_equal(low_extra, high_extra, expected):
    low = {"cell_rise": 301e-12 + low_extra, "rise_transition": 44e-12}
    high = {"cell_rise": 301e-12 + high_extra, "rise_transition": 47e-12}
    _, state = slower(low, high, "cell_rise")
    assert state == expected


def test_copy_returned():
    figures, _ = slower(SLOW, FAST, "cell_fall")
    figures["cell_fall"] = 0.0
    assert SLOW["cell_fall"] == 247e-12


@pytest.mark.parametrize("low, high, message", [
    ({"fall_transition": 61e-12}, SLOW, "clock low: cell_fall is missing"),
    (FAST, {"fall_transition": 58e-12}, "clock high: cell_fall is missing"),
    (FAST, {"cell_fall": 247e-12}, "fall_transition in one only"),
    (FAST | {"cell_fall": float("nan")}, SLOW, "clock low: cell_fall is nan"),
    (FAST, SLOW | {"fall_transition": float("inf")}, "clock high: fall_transition is inf"),
    (FAST, SLOW | {"cell_fall": None}, "clock high: cell_fall is None"),
    (FAST, SLOW | {"cell_fall": "247e-12"}, "clock high: cell_fall is '247e-12'"),
    (FAST | {"cell_fall": True}, SLOW, "clock low: cell_fall is True"),
    (None, SLOW, "clock low: figures None"),
    (FAST, {}, "clock high: figures {}"),
])
def test_garbled(low, high, message):
    with pytest.raises(CharacterisationError, match=re.escape(message)):
        slower(low, high, "cell_fall")
