import logging
from dataclasses import dataclass, field

from . import CharacterisationError
from .bracket import interpolate

log = logging.getLogger(__name__)

THRESHOLD = 0.0025
CAP = 16
DIGITS = 7
# a bilinear value that a split moves by more than this is bracketed again (ns)
MOVED = 1e-5
# inside each cell, probes at these shares of one interval on the centre line of the other
QUARTERS = (0.25, 0.75)


class RefinementFailed(CharacterisationError):
    def __init__(self, message, miss):
        super().__init__(message)
        self.miss = miss


@dataclass
class Probe:
    """A point between the grid points, judged by bracket against the table's bilinear value."""
    bilinear: float
    passed: bool
    measured: float | None = None
    brackets: int = 1
    promoted: bool = False

    @property
    def miss(self):
        return None if self.measured is None else self.measured - self.bilinear


@dataclass
class Refined:
    index_1: list
    index_2: list
    points: dict
    rounds: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)
    missed: dict = field(default_factory=dict)


@dataclass
class Steps:
    """What refinement asks of the simulator, all in ns.

    search(x, y, pass_fail, pushout, width, pushout_width) is a full search at a written point,
    warm-started from the predictions given; probe(x, y, centre, threshold) is True when the pushout lies
    within the threshold of the centre; measure(x, y, centre) is the pushout offset near it."""
    search: object
    probe: object
    measure: object


def containing(axis, value):
    """The interval of an axis that holds a value strictly inside, or None on a grid point."""
    for interval in intervals(axis):
        if interval[0] < value < interval[1]:
            return interval
    return None


def midpoint(interval):
    return round((interval[0] + interval[1]) / 2, DIGITS)


def share(interval, fraction):
    return round(interval[0] + fraction * (interval[1] - interval[0]), DIGITS)


def cell_probes(first, second):
    """The centre of a grid cell and the quarter points of its two centre lines."""
    x, y = midpoint(first), midpoint(second)
    return ({(x, y)} | {(x, share(second, fraction)) for fraction in QUARTERS}
            | {(share(first, fraction), y) for fraction in QUARTERS})


def split_axes(first, second, point, miss, edge):
    """Intervals to split for an interior miss at a point of a cell. Edge points through the
    point on the two edges of each axis give that axis's own error: the interval whose edges
    miss by more than half of the interior miss splits, and both when neither or both do."""
    x, y = point
    along_1 = edge([(x, second[0]), (x, second[1])])
    along_2 = edge([(first[0], y), (first[1], y)])
    one = along_1 is not None and along_1 > abs(miss) / 2
    two = along_2 is not None and along_2 > abs(miss) / 2
    found = set()
    if one or not two:
        found.add(1)
    if two or not one:
        found.add(2)
    return found


def intervals(axis):
    return list(zip(axis, axis[1:]))


def bilinear(index_1, index_2, points, name, x, y):
    """Liberty's interpolation of one figure of the searched grid at (x, y)."""
    values = [[points[first, second][name] for second in index_2] for first in index_1]
    return interpolate(index_1, index_2, values, x, y)


def prediction(done, clock_transition):
    """Pass-fail offset expected at the next point of a row, from the trend of the row so far."""
    row = [entry["pass_fail"] for entry in done if entry["clock_transition"] == clock_transition]
    if not row:
        return None
    if len(row) == 1:
        return row[-1]
    return 2 * row[-1] - row[-2]


def row_trend(points, index_2, x, y):
    """Pass-fail offset expected at the next point of a row, from the row so far."""
    return prediction([points[x, second] for second in index_2
                       if second < y and (x, second) in points], x)


