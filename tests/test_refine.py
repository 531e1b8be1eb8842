import pytest

from twin_margin import refine
from twin_margin.refine import RefinementFailed

CLOCK = [0.01, 0.5, 1.5]
DATA = [0.01, 0.5, 1.5]


class Surface(refine.Steps):
    """Searches, probes and measures of a known function, recording what each was asked."""

    def __init__(self, function):
        super().__init__(self.searched, self.probed, self.measured)
        self.function = function
        self.calls = []
        self.probes = []
        self.measures = []

    def searched(self, x, y, pass_fail, pushout, width, pushout_width):
        self.calls.append({"x": x, "y": y, "pass_fail": pass_fail, "pushout": pushout})
        value = self.function(x, y)
        return {"clock_transition": x, "data_transition": y, "pass_fail": value - 0.03,
                "pushout": value, "nominal": 0.3}

    def probed(self, x, y, centre, threshold):
        self.probes.append({"x": x, "y": y, "centre": centre})
        return centre - threshold < self.function(x, y) < centre + threshold

    def measured(self, x, y, centre):
        self.measures.append((x, y))
        return self.function(x, y)


def bilinear(x, y):
    return 0.1 + 0.02 * x - 0.03 * y + 0.011 * x * y


def test_bilinear_surface_gains_no_point_and_probes_once():
    surface = Surface(bilinear)

    refined = refine.refine(surface, CLOCK, DATA)

    assert (refined.index_1, refined.index_2) == (CLOCK, DATA)
    assert len(refined.rounds) == 1
    # two new intervals an axis times three lines, and four cells of a centre and four quarters
    assert refined.rounds[0]["probes"] == 2 * 3 + 2 * 3 + 4 * 5
    assert len(surface.calls) == 9 and len(surface.probes) == 32 and not surface.measures
    assert max(abs(probe.bilinear - bilinear(x, y))
               for (x, y), probe in refined.probes.items()) < 1e-12


def bend(miss, interval=(0.5, 1.5)):
    """A parabola in the data transition on one interval, missing its midpoint by miss."""
    low, high = interval
    half = (high - low) / 2

    def function(x, y):
        if not low <= y <= high:
            return bilinear(x, y)
        return bilinear(x, y) + miss * (1 - ((y - low - half) / half) ** 2)
    return function


@pytest.mark.parametrize("miss, added", [(0.00249, []), (0.00251, [1.0])])
def test_threshold(miss, added):
    refined = refine.refine(Surface(bend(miss)), CLOCK, DATA)

    assert refined.index_1 == CLOCK
    assert refined.index_2 == sorted(DATA + added)


def test_only_new_intervals_are_probed_again():
    surface = Surface(bend(0.004))

    refined = refine.refine(surface, CLOCK, DATA)

    assert refined.index_2 == [0.01, 0.5, 1.0, 1.5]
    second = refined.rounds[1]
    # the halves of the split data interval on three clock lines, the centre and four quarters
    # of their four cells, and the six earlier probes that now lie on the new data line (two
    # centres and four quarters of the clock intervals)
    assert second["probes"] == 2 * 3 + 2 * 2 * 5 + 6
    assert second["added_1"] == [] and second["added_2"] == []


def test_a_centre_miss_splits_both_intervals_of_its_cell():
    def saddle(x, y):
        extra = 0.003 if (x, y) == (1.0, 1.0) else 0.0
        return bilinear(x, y) + extra

    refined = refine.refine(Surface(saddle), CLOCK, DATA)

    assert refined.index_1 == [0.01, 0.5, 1.0, 1.5]
    assert refined.index_2 == [0.01, 0.5, 1.0, 1.5]
    assert refined.points[1.0, 1.0]["pushout"] == pytest.approx(saddle(1.0, 1.0))


