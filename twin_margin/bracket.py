from bisect import bisect_right

from . import CharacterisationError


def interpolate(index_1, index_2, values, x, y):
    """Liberty lookup, bilinear inside the grid and linear beyond its last intervals."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise CharacterisationError("a table needs two points on each axis")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CharacterisationError("table values do not match its axes")
    for axis in (index_1, index_2):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise CharacterisationError(f"table axis {list(axis)} does not increase")

    def interval(axis, value):
        return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)

    i, j = interval(index_1, x), interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def near(outcome, target):
    """A run on the near side of the pushout: Q failed, or came later than the target."""
    return not outcome.passed or outcome.clock_to_q > target


def straddle(search, centre, width, target):
    """Runs at the centre less and plus the width, and whether the pushout lies between them."""
    low = search.simulate(max(centre - width, -search.lead))
    high = search.simulate(min(centre + width, search.lead))
    return low, high, near(low, target) and not near(high, target)


def measure(search, centre, width, target):
    """Pushout offset near the centre: a straddle widened fourfold until it holds the target,
    halvings until its near end passes, then the method's own pushout steps."""
    low, high, _ = straddle(search, centre, width, target)
    while near(high, target):
        if high.offset >= search.lead:
            search.fail("clock-to-Q at the lead exceeds the pushout target")
        width *= 4
        low, high = high, search.simulate(min(centre + width, search.lead))
    while not near(low, target):
        if low.offset <= -search.lead:
            search.fail("the failing end -L meets the pushout target")
        width *= 4
        low, high = search.simulate(max(centre - width, -search.lead)), low
    while not low.passed and high.offset - low.offset > search.pushout_step:
        middle = search.simulate((low.offset + high.offset) / 2)
        if near(middle, target):
            low = middle
        else:
            high = middle
    return search.pushout(low) if low.passed else high
