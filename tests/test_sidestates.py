import re

import pytest

from twin_margin import CharacterisationError
from twin_margin.sidestates import pick, slower

FAST = [[0.212, 0.251], [0.263, 0.302]]
SLOW = [[0.247, 0.266], [0.281, 0.318]]


def test_high_slower():
    assert slower(FAST, SLOW, "cell_fall") == "high"


def test_low_slower():
    assert slower(SLOW, FAST, "cell_fall") == "low"


@pytest.mark.parametrize("low, high, expected", [
    (FAST, SLOW, {"cell_fall": "high", "fall_transition": "low"}),
    (SLOW, FAST, {"cell_fall": "low", "fall_transition": "high"}),
])
def test_delay_and_transition_apart(low, high, expected):
    figures = {"low": {"cell_fall": low, "fall_transition": high},
               "high": {"cell_fall": high, "fall_transition": low}}
    assert pick(figures) == expected


def test_larger_at_more_points():
    # high is larger at three points by little, low at one point by much
    low = [[0.100, 0.200], [0.300, 0.900]]
    high = [[0.101, 0.201], [0.301, 0.400]]
    assert slower(low, high, "cell_rise") == "high"
    assert slower(high, low, "cell_rise") == "low"


@pytest.mark.parametrize("low, high, expected", [
    ([[0.100, 0.300]], [[0.150, 0.260]], "high"),
    ([[0.150, 0.260]], [[0.100, 0.300]], "low"),
])
def test_crossing_tables_go_to_the_larger_sum(low, high, expected):
    assert slower(low, high, "rise_transition") == expected


@pytest.mark.parametrize("low_extra, high_extra, expected", [
    (0.0, 1e-9, "high"),
    (1e-9, 0.0, "low"),
])
def test_just_past_equal(low_extra, high_extra, expected):
    low = [[0.301, 0.305 + low_extra]]
    high = [[0.301, 0.305 + high_extra]]
    assert slower(low, high, "cell_rise") == expected


def test_equal_keeps_low():
    assert slower([[0.301, 0.4]], [[0.301, 0.4]], "cell_rise") == "low"
    assert slower([[0.1, 0.3]], [[0.3, 0.1]], "cell_rise") == "low"


@pytest.mark.parametrize("low, high, message", [
    (None, SLOW, "clock low: cell_fall None is not a table"),
    (FAST, [], "clock high: cell_fall [] is not a table"),
    (FAST, [[0.2, 0.3], []], "clock high: cell_fall"),
    ([[0.2, float("nan")], [0.3, 0.4]], SLOW, "clock low: cell_fall holds nan"),
    (FAST, [[0.2, 0.3], [0.4, float("inf")]], "clock high: cell_fall holds inf"),
    (FAST, [[0.2, None], [0.3, 0.4]], "clock high: cell_fall holds None"),
    (FAST, [[0.2, "0.3"], [0.3, 0.4]], "clock high: cell_fall holds '0.3'"),
    ([[True, 0.3], [0.3, 0.4]], SLOW, "clock low: cell_fall holds True"),
    (FAST, [[0.2, 0.3]], "differ in shape"),
    (FAST, [[0.2, 0.3], [0.3]], "differ in shape"),
])
def test_garbled(low, high, message):
    with pytest.raises(CharacterisationError, match=re.escape(message)):
        slower(low, high, "cell_fall")


@pytest.mark.parametrize("figures, message", [
    ({"low": {"cell_fall": FAST}}, "clock states ['low'] are not low and high"),
    ({"low": {"cell_fall": FAST}, "high": {"cell_fall": SLOW}, "middle": {"cell_fall": SLOW}},
     "are not low and high"),
    ({"low": {"cell_fall": FAST, "fall_transition": FAST}, "high": {"cell_fall": SLOW}},
     "clock high: fall_transition is missing"),
    ({"low": {}, "high": {"cell_fall": SLOW}}, "clock low: figures {} are not tables"),
    ({"low": [FAST], "high": {"cell_fall": SLOW}}, "clock low: figures"),
    ([FAST, SLOW], "are not low and high"),
])
def test_missing_state(figures, message):
    with pytest.raises(CharacterisationError, match=re.escape(message)):
        pick(figures)