def test_probes_start_from_the_bilinear_value():
    surface = Surface(bend(0.004))

    refine.refine(surface, CLOCK, DATA)

    expected = (bilinear(0.5, 0.5) + bilinear(0.5, 1.5)) / 2
    probe = next(call for call in surface.probes if (call["x"], call["y"]) == (0.5, 1.0))
    assert probe["centre"] == pytest.approx(expected)
    # the failed probe gets a full search from the bilinear values
    search = next(call for call in surface.calls if (call["x"], call["y"]) == (0.5, 1.0))
    assert search["pushout"] == pytest.approx(expected)
    assert search["pass_fail"] == pytest.approx(expected - 0.03)


def test_grid_points_of_the_shipped_axes_start_from_the_row_trend():
    surface = Surface(bilinear)

    refine.refine(surface, CLOCK, DATA)

    first, second, third = surface.calls[:3]
    assert first["pass_fail"] is None and first["pushout"] is None
    assert second["pass_fail"] == pytest.approx(bilinear(0.01, 0.01) - 0.03)
    trend = 2 * (bilinear(0.01, 0.5) - 0.03) - (bilinear(0.01, 0.01) - 0.03)
    assert third["pass_fail"] == pytest.approx(trend)


def test_table_that_still_misses_at_the_cap_fails_with_its_miss():
    def step(x, y):
        return bilinear(x, y) + (0.01 if y > 0.777 else 0.0)

    with pytest.raises(RefinementFailed, match="cap of 16") as failure:
        refine.refine(Surface(step), CLOCK, DATA)

    assert abs(failure.value.miss) > refine.THRESHOLD


def test_cap_is_a_count_of_points_an_axis():
    with pytest.raises(RefinementFailed, match="cap of 4"):
        refine.refine(Surface(bend(0.02)), CLOCK, DATA, cap=4)

    refined = refine.refine(Surface(bend(0.004)), CLOCK, DATA, cap=4)
    assert len(refined.index_2) == 4


def test_worst_miss_is_kept_whatever_its_sign_or_place():
    # at the cap every failing probe is measured, so the miss of the pending row is known
    for sign in (1, -1):
        with pytest.raises(RefinementFailed) as failure:
            refine.refine(Surface(bend(sign * 0.004)), CLOCK, DATA, cap=3)
        assert failure.value.miss == pytest.approx(sign * 0.004)
    low = refine.refine(Surface(bend(0.004, (0.01, 0.5))), CLOCK, DATA)
    assert low.index_2 == [0.01, 0.255, 0.5, 1.5]


def test_a_centre_miss_splits_only_the_interval_whose_edges_explain_it():
    def ridge(x, y):
        across = max(0.0, 1 - ((x - 1.0) / 0.5) ** 2)
        along = 1 - 1.2 * (y - 1.0) ** 2
        return bilinear(x, y) + 0.003 * across * along

    refined = refine.refine(Surface(ridge), CLOCK, DATA)

    first = refined.rounds[0]
    assert first["added_1"] == [1.0]
    assert first["added_2"] == []


def test_earlier_centre_on_a_new_grid_line_is_held_against_that_line():
    def bump(x, y):
        data_bend = 0.004 * max(0.0, 1 - ((y - 0.255) / 0.245) ** 2)
        across = max(0.0, 1 - ((x - 1.0) / 0.5) ** 2)
        along = max(0.0, 1 - ((y - 0.255) / 0.245) ** 2)
        return bilinear(x, y) + data_bend + 0.003 * across * along

    refined = refine.refine(Surface(bump), CLOCK, DATA)

    # the first round splits the data interval by its edges alone; the centre (1.0, 0.255)
    # then lies on the new data line, where it misses the line by 3 ps
    assert refined.rounds[0]["added_1"] == [] and 0.255 in refined.rounds[0]["added_2"]
    assert 1.0 in refined.rounds[1]["added_1"]
    assert 1.0 in refined.index_1


def with_misses(misses):
    def function(x, y):
        return bilinear(x, y) + misses.get((x, y), 0.0)
    return function


@pytest.mark.parametrize("along_1, along_2, added_1, added_2", [
    (0.0020, 0.0004, [1.0], []), (0.0004, 0.0020, [], [1.0])])
