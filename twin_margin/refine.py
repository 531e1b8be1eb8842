import logging
from dataclasses import dataclass, field

from . import CharacterisationError

log = logging.getLogger(__name__)

THRESHOLD = 0.0025
CAP = 16
DIGITS = 7


class RefinementFailed(CharacterisationError):
    def __init__(self, message, miss):
        super().__init__(message)
        self.miss = miss


@dataclass
class Refined:
    index_1: list
    index_2: list
    points: dict
    rounds: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)


def containing(axis, value):
    """The interval of an axis that holds a value strictly inside, or None on a grid point."""
    for interval in intervals(axis):
        if interval[0] < value < interval[1]:
            return interval
    return None


def midpoint(interval):
    return round((interval[0] + interval[1]) / 2, DIGITS)


def intervals(axis):
    return list(zip(axis, axis[1:]))


def bilinear(index_1, index_2, points, name, x, y):
    """Liberty's interpolation of one figure of the searched grid at (x, y)."""
    from .tables import interpolate
    values = [[points[first, second][name] for second in index_2] for first in index_1]
    return interpolate(index_1, index_2, values, x, y)


def row_trend(points, index_2, x, y):
    """Pass-fail offset expected at the next point of a row, from the row so far."""
    row = [points[x, second]["pass_fail"] for second in index_2 if second < y and (x, second) in points]
    if not row:
        return None
    return row[-1] if len(row) == 1 else 2 * row[-1] - row[-2]


def refine(search, index_1, index_2, threshold=THRESHOLD, cap=CAP):
    """Constraint grid, split wherever interpolation misses a search by more than the threshold."""
    index_1, index_2 = sorted(index_1), sorted(index_2)
    points = {}
    estimate = None
    for x in index_1:
        for y in index_2:
            points[x, y] = search(x, y, row_trend(points, index_2, x, y), None, estimate)
            estimate = points[x, y]["nominal"]

    new_1, new_2 = set(intervals(index_1)), set(intervals(index_2))
    probes = {}
    rounds = []
    while new_1 or new_2:
        cells = [(first, second) for first in intervals(index_1) for second in intervals(index_2)
                 if first in new_1 or second in new_2]
        wanted = {(midpoint(first), y) for first in new_1 for y in index_2}
        wanted |= {(x, midpoint(second)) for second in new_2 for x in index_1}
        wanted |= {(midpoint(first), midpoint(second)) for first, second in cells}

        # probes, each warm-started from the table as it stands
        for x, y in sorted(wanted):
            if (x, y) not in probes:
                predicted = {name: bilinear(index_1, index_2, points, name, x, y)
                             for name in ("pass_fail", "pushout", "nominal")}
                probes[x, y] = search(x, y, predicted["pass_fail"], predicted["pushout"],
                                      predicted["nominal"])

        # earlier probes are held against the table again, because a centre of an earlier round
        # that now lies on a new grid line is an edge probe of that line
        misses = {point: probe["pushout"] - bilinear(index_1, index_2, points, "pushout", *point)
                  for point, probe in probes.items()}
        split_1, split_2, centres = set(), set(), []
        for (x, y), miss in misses.items():
            inside_1 = containing(index_1, x)
            inside_2 = containing(index_2, y)
            if inside_1 is not None and inside_2 is not None:
                centres.append((inside_1, inside_2, abs(miss)))
            elif abs(miss) > threshold:
                if inside_1 is not None:
                    split_1.add(inside_1)
                if inside_2 is not None:
                    split_2.add(inside_2)

        # a centre miss that no split edge explains splits the interval whose edges miss by
        # more than half of it, or both when neither or both do
        def edge(points_of_edge):
            found = [abs(misses[point]) for point in points_of_edge if point in misses]
            return max(found) if found else None

        for first, second, centre in centres:
            if centre <= threshold or first in split_1 or second in split_2:
                continue
            along_1 = edge([(midpoint(first), y) for y in second])
            along_2 = edge([(x, midpoint(second)) for x in first])
            one = along_1 is not None and along_1 > centre / 2
            two = along_2 is not None and along_2 > centre / 2
            if one or not two:
                split_1.add(first)
            if two or not one:
                split_2.add(second)
        worst = max(misses.values(), key=abs)
        rounds.append({"probes": len(wanted), "worst_miss": worst,
                       "added_1": sorted(midpoint(item) for item in split_1),
                       "added_2": sorted(midpoint(item) for item in split_2)})
        log.info("refinement round %d: %d probes, worst miss %.2f ps, %d and %d points added",
                 len(rounds), len(wanted), worst * 1e3, len(split_1), len(split_2))

        if len(index_1) + len(split_1) > cap or len(index_2) + len(split_2) > cap:
            raise RefinementFailed(
                f"interpolation still misses by {worst * 1e3:.2f} ps against a threshold of "
                f"{threshold * 1e3:g} ps with {len(index_1)} by {len(index_2)} points, and the "
                f"next round needs {len(index_1) + len(split_1)} by "
                f"{len(index_2) + len(split_2)} against a cap of {cap}", worst)

        # grid points that no probe has searched lie where two old intervals split
        old_1, old_2 = index_1, index_2
        index_1 = sorted(index_1 + [midpoint(item) for item in split_1])
        index_2 = sorted(index_2 + [midpoint(item) for item in split_2])
        for x in index_1:
            for y in index_2:
                if (x, y) in points:
                    continue
                if (x, y) not in probes:
                    predicted = {name: bilinear(old_1, old_2, points, name, x, y)
                                 for name in ("pass_fail", "pushout", "nominal")}
                    probes[x, y] = search(x, y, predicted["pass_fail"], predicted["pushout"],
                                          predicted["nominal"])
                points[x, y] = probes.pop((x, y))
        new_1 = {half for first in split_1 for half in ((first[0], midpoint(first)),
                                                         (midpoint(first), first[1]))}
        new_2 = {half for second in split_2 for half in ((second[0], midpoint(second)),
                                                          (midpoint(second), second[1]))}
    return Refined(index_1, index_2, points, rounds, probes)
