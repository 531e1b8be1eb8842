import re

import pytest

from twin_margin import CharacterisationError
from twin_margin.sidestates import check, condition

FAST = [[0.212, 0.251], [0.263, 0.302]]
SLOW = [[0.247, 0.266], [0.281, 0.318]]


@pytest.mark.parametrize("low, high", [(FAST, SLOW), (SLOW, FAST)])
def test_both_states_kept_as_given(low, high):
    figures = {"low": {"cell_fall": low, "fall_transition": high},
               "high": {"cell_fall": high, "fall_transition": low}}
    assert check(figures) is figures
    assert figures["low"]["cell_fall"] == low and figures["high"]["cell_fall"] == high


@pytest.mark.parametrize("state, expected", [
    ("low", ("!CLK", "CLK == 1'b0")),
    ("high", ("CLK", "CLK == 1'b1")),
])
def test_condition_of_each_clock_state(state, expected):
    assert condition("CLK", state) == expected


@pytest.mark.parametrize("state", ["middle", "HIGH", None, 1])
def test_unknown_clock_state_fails(state):
    with pytest.raises(CharacterisationError, match="is not low or high"):
        condition("CLK", state)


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
        check({"low": {"cell_fall": low}, "high": {"cell_fall": high}})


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
        check(figures)
