import pytest

from twin_margin import CharacterisationError
from twin_margin.corners import MODEL_RANGE_C, Corner, parse


@pytest.mark.parametrize("name, process, temperature, vdd", [
    ("tt_025C_1v80", "tt", 25.0, 1.80),
    ("ss_n55C_1v60", "ss", -55.0, 1.60),
    ("ff_150C_1v95", "ff", 150.0, 1.95),
    ("ss_n40C_1v44", "ss", -40.0, 1.44),
    ("sf_100C_1v40", "sf", 100.0, 1.40),
])
def test_parse(name, process, temperature, vdd):
    corner = parse(name)
    assert corner == Corner(name, process, temperature, vdd)


@pytest.mark.parametrize("name", [
    "tt_25C",
    "xx_025C_1v80",
    "tt_025C_1v8",
    "tt_025C_1v800",
    "tt_25C_1v80",
    "tt_0025C_1v80",
    "tt_n040C_1v80",
    "tt_-40C_1v80",
    "",
])
def test_parse_rejects(name):
    with pytest.raises(CharacterisationError, match=repr(name)):
        parse(name)


def test_model_range():
    assert MODEL_RANGE_C == (-40.0, 125.0)


@pytest.mark.parametrize("name", ["ss_n40C_1v44", "ff_125C_1v95", "tt_025C_1v80"])
def test_inside_range(name):
    corner = parse(name)
    assert not corner.extrapolated
    assert corner.extrapolation_note is None


@pytest.mark.parametrize("name", ["ss_n41C_1v60", "ff_126C_1v95", "ss_n55C_1v60", "ss_150C_1v60",
                                  "ff_150C_1v95"])
def test_outside_range(name):
    corner = parse(name)
    assert corner.extrapolated
    assert corner.name in corner.extrapolation_note


def test_just_outside_range_at_both_ends():
    assert Corner("half_degree_below", "ss", -40.5, 1.60).extrapolated
    assert Corner("half_degree_above", "ss", 125.5, 1.60).extrapolated
    assert not Corner("half_degree_inside", "ss", -39.5, 1.60).extrapolated
    assert not Corner("half_degree_inside", "ss", 124.5, 1.60).extrapolated


def test_extrapolation_note():
    assert parse("ss_n55C_1v60").extrapolation_note == (
        "The device models extrapolate at ss_n55C_1v60: -55 C lies outside "
        "the qualified range of -40 C to 125 C."
    )
    assert parse("ss_150C_1v60").extrapolation_note == (
        "The device models extrapolate at ss_150C_1v60: 150 C lies outside "
        "the qualified range of -40 C to 125 C."
    )
    assert parse("ff_150C_1v95").extrapolation_note == (
        "The device models extrapolate at ff_150C_1v95: 150 C lies outside "
        "the qualified range of -40 C to 125 C."
    )