def test_unequal_edge_misses_split_the_interval_of_the_larger(along_1, along_2, added_1, added_2):
    # a centre 3.6 ps off, its edges along one axis 2.0 ps and along the other 0.4 ps, all of
    # which pass their brackets, so only measured sizes can choose the interval to split
    misses = {(1.0, 1.0): 0.0036, (1.0, 0.5): along_1, (1.0, 1.5): along_1,
              (0.5, 1.0): along_2, (1.5, 1.0): along_2}
    surface = Surface(with_misses(misses))

    refined = refine.refine(surface, CLOCK, DATA)

    assert refined.rounds[0]["added_1"] == added_1
    assert refined.rounds[0]["added_2"] == added_2
    assert set(surface.measures) == {(1.0, 1.0), (1.0, 0.5), (1.0, 1.5), (0.5, 1.0), (1.5, 1.0)}


def test_probe_whose_bilinear_value_a_split_moves_is_bracketed_again():
    # the data split at 1.0 moves the bilinear value of the centre (0.255, 1.0) by 4 ps
    surface = Surface(bend(0.004))

    refine.refine(surface, CLOCK, DATA)

    centres = [call["centre"] for call in surface.probes if (call["x"], call["y"]) == (0.255, 1.0)]
    assert len(centres) == 2
    assert centres[1] - centres[0] == pytest.approx(0.004, abs=1e-9)


def test_failed_probe_is_never_a_grid_point_without_its_own_search():
    surface = Surface(bend(0.004))

    refined = refine.refine(surface, CLOCK, DATA)

    searched = {(call["x"], call["y"]) for call in surface.calls}
    assert set(refined.points) == searched
    assert all(not probe.passed or abs(probe.bilinear - bend(0.004)(*point)) < 0.0025
               for point, probe in refined.probes.items())


def test_new_grid_point_starts_its_pushout_on_the_runs_of_its_probe():
    class Recording(Surface):
        def searched(self, x, y, pass_fail, pushout, width, pushout_width):
            self.calls.append({"x": x, "y": y, "pushout": pushout, "widths": (width,
                                                                              pushout_width)})
            return super().searched(x, y, pass_fail, pushout, width, pushout_width)

    surface = Recording(bend(0.004))

    refine.refine(surface, CLOCK, DATA)

    probe = next(call for call in surface.probes if (call["x"], call["y"]) == (0.5, 1.0))
    search = next(call for call in surface.calls
                  if (call["x"], call["y"]) == (0.5, 1.0) and "widths" in call)
    assert search["pushout"] == probe["centre"]
    assert search["widths"] == (2 * refine.THRESHOLD, refine.THRESHOLD)


def skewed(peak, interval=(0.01, 0.5)):
    """A bend in the data transition on one interval whose miss peaks at a quarter of it, as
    the surfaces near the fastest data ramps do: a cubic shape in the share s of the interval,
    27/4 s (1 - s)^2, one at s = 1/3, 0.95 at a quarter and 0.84 at the midpoint."""
    low, high = interval

    def function(x, y):
        if not low <= y <= high:
            return bilinear(x, y)
        s = (y - low) / (high - low)
        return bilinear(x, y) + peak * 6.75 * s * (1 - s) ** 2
    return function


def test_a_quarter_probe_splits_a_cell_whose_centre_passes():
    # 2.6 ps at the peak: 2.18 ps at the midpoints and 2.47 ps at the quarter points, which pass;
    # 2.9 ps: 2.45 ps at the midpoints, which pass, and 2.75 ps at the quarter points
    kept = refine.refine(Surface(skewed(0.0026)), CLOCK, DATA)
    split = refine.refine(Surface(skewed(0.0029)), CLOCK, DATA)

    assert skewed(0.0029)(1.0, 0.255) - bilinear(1.0, 0.255) < refine.THRESHOLD
    assert kept.index_2 == DATA
    assert split.index_2 == [0.01, 0.255, 0.5, 1.5]


