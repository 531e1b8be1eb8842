import pytest

from twin_margin.refine import prediction, row_trend


def done(*points):
    return [{"clock_transition": clock, "pass_fail": pass_fail} for clock, pass_fail in points]


def test_two_points_extend_the_row_by_hand():
    # 2 * 0.055 ns - 0.040 ns = 0.070 ns
    assert prediction(done((0.5, 0.040), (0.5, 0.055)), 0.5) == pytest.approx(0.070)


@pytest.mark.parametrize("first, second, expected", [(0.040, 0.055, 0.070), (0.055, 0.040, 0.025),
                                                     (-0.020, -0.035, -0.050)])
def test_rising_and_falling_rows(first, second, expected):
    assert prediction(done((0.5, first), (0.5, second)), 0.5) == pytest.approx(expected)


def test_only_the_last_two_points_of_the_row_count():
    points = done((0.5, 0.020), (0.01, 0.900), (0.5, 0.040), (1.5, -0.300), (0.5, 0.055))
    assert prediction(points, 0.5) == pytest.approx(0.070)


def test_one_point_is_carried_over():
    assert prediction(done((0.01, 0.900), (0.5, 0.040)), 0.5) == pytest.approx(0.040)


@pytest.mark.parametrize("points", [done(), done((0.01, 0.900), (1.5, 0.030))])
def test_row_not_started_has_no_prediction(points):
    assert prediction(points, 0.5) is None


def test_row_is_matched_exactly():
    assert prediction(done((0.5000001, 0.040)), 0.5) is None


def test_row_trend_is_the_prediction_of_the_points_before_it():
    points = {(0.5, y): {"clock_transition": 0.5, "pass_fail": value}
              for y, value in ((0.01, 0.040), (0.1, 0.055), (0.4, 0.5))}
    assert row_trend(points, [0.01, 0.1, 0.4, 1.0], 0.5, 0.4) == pytest.approx(0.070)
    assert row_trend(points, [0.01, 0.1, 0.4, 1.0], 0.5, 0.01) is None