def refine(steps, index_1, index_2, threshold=THRESHOLD, cap=CAP, width=None, start=None,
           misses=()):
    """Constraint grid, split wherever the pushout lies farther than the threshold from
    interpolation. Full searches run at written points only, probes decide by bracket. With
    start, the grid's points are given (a committed grid searched again) and only probes and
    splits are run. Misses are points at which a check of the given grid missed, as ((x, y),
    miss), whose cells split first."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    width = 4 * threshold if width is None else width
    points = {}
    if start is not None:
        grid = {(x, y) for x in index_1 for y in index_2}
        if set(start) != grid:
            raise CharacterisationError(f"the given points are not the grid of {len(index_1)} by "
                                        f"{len(index_2)} points")
        points = dict(start)
    for x in index_1:
        for y in index_2:
            if (x, y) not in points:
                points[x, y] = steps.search(x, y, row_trend(points, index_2, x, y), None, width,
                                            width)

    def measured(point):
        if point not in probes:
            probes[point] = Probe(bilinear(index_1, index_2, points, "pushout", *point), True)
        found = probes[point]
        if found.measured is None:
            found.measured = steps.measure(*point, found.bilinear)
            found.passed = abs(found.miss) <= threshold
        return found

    probes, promoted = {}, {}
    rounds = []

    def edge(points_of_edge):
        return max(abs(measured(point).miss) for point in points_of_edge)

    def grow(split_1, split_2):
        """Each new grid point gets a full search, from the bracket or measure of its probe."""
        nonlocal index_1, index_2
        old_1, old_2 = index_1, index_2
        index_1 = sorted(index_1 + [midpoint(item) for item in split_1])
        index_2 = sorted(index_2 + [midpoint(item) for item in split_2])
        for x in index_1:
            for y in index_2:
                if (x, y) in points:
                    continue
                pass_fail = bilinear(old_1, old_2, points, "pass_fail", x, y)
                pushout = bilinear(old_1, old_2, points, "pushout", x, y)
                found = probes.pop((x, y), None)
                if found is not None:
                    found.promoted = True
                    promoted[x, y] = found
                    if found.measured is not None:
                        pass_fail += found.measured - found.bilinear
                # the pushout bracket starts on the probe's own two runs, which the cache holds
                points[x, y] = steps.search(x, y, pass_fail, pushout, 2 * threshold, threshold)

    # a cell in which a check missed splits by the edge points through the missed point, before
    # any probe; the missed point itself is never a probe or a grid point
    split_1, split_2 = set(), set()
    for point, miss in misses:
        first, second = containing(index_1, point[0]), containing(index_2, point[1])
        if first is None or second is None:
            raise CharacterisationError(f"the missed point {point} lies on a grid line of "
                                        f"{index_1} by {index_2}")
        axes = split_axes(first, second, point, miss, edge)
        if 1 in axes:
            split_1.add(first)
        if 2 in axes:
            split_2.add(second)
    missed = {"misses": len(misses), "added_1": sorted(midpoint(item) for item in split_1),
              "added_2": sorted(midpoint(item) for item in split_2)}
    if len(index_1) + len(split_1) > cap or len(index_2) + len(split_2) > cap:
        worst = max((miss for _, miss in misses), key=abs)
        raise RefinementFailed(
            f"the check missed by {worst * 1e3:.2f} ps with {len(index_1)} by {len(index_2)} "
            f"points, and its splits need {len(index_1) + len(split_1)} by "
            f"{len(index_2) + len(split_2)} against a cap of {cap}", worst)
    if split_1 or split_2:
        grow(split_1, split_2)
    new_1, new_2 = set(intervals(index_1)), set(intervals(index_2))
    while new_1 or new_2:
        cells = [(first, second) for first in intervals(index_1) for second in intervals(index_2)
                 if first in new_1 or second in new_2]
        wanted = {(midpoint(first), y) for first in new_1 for y in index_2}
        wanted |= {(x, midpoint(second)) for second in new_2 for x in index_1}
        wanted |= {point for first, second in cells for point in cell_probes(first, second)}

        # new probes, and earlier ones whose bilinear value a split has moved, since a centre
        # of an earlier round that now lies on a new grid line is an edge probe of that line
        judged = 0
        for point in sorted(wanted | set(probes)):
            value = bilinear(index_1, index_2, points, "pushout", *point)
            found = probes.get(point)
            if found is not None and abs(found.bilinear - value) <= MOVED:
                continue
            if found is not None and found.measured is not None:
                found.bilinear = value
                found.passed = abs(found.miss) <= threshold
                continue
            brackets = 1 if found is None else found.brackets + 1
            probes[point] = Probe(value, steps.probe(*point, value, threshold), brackets=brackets)
            judged += 1

        split_1, split_2, centres = set(), set(), []
        for (x, y), found in probes.items():
            inside_1, inside_2 = containing(index_1, x), containing(index_2, y)
            if inside_1 is not None and inside_2 is not None:
                centres.append((inside_1, inside_2, (x, y)))
            elif not found.passed:
                if inside_1 is not None:
                    split_1.add(inside_1)
                if inside_2 is not None:
                    split_2.add(inside_2)

        # an interior probe that no split edge explains splits by the edge points through it,
        # which are measured
        for first, second, point in sorted(centres):
            if probes[point].passed or first in split_1 or second in split_2:
                continue
            miss = measured(point).miss
            if abs(miss) <= threshold:
                continue
            axes = split_axes(first, second, point, miss, edge)
            if 1 in axes:
                split_1.add(first)
            if 2 in axes:
                split_2.add(second)

        failing = [point for point, found in probes.items() if not found.passed]
        over = len(index_1) + len(split_1) > cap or len(index_2) + len(split_2) > cap
        if over:
            # at the cap every failing probe is measured, so that the miss can be given
            for point in failing:
                measured(point)
        measures = [found.miss for found in probes.values() if found.miss is not None]
        worst = max(measures, key=abs) if measures else None
        rounds.append({"probes": judged, "failed": len(failing),
                       "measured": sum(found.measured is not None for found in probes.values()),
                       "worst_miss": worst,
                       "added_1": sorted(midpoint(item) for item in split_1),
                       "added_2": sorted(midpoint(item) for item in split_2)})
        log.info("refinement round %d: %d probes judged, %d failing, %d and %d points added",
                 len(rounds), judged, len(failing), len(split_1), len(split_2))
        if over:
            raise RefinementFailed(
                f"interpolation still misses by {worst * 1e3:.2f} ps against a threshold of "
                f"{threshold * 1e3:g} ps with {len(index_1)} by {len(index_2)} points, and the "
                f"next round needs {len(index_1) + len(split_1)} by "
                f"{len(index_2) + len(split_2)} against a cap of {cap}", worst)

        grow(split_1, split_2)
        new_1 = {half for first in split_1 for half in ((first[0], midpoint(first)),
                                                         (midpoint(first), first[1]))}
        new_2 = {half for second in split_2 for half in ((second[0], midpoint(second)),
                                                          (midpoint(second), second[1]))}
    return Refined(index_1, index_2, points, rounds, {**probes, **promoted}, missed)