def test_quarter_probes_lie_on_the_centre_lines():
    found = refine.cell_probes((0.0, 1.0), (0.0, 2.0))

    assert found == {(0.5, 1.0), (0.5, 0.5), (0.5, 1.5), (0.25, 1.0), (0.75, 1.0)}


@pytest.mark.parametrize("edge_1, edge_2, expected", [
    (0.0020, 0.0004, {1}), (0.0004, 0.0020, {2}), (0.0004, 0.0004, {1, 2}),
    (0.0020, 0.0020, {1, 2})])
def test_split_axes_follow_the_edges_through_the_point(edge_1, edge_2, expected):
    asked = []

    def edge(points):
        asked.append(points)
        # points of one x on the two data edges measure axis 1, and the other way round
        return edge_1 if points[0][0] == points[1][0] else edge_2

    found = refine.split_axes((0.5, 1.5), (0.01, 0.5), (0.8, 0.157), -0.0035, edge)

    assert found == expected
    assert asked == [[(0.8, 0.01), (0.8, 0.5)], [(0.5, 0.157), (1.5, 0.157)]]


def test_a_given_grid_is_not_searched_again():
    grid = {(x, y): Surface(bilinear).searched(x, y, None, None, None, None)
            for x in CLOCK for y in DATA}
    surface = Surface(bilinear)

    refined = refine.refine(surface, CLOCK, DATA, start=grid)

    assert surface.calls == [] and refined.index_1 == CLOCK
    with pytest.raises(refine.CharacterisationError, match="not the grid"):
        refine.refine(surface, CLOCK, DATA, start={(0.01, 0.01): grid[0.01, 0.01]})


@pytest.mark.parametrize("along_1, along_2, added_1, added_2", [
    (0.0020, 0.0004, [1.0], []), (0.0004, 0.0020, [], [0.255])])
def test_a_missed_point_splits_its_cell_by_the_larger_edges(along_1, along_2, added_1, added_2):
    # an unseen point at 0.3 and 0.3 of the cell (0.5 to 1.5, 0.01 to 0.5) missed by 3.45 ps;
    # the edge points through it miss by the sizes given, in both orders
    point = (0.8, 0.157)
    misses = {(0.8, 0.01): along_1, (0.8, 0.5): along_1, (0.5, 0.157): along_2,
              (1.5, 0.157): along_2}
    surface = Surface(with_misses(misses))
    grid = {(x, y): surface.searched(x, y, None, None, None, None) for x in CLOCK for y in DATA}
    surface.calls.clear()

    refined = refine.refine(surface, CLOCK, DATA, start=grid, misses=[(point, -0.00345)])

    assert refined.missed == {"misses": 1, "added_1": added_1, "added_2": added_2}
    assert set(surface.measures) >= set(misses)
    from twin_margin import unseen
    # the new cells get unseen points of their own, and the missed point is none of them,
    # nor a probe or a grid point
    assert point not in unseen.points(refined.index_1, refined.index_2)
    assert point not in refined.points and point not in refined.probes


def test_a_missed_point_on_a_grid_line_fails():
    grid = {(x, y): Surface(bilinear).searched(x, y, None, None, None, None)
            for x in CLOCK for y in DATA}
    with pytest.raises(refine.CharacterisationError, match="grid line"):
        refine.refine(Surface(bilinear), CLOCK, DATA, start=grid, misses=[((0.5, 0.157), 0.004)])


def test_splits_of_misses_past_the_cap_fail_with_the_miss():
    grid = {(x, y): Surface(bilinear).searched(x, y, None, None, None, None)
            for x in CLOCK for y in DATA}
    with pytest.raises(RefinementFailed, match="cap of 3") as failure:
        refine.refine(Surface(bilinear), CLOCK, DATA, start=grid, cap=3,
                      misses=[((0.8, 0.157), -0.00345)])
    assert failure.value.miss == pytest.approx(-0.00345)
