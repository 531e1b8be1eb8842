import pytest

from twin_margin import ROOT, CharacterisationError, validate
from twin_margin.validate import Point

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "validate_library.lib"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
NOMINAL = 271.9e-12


def point(kind="setup", sense="rise", clock=0.01, data=0.01):
    return Point(DFXTP, kind, "D", sense, clock, data, 0.0927, 0.05)


def row(error, **where):
    target = (1 + 0.05) * NOMINAL
    return (point(**where), NOMINAL, target * (1 + error), error)


def summary(lines):
    return lines[-1]


@pytest.mark.parametrize("error", [0.00499, -0.00499, 0.005, -0.005])
def test_error_inside_the_bound_passes(error):
    lines, passed = validate.report([row(error)], [])

    assert passed
    assert lines[0].startswith("pass ")
    assert "0 failed" in summary(lines)


@pytest.mark.parametrize("error", [0.00501, -0.00501])
def test_error_just_past_the_bound_fails(error):
    lines, passed = validate.report([row(error)], [])

    assert not passed
    assert lines[0].startswith(f"FAIL {point().name}")
    assert f"error {error * 100:+.3f} %" in lines[0]
    assert "1 failed" in summary(lines)


def test_one_failing_point_fails_the_check():
    rows = [row(0.001), row(-0.0062, sense="fall"), row(0.002, kind="hold")]

    lines, passed = validate.report(rows, [])

    assert not passed
    assert [line.split()[0] for line in lines[:3]] == ["pass", "FAIL", "pass"]
    assert point(sense="fall").name in lines[1]


@pytest.mark.parametrize("errors, worst", [
    ([0.001, -0.004, 0.002], "0.400"),
    ([0.002, -0.004, 0.001], "0.400"),
    ([-0.001, 0.0035, -0.002], "0.350"),
    ([-0.002, 0.0035, -0.001], "0.350"),
    ([0.0035, -0.001], "0.350"),
    ([-0.001, 0.0035], "0.350"),
])
def test_worst_error_whatever_the_order(errors, worst):
    rows = [row(error, data=0.01 + 0.1 * i) for i, error in enumerate(errors)]

    lines, passed = validate.report(rows, [])

    assert passed
    assert f"worst error {worst} %" in summary(lines)


def test_missing_point_fails_by_name():
    name = point(kind="hold", sense="fall", clock=1.5, data=0.5).name

    lines, passed = validate.report([row(0.001)], [name])

    assert not passed
    assert f"FAIL {name}: no pushout point written" in lines
    assert "1 missing" in summary(lines)


def test_point_without_a_clock_to_q_fails_by_name():
    lines, passed = validate.report([(point(), None, None, None)], [])

    assert not passed
    assert lines[0] == f"FAIL {point().name}: the re-simulation gave no clock-to-Q"


def test_nothing_checked_is_not_a_pass():
    _, passed = validate.report([], [])

    assert not passed


def test_written_points_of_the_case_library():
    points = validate.written_points(LIBRARY, DFXTP)

    assert len(points) == 2 * 2 * 2 * 3
    setup = points["setup", "D", "rise", 0.5, 0.01]
    assert setup.offset == pytest.approx(0.0077)
    assert setup.fraction == pytest.approx(0.05)
    hold = points["hold", "D", "fall", 0.01, 1.5]
    assert hold.offset == pytest.approx(-0.5470)
    assert hold.fraction == pytest.approx(0.10)
    assert points["setup", "D", "fall", 0.01, 0.5].offset == pytest.approx(0.3448)


@pytest.mark.parametrize("name, message", [
    ("validate_truncated.lib", "validate_truncated.lib"),
    ("validate_no_degrade.lib", f"{DFXTP} D setup: violation_delay_degrade_pct is missing"),
    ("validate_garbled_index.lib", f"{DFXTP} D setup rise_constraint: index"),
    ("no_such_library.lib", "no_such_library.lib"),
])
def test_garbled_library_fails(name, message):
    with pytest.raises(CharacterisationError, match=message):
        validate.written_points(CASES / name, DFXTP)


@pytest.mark.parametrize("name", ["validate_short_values.lib", "validate_word_value.lib"])
def test_garbled_values_fail_naming_the_cell(name):
    with pytest.raises(CharacterisationError, match=DFXTP):
        validate.written_points(CASES / name, DFXTP)


def test_library_without_the_cell_has_no_points():
    assert validate.written_points(LIBRARY, DFRTP) == {}


def test_library_without_the_cell_reports_every_point_missing(tmp_path):
    expected = validate.expected_points("hd", DFRTP)

    rows, missing = validate.check("hd", "tt_025C_1v80", LIBRARY, [DFRTP], run_folder=tmp_path)
    lines, passed = validate.report(rows, missing)

    assert rows == []
    assert missing == [entry.name for entry in expected]
    assert len(missing) == 2 * 2 * 9
    assert not passed
    assert f"{len(missing)} missing, {len(missing)} failed" in summary(lines)
