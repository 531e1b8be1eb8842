import pytest

from twin_margin import CharacterisationError
from twin_margin.bracket import interpolate

CLOCK = [0.01, 0.5, 1.5]
DATA = [0.01, 0.1, 0.4, 1.2]

# no two of these twelve values are equal, and no cell of them is bilinear
HAND_1 = [0.0, 1.0, 3.0]
HAND_2 = [0.0, 1.0, 2.0, 4.0]
HAND = [[1.0, 2.0, 4.0, 9.0],
        [3.0, 5.0, 8.0, 14.0],
        [6.0, 11.0, 13.0, 21.0]]


def bilinear(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


def bilinear_table():
    return [[bilinear(x, y) for y in DATA] for x in CLOCK]


def test_bilinear_table_has_distinct_corners():
    values = bilinear_table()
    flat = [value for row in values for value in row]

    assert len(set(flat)) == len(flat)
    assert len({values[0][0], values[0][-1], values[-1][0], values[-1][-1]}) == 4


@pytest.mark.parametrize("x, y", [
    (0.01, 0.01), (1.5, 1.2), (0.5, 0.4),
    (0.2, 0.05), (0.9, 0.7), (1.2, 0.9),
    (2.3, 1.9), (-0.4, -0.3), (2.3, -0.3), (-0.4, 1.9), (0.7, 3.0)])
def test_bilinear_function_is_exact_on_and_off_the_grid(x, y):
    assert interpolate(CLOCK, DATA, bilinear_table(), x, y) == pytest.approx(bilinear(x, y))


def test_axes_are_not_swapped():
    assert interpolate(CLOCK, DATA, bilinear_table(), 1.2, 0.3) == pytest.approx(bilinear(1.2, 0.3))
    assert bilinear(1.2, 0.3) != pytest.approx(bilinear(0.3, 1.2))


def test_grid_points_are_returned_as_written():
    for i, x in enumerate(HAND_1):
        for j, y in enumerate(HAND_2):
            assert interpolate(HAND_1, HAND_2, HAND, x, y) == pytest.approx(HAND[i][j])


@pytest.mark.parametrize("x, y, expected", [
    (0.5, 0.5, 2.75),
    (1.5, 3.5, 14.125),
    (2.0, 3.0, 14.0),
    (4.0, 5.0, 29.0),
    (4.0, 1.5, 14.75),
    (-1.0, -0.5, -1.0),
])
def test_hand_table(x, y, expected):
    assert interpolate(HAND_1, HAND_2, HAND, x, y) == pytest.approx(expected)


def test_extrapolation_follows_the_last_interval():
    inside = interpolate(HAND_1, HAND_2, HAND, 2.0, 4.0)
    edge = interpolate(HAND_1, HAND_2, HAND, 3.0, 4.0)
    beyond = interpolate(HAND_1, HAND_2, HAND, 4.0, 4.0)

    assert edge == pytest.approx(21.0)
    assert beyond - edge == pytest.approx(edge - inside)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([0.01, 0.5, 1.5], [0.01, 0.1, 0.4, 1.2],
     [[1, 2, 3, 4], [5, 6, 7], [8, 9, 10, 11]], "do not match"),
    ([0.01, 0.5, 1.5], [0.01, 0.1, 0.4, 1.2],
     [[1, 2, 3, 4], [5, 6, 7, 8]], "do not match"),
    ([0.01, 0.5, 1.5], [0.01, 0.1, 0.4, 1.2],
     [[1, 2, 3, 4, 5], [5, 6, 7, 8, 9], [8, 9, 10, 11, 12]], "do not match"),
    ([0.5], [0.01, 0.1, 0.4, 1.2], [[1, 2, 3, 4]], "two points"),
    ([0.01, 0.5, 1.5], [0.4], [[1], [2], [3]], "two points"),
    ([], [], [], "two points"),
])
def test_garbled_table_fails(index_1, index_2, values, message):
    with pytest.raises(CharacterisationError, match=message):
        interpolate(index_1, index_2, values, 0.3, 0.3)


@pytest.mark.parametrize("index_1", [[0.01, 0.5, 0.5], [0.01, 1.5, 0.5]])
def test_axis_that_does_not_increase_fails(index_1):
    with pytest.raises(CharacterisationError):
        interpolate(index_1, DATA, bilinear_table(), 1.0, 0.3)
