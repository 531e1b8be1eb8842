import math
from types import SimpleNamespace

import numpy as np
import pytest

from twin_margin import decks
from twin_margin.search import FIRST_ESTIMATE, LIMIT, Arc, Search, SearchFailed

VDD = 1.8
PS = 1e-12
NS = 1e-9
EDGE = 2 * NS
RAMP = 10 * PS
TRANSITION = 0.5 * NS
C0 = 300 * PS
S0 = 37.3 * PS
A = 2.5 * PS
B = 5 * PS
SETUP_RISE = Arc("setup", "D", "rise")

LEAD = 3 * (C0 + 2 * TRANSITION / 0.6)

BENCH = SimpleNamespace(cell="sky130_fd_sc_hd__dfxtp_1", corner=SimpleNamespace(name="tt_025C_1v80"),
                        vdd=VDD, edge="rising", full_ramp=lambda transition: transition / 0.6)


def fake_deck(bench, kind, pin, sense, offset, lead, estimate, clock_transition, data_transition,
              load, state=None, stretch=1, switch=None):
    expect = 1 if (kind == "setup") == (sense == "rise") else -1
    return decks.Deck((offset, lead, expect, stretch, switch), 0.0, EDGE, expect,
                      ("v(clk)", "v(q)"))


@pytest.fixture(autouse=True)
def no_decks(monkeypatch):
    monkeypatch.setattr(decks, "constraint_deck", fake_deck)


class Model:
    def __init__(self, clock_to_q, start_level=None, phase=None, settled=None):
        self.clock_to_q = clock_to_q
        self.start_level = start_level
        # clock-to-Q times phase(lead, stretch) models a cell that still moves with the
        # inactive clock phase, and times settled(switch) one that moves with the time since
        # the first D switch of a hold deck
        self.phase = phase
        self.settled = settled

    def run(self, deck, vectors):
        offset, lead, expect, *rest = deck
        stretch, switch = (rest + [1, None])[:2]
        delay = self.clock_to_q(offset, lead)
        if delay is not None and self.phase is not None:
            delay *= self.phase(lead, stretch)
        if delay is not None and self.settled is not None:
            delay *= self.settled(lead if switch is None else switch)

        # output rails
        start = 0.0 if expect > 0 else VDD
        if self.start_level is not None:
            start = self.start_level if expect > 0 else VDD - self.start_level
        far = VDD if expect > 0 else 0.0

        # clock edge, then output edge
        time = [0.0, EDGE - RAMP / 2, EDGE + RAMP / 2]
        output = [start] * 3
        if delay is not None:
            time += [EDGE + delay - RAMP / 2, EDGE + delay + RAMP / 2]
            output += [start, far]
        time.append(EDGE + (delay or 0.0) + 1 * NS)
        output.append(output[-1])

        clock = [0.0, 0.0] + [VDD] * (len(time) - 2)
        return {"time": np.array(time), "v(clk)": np.array(clock), "v(q)": np.array(output)}


def hyperbola(s0=S0, c0=C0, a=A, b=B):
    def clock_to_q(offset, lead):
        if offset < s0:
            return None
        return c0 * (1 + a / (offset - s0 + b))
    return clock_to_q


def target_offset(s0, c0, target, a=A, b=B):
    return s0 - b + a / (target / c0 - 1)


def searcher(clock_to_q, arc=SETUP_RISE, estimate=C0, **options):
    return Search(Model(clock_to_q, **options), BENCH, arc, TRANSITION, TRANSITION,
                  estimate=estimate)


def offsets_in(message):
    listed = message.split("offsets tried (ps): ")[1]
    return [float(value) for value in listed.split(", ")]


def assert_lists_every_offset(error, search):
    message = str(error.value)
    assert "sky130_fd_sc_hd__dfxtp_1 setup_D_rise at tt_025C_1v80" in message
    assert offsets_in(message) == pytest.approx([o.offset / PS for o in search.tried], abs=0.006)


def check_pass_fail(result, s0):
    assert s0 <= result.pass_fail <= s0 + 0.5 * PS
    failing = [offset for offset, passed, _ in result.tried if not passed]
    assert max(offset for offset in failing if offset < result.pass_fail) > result.pass_fail - 0.5 * PS


def check_pushout(result, model):
    target = (1 + result.fraction) * result.nominal
    assert result.nominal == pytest.approx(model(result.lead, result.lead), rel=1e-9)
    assert result.pushout_clock_to_q == pytest.approx(model(result.pushout, result.lead), rel=1e-9)
    within = abs(result.pushout_clock_to_q - target) <= 0.0005 * target
    closed = abs(result.pushout - target_offset(S0, C0, target)) < 0.2 * PS
    assert within or closed


def test_pass_fail_within_resolution():
    search = searcher(hyperbola())

    result = search.run()

    check_pass_fail(result, S0)
    assert (-result.lead, False, None) in result.tried
    # the nominal, then the flatness run on the stretched clock
    assert [(o.offset, o.passed, o.stretch) for o in search.tried if o.offset == result.lead] == \
        [(result.lead, True, 1), (result.lead, True, 2)]
    assert result.lead == pytest.approx(LEAD)


def test_pushout_on_target():
    model = hyperbola()

    result = searcher(model).run()

    check_pushout(result, model)
    assert result.pass_fail < result.pushout < result.lead
    assert result.gap > 0
    assert result.growth == pytest.approx(0.05, abs=0.0006)
    assert result.simulations == len(result.tried) <= LIMIT


def test_pushout_on_a_gentle_curve():
    model = hyperbola(a=4 * PS, b=40 * PS)

    result = searcher(model).run()

    target = 1.05 * result.nominal
    assert abs(result.pushout_clock_to_q - target) <= 0.0005 * target or \
        abs(result.pushout - target_offset(S0, C0, target, 4 * PS, 40 * PS)) < 0.2 * PS
    assert result.gap > 30 * PS


def test_jump_across_the_target_ends_on_the_lead_side():
    jump = 61.7 * PS

    def step(offset, lead):
        if offset < S0:
            return None
        return 1.1 * C0 if offset < jump else C0

    result = searcher(step).run()

    assert jump <= result.pushout < jump + 0.2 * PS
    assert result.pushout_clock_to_q == pytest.approx(C0)


@pytest.mark.parametrize("arc", [Arc("setup", "D", "fall"), Arc("hold", "D", "rise"),
                                 Arc("hold", "D", "fall")])
def test_every_arc_direction(arc):
    model = hyperbola()

    result = searcher(model, arc).run()

    check_pass_fail(result, S0)
    check_pushout(result, model)
    assert result.arc == arc.name


def test_negative_hold_is_found_negative():
    s0 = -42.7 * PS
    model = hyperbola(s0=s0)

    result = searcher(model, Arc("hold", "D", "rise")).run()

    check_pass_fail(result, s0)
    assert result.pass_fail < 0
    assert result.pushout > result.pass_fail
    target = 1.05 * result.nominal
    assert result.pushout == pytest.approx(target_offset(s0, C0, target), abs=1 * PS)


def test_reference_is_the_first_run_at_the_lead():
    runs = []

    # every run is 0.01 % slower than the one before it
    def drifting(offset, lead):
        runs.append(offset)
        value = hyperbola()(offset, lead)
        return None if value is None else value * (1 + 1e-4 * len(runs))

    search = searcher(drifting)
    result = search.run()

    first = search.tried[0]
    assert first.offset == result.lead
    assert result.nominal == pytest.approx(first.clock_to_q, rel=1e-12)
    assert search.successes[-1].clock_to_q > 1.04 * result.nominal
    target = 1.05 * result.nominal
    assert abs(result.pushout_clock_to_q - target) <= 0.0005 * target or \
        abs(result.pushout - target_offset(S0, C0, target)) < 0.5 * PS


def test_estimate_far_off_reruns_at_the_new_lead():
    model = hyperbola()
    search = searcher(model, estimate=FIRST_ESTIMATE)

    result = search.run()

    ramps = 2 * TRANSITION / 0.6
    assert search.tried[0].offset == pytest.approx(3 * (FIRST_ESTIMATE + ramps))
    assert result.estimate == pytest.approx(model(search.tried[0].offset, None))
    assert result.lead == pytest.approx(3 * (result.estimate + ramps))
    assert search.tried[1].offset == result.lead
    assert result.nominal == pytest.approx(model(result.lead, None), rel=1e-9)


def test_failing_end_that_passes_fails_listing_offsets():
    search = searcher(hyperbola(s0=-8 * NS))

    with pytest.raises(SearchFailed, match="the failing end -L passes") as error:
        search.run()

    assert_lists_every_offset(error, search)
    assert search.tried[-1].offset == -search.lead


def test_output_that_never_transitions_fails():
    search = searcher(hyperbola(s0=20 * NS))

    with pytest.raises(SearchFailed, match="did not transition at the lead") as error:
        search.run()

    assert_lists_every_offset(error, search)


def test_flat_clock_to_q_has_no_pushout():
    def flat(offset, lead):
        return None if offset < S0 else C0

    with pytest.raises(SearchFailed, match="is within the pushout target"):
        searcher(flat).run()


def power_law(step):
    # clock-to-Q at L/2 is (1 + step) times that at L, whatever L is
    exponent = math.log2(1 + step)

    def clock_to_q(offset, lead):
        if offset < S0:
            return None
        return C0 * (LEAD / offset) ** exponent
    return clock_to_q


@pytest.mark.parametrize("step", [0.0009, -0.0009])
def test_lead_flat_within_a_tenth_of_a_percent(step):
    search = searcher(power_law(step))

    assert search.nominal() == pytest.approx(C0, rel=1e-9)
    assert search.lead == pytest.approx(LEAD)
    assert [o.offset for o in search.tried] == pytest.approx([LEAD, LEAD / 2, LEAD])
    assert [o.stretch for o in search.tried] == [1, 1, 2]


@pytest.mark.parametrize("step", [0.0011, -0.0011])
def test_lead_never_flat_fails_with_both_figures(step):
    search = searcher(power_law(step))

    with pytest.raises(SearchFailed, match="not flat in the lead") as error:
        search.nominal()

    at_lead, at_half = search.tried[-2], search.tried[-1]
    assert at_half.offset == pytest.approx(at_lead.offset / 2)
    assert at_lead.offset == pytest.approx(4 * LEAD)
    assert f"{at_lead.clock_to_q / PS:.3f} ps at L, {at_half.clock_to_q / PS:.3f} ps at L/2" \
        in str(error.value)
    assert len(search.tried) == 6


def test_lead_doubled_until_flat():
    def settles(offset, lead):
        if offset < S0:
            return None
        return C0 * 1.0011 if offset < 0.75 * LEAD else C0

    search = searcher(settles)

    assert search.nominal() == pytest.approx(C0)
    assert search.lead == pytest.approx(2 * LEAD)
    assert [o.offset for o in search.tried] == pytest.approx(
        [LEAD, LEAD / 2, 2 * LEAD, LEAD, 2 * LEAD])
    assert [o.stretch for o in search.tried] == [1, 1, 1, 1, 2]


def searcher_with_phase(phase):
    return Search(Model(hyperbola(), phase=phase), BENCH, SETUP_RISE, TRANSITION, TRANSITION,
                  estimate=C0)


@pytest.mark.parametrize("step", [0.0009, -0.0009])
def test_phase_flat_within_a_tenth_of_a_percent(step):
    search = searcher_with_phase(lambda lead, stretch: 1 + step * (stretch - 1))

    assert search.nominal() == pytest.approx(hyperbola()(LEAD, LEAD), rel=1e-9)
    assert search.lead == pytest.approx(LEAD)
    assert len(search.tried) == 3


@pytest.mark.parametrize("step", [0.0011, -0.0011])
def test_phase_never_flat_fails_with_its_figure(step):
    search = searcher_with_phase(lambda lead, stretch: 1 + step * (stretch - 1))

    with pytest.raises(SearchFailed, match="not flat") as error:
        search.nominal()

    stretched = search.tried[-1]
    assert stretched.stretch == 2 and stretched.offset == pytest.approx(4 * LEAD)
    assert f"{stretched.clock_to_q / PS:.3f} ps on the doubled inactive phase" in str(error.value)
    # L, L/2 and the stretched run at each of three leads
    assert len(search.tried) == 9


def test_phase_settling_doubles_the_lead():
    # clock-to-Q still grows until the inactive phase reaches twice the first lead's
    def phase(lead, stretch):
        return 1.0 if stretch * lead >= 1.9 * LEAD else 0.9989

    search = searcher_with_phase(phase)

    search.nominal()
    assert search.lead == pytest.approx(2 * LEAD)
    assert [o.stretch for o in search.tried] == [1, 1, 2, 1, 1, 2]


def test_hold_flatness_moves_the_first_switch():
    search = searcher(hyperbola(), Arc("hold", "D", "rise"))

    search.nominal()

    assert [o.offset for o in search.tried] == pytest.approx([LEAD, LEAD / 2, LEAD, LEAD])
    assert [o.stretch for o in search.tried] == [1, 1, 1, 2]
    assert [o.switch for o in search.tried] == [None, None, pytest.approx(LEAD / 2), None]
    assert [o.offset for o in search.successes] == pytest.approx([LEAD, LEAD / 2])


@pytest.mark.parametrize("arc, doubled", [(Arc("hold", "D", "rise"), True),
                                          (Arc("setup", "D", "rise"), False)])
def test_first_switch_still_settling_doubles_the_hold_lead(arc, doubled):
    # clock-to-Q 0.11 % slower while D's first switch lies less than 0.75 of the first lead
    # before the edge, which only a hold deck's moved switch shows
    def settled(switch):
        return 1.0011 if switch < 0.75 * LEAD else 1.0

    search = Search(Model(hyperbola(), settled=settled), BENCH, arc, TRANSITION, TRANSITION,
                    estimate=C0)

    search.nominal()

    assert search.lead == pytest.approx(2 * LEAD if doubled else LEAD)


def test_first_switch_never_settling_fails_with_its_figure():
    # halving the time since the first switch slows clock-to-Q by 0.11 % at any lead
    exponent = math.log2(1.0011)
    search = Search(Model(hyperbola(), settled=lambda switch: (LEAD / switch) ** exponent),
                    BENCH, Arc("hold", "D", "fall"), TRANSITION, TRANSITION, estimate=C0)

    with pytest.raises(SearchFailed, match="with D first switched at L/2") as error:
        search.nominal()

    assert search.tried[-1].switch == pytest.approx(2 * LEAD)
    assert "on the doubled inactive phase" not in str(error.value)


def test_run_on_a_stretched_clock_is_no_point_of_the_search():
    search = searcher(hyperbola())

    search.nominal()

    assert [o.offset for o in search.successes] == pytest.approx([LEAD, LEAD / 2])
    assert search.reference() == search.tried[0].clock_to_q


def test_no_transition_at_half_the_lead_fails():
    def hole(offset, lead):
        return None if offset < S0 or abs(offset - lead / 2) < 1 * PS else C0

    with pytest.raises(SearchFailed, match="no transition at L/2"):
        searcher(hole).nominal()


def test_probe_failing_inside_the_pushout_bracket_fails():
    clean = searcher(hyperbola())
    clean.nominal()
    edge = clean.pass_fail()
    first_probe = len(clean.tried)
    clean.pushout(edge)
    probe = clean.tried[first_probe].offset

    def hole(offset, lead):
        return None if abs(offset - probe) < 0.01 * PS else hyperbola()(offset, lead)

    search = searcher(hole)
    with pytest.raises(SearchFailed, match="inside the pushout bracket") as error:
        search.run()

    assert f"failed at {probe / PS:.2f} ps" in str(error.value)
    assert_lists_every_offset(error, search)


@pytest.mark.parametrize("level, fails", [(0.09, False), (0.11, True)])
def test_output_off_its_starting_rail_fails(level, fails):
    search = searcher(hyperbola(), start_level=level * VDD)

    if fails:
        with pytest.raises(SearchFailed, match="not at its starting rail"):
            search.run()
    else:
        check_pass_fail(search.run(), S0)


def test_search_needing_the_whole_bound_passes():
    needed = searcher(hyperbola()).run().simulations
    search = searcher(hyperbola())
    search.count = LIMIT - needed

    result = search.run()

    assert search.count == LIMIT
    check_pass_fail(result, S0)


def test_search_one_run_past_the_bound_fails():
    needed = searcher(hyperbola()).run().simulations
    search = searcher(hyperbola())
    search.count = LIMIT - needed + 1

    with pytest.raises(SearchFailed, match=f"no result within {LIMIT} simulations") as error:
        search.run()

    assert search.count == LIMIT
    assert_lists_every_offset(error, search)


def test_crawling_search_stops_at_the_bound():
    slow = 100 * NS
    lead = 3 * (slow + 2 * TRANSITION / 0.6)

    # a jump across the target far from the pass-fail offset keeps false position crawling
    def cliff(offset, lead_now):
        if offset < S0:
            return None
        return 20 * slow if offset < 0.9 * lead else slow

    search = searcher(cliff, estimate=slow)
    with pytest.raises(SearchFailed, match=f"no result within {LIMIT} simulations") as error:
        search.run()

    assert search.count == LIMIT == len(search.tried)
    assert_lists_every_offset(error, search)


def warm(prediction, s0=S0):
    search = searcher(hyperbola(s0=s0))
    search.nominal()
    cold = len(search.tried)
    edge = search.pass_fail(prediction)
    return search, search.tried[cold:], edge


@pytest.mark.parametrize("miss", [30 * PS, -30 * PS])
def test_warm_start_simulates_both_ends(miss):
    search, tried, edge = warm(S0 + miss)

    assert S0 <= edge.offset <= S0 + 0.5 * PS
    assert [o.offset for o in tried[:2]] == pytest.approx([S0 + miss - 100 * PS, S0 + miss + 100 * PS])
    assert [o.passed for o in tried[:2]] == [False, True]
    assert -search.lead not in [o.offset for o in search.tried]


def test_warm_start_below_the_boundary_widens_up():
    search, tried, edge = warm(S0 - 300 * PS)

    assert S0 <= edge.offset <= S0 + 0.5 * PS
    assert [o.passed for o in tried[:3]] == [False, False, True]
    assert [o.offset for o in tried[:3]] == pytest.approx([S0 - 400 * PS, S0 - 200 * PS, S0 + 100 * PS])


def test_warm_start_above_the_boundary_widens_down():
    search, tried, edge = warm(S0 + 300 * PS)

    assert S0 <= edge.offset <= S0 + 0.5 * PS
    assert [o.passed for o in tried[:2]] == [True, False]
    assert [o.offset for o in tried[:2]] == pytest.approx([S0 + 200 * PS, S0 - 100 * PS])


def test_warm_start_outside_the_lead_starts_cold():
    search, tried, edge = warm(20 * NS)

    assert tried[0].offset == -search.lead
    assert S0 <= edge.offset <= S0 + 0.5 * PS


def test_warm_start_reaching_minus_lead_that_passes_fails():
    search = searcher(hyperbola(s0=-8 * NS))
    search.nominal()

    with pytest.raises(SearchFailed, match="the failing end -L passes"):
        search.pass_fail(-5.5 * NS)


def cold_result(model=None):
    return searcher(model or hyperbola()).run()


@pytest.mark.parametrize("miss", [0.0, 0.15 * PS, -0.15 * PS])
def test_warm_pushout_within_its_bracket_takes_few_runs(miss):
    model = hyperbola()
    cold = cold_result(model)

    warm_result = searcher(model).run(cold.pass_fail, 0.5 * PS, cold.pushout + miss, 0.2 * PS)

    check_pushout(warm_result, model)
    assert warm_result.pushout == pytest.approx(cold.pushout, abs=0.6 * PS)
    assert warm_result.simulations <= 10 < cold.simulations


@pytest.mark.parametrize("miss", [3 * PS, -3 * PS, 40 * PS, -25 * PS])
def test_warm_pushout_widens_fourfold_until_it_brackets(miss):
    model = hyperbola()
    cold = cold_result(model)

    search = searcher(model)
    warm_result = search.run(cold.pass_fail, 0.5 * PS, cold.pushout + miss, 0.2 * PS)

    check_pushout(warm_result, model)
    pushout_runs = [offset for offset, passed, _ in warm_result.tried
                    if offset > warm_result.pass_fail + 0.6 * PS and offset < warm_result.lead / 2]
    widths = sorted(abs(offset - (cold.pushout + miss)) for offset in pushout_runs)
    assert widths[0] == pytest.approx(0.2 * PS, abs=1e-16)
    assert any(width == pytest.approx(0.8 * PS, abs=1e-16) for width in widths)


def test_warm_pushout_below_the_pass_fail_offset_keeps_to_the_pass_set():
    model = hyperbola()
    cold = cold_result(model)

    warm_result = searcher(model).run(cold.pass_fail, 0.5 * PS, cold.pass_fail - 10 * PS, 0.2 * PS)

    check_pushout(warm_result, model)
    assert all(passed for offset, passed, _ in warm_result.tried
               if warm_result.pass_fail < offset <= warm_result.lead)


def test_confirm_searches_the_pushout_without_running_the_pass_fail_offset():
    model = hyperbola()
    cold = cold_result(model)

    again = searcher(model).confirm(cold.pass_fail, cold.pushout, 0.5 * PS)

    check_pushout(again, model)
    assert again.pass_fail == cold.pass_fail
    assert cold.pass_fail not in [offset for offset, _, _ in again.tried]
    # nominal, two flatness runs, two bracket ends and at most two steps
    assert again.simulations <= 7


def test_confirm_runs_the_pass_fail_offset_when_the_bracket_reaches_it():
    model = hyperbola()
    cold = cold_result(model)

    again = searcher(model).confirm(cold.pass_fail, cold.pushout + 60 * PS, 0.5 * PS)

    check_pushout(again, model)
    assert [offset for offset, _, _ in again.tried].count(cold.pass_fail) == 1


def test_confirm_from_a_pushout_below_the_pass_fail_offset_fails():
    model = hyperbola()
    cold = cold_result(model)

    # the known offset itself is run first, and the output fails there
    with pytest.raises(SearchFailed, match="failed at the known pushout offset"):
        searcher(model).confirm(cold.pass_fail - 30 * PS, cold.pass_fail - 10 * PS, 0.5 * PS)


def test_confirm_with_a_pass_fail_offset_that_fails_stops():
    model = hyperbola()
    cold = cold_result(model)

    with pytest.raises(SearchFailed, match="did not transition at the given pass-fail offset"):
        searcher(model).confirm(S0 - 5 * PS, cold.pushout + 60 * PS, 0.5 * PS)


def offset_at(clock_to_q):
    """The offset of the hyperbola at which clock-to-Q takes a value."""
    return target_offset(S0, C0, clock_to_q)


def test_confirm_keeps_a_known_pushout_that_meets_the_target_in_three_runs():
    model = hyperbola()
    cold = cold_result(model)

    again = searcher(model).confirm(cold.pass_fail, cold.pushout, 0.5 * PS)

    assert again.pushout == cold.pushout
    # nominal at the lead, flatness at half of it and on the stretched clock, the known offset
    assert again.simulations == 4
    assert [offset for offset, _, _ in again.tried][-1] == cold.pushout


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_confirm_keeps_the_known_offset_only_within_the_tolerance(side, share, kept):
    model = hyperbola()
    cold = cold_result(model)
    target = (1 + cold.fraction) * cold.nominal
    # the known offset where clock-to-Q lies just inside or just past the tolerance, on the
    # slow side of the target (side 1) or the fast side (side -1)
    known = offset_at(target * (1 + side * share * 0.0005))

    again = searcher(model).confirm(cold.pass_fail, known, 0.5 * PS)

    check_pushout(again, model)
    assert (again.pushout == known) is kept
    assert (again.simulations == 4) is kept
    # a missed known run is one bracket end: no more runs than the bracket of the earlier pass
    assert again.simulations <= 7


def test_confirm_with_a_known_pushout_where_the_output_fails_stops():
    model = hyperbola()
    cold = cold_result(model)

    with pytest.raises(SearchFailed, match="failed at the known pushout offset"):
        searcher(model).confirm(S0 - 5 * PS, S0 - 2 * PS, 0.5 * PS)


def kit_searcher(model, fraction=0.10):
    return Search(Model(model), BENCH, SETUP_RISE, TRANSITION, TRANSITION, estimate=C0,
                  kit_fraction=fraction)


def check_kit_pushout(result, model):
    target = (1 + result.kit_fraction) * result.nominal
    assert result.kit_pushout_clock_to_q == pytest.approx(model(result.kit_pushout, result.lead),
                                                          rel=1e-9)
    within = abs(result.kit_pushout_clock_to_q - target) <= 0.0005 * target
    closed = abs(result.kit_pushout - target_offset(S0, C0, target)) < 0.2 * PS
    assert within or closed


def test_kit_criterion_costs_only_its_pushout_steps():
    model = hyperbola()
    plain = searcher(model).run()

    both = kit_searcher(model).run()

    assert (both.pass_fail, both.pushout) == (plain.pass_fail, plain.pushout)
    check_kit_pushout(both, model)
    # a larger growth lies nearer the pass-fail offset
    assert both.pass_fail < both.kit_pushout < both.pushout
    assert 0 < both.simulations - plain.simulations <= 6
    assert both.simulations == len(both.tried)


def test_kit_criterion_at_a_smaller_fraction_lies_past_the_written_one():
    model = hyperbola()

    result = kit_searcher(model, fraction=0.02).run()

    check_kit_pushout(result, model)
    assert result.pushout < result.kit_pushout < result.lead


def test_kit_criterion_hand_figure():
    # clock-to-Q of 300 ps grows to 330 ps where 2.5 / (offset - 37.3 + 5) = 0.1, at 57.3 ps
    result = kit_searcher(hyperbola()).run()

    assert result.kit_pushout / PS == pytest.approx(57.3, abs=0.2)
    assert result.kit_pushout_clock_to_q / PS == pytest.approx(330.0, rel=0.0005)


def test_kit_criterion_after_a_confirmed_known_pushout_runs_the_pass_fail_offset():
    model = hyperbola()
    cold = cold_result(model)

    again = kit_searcher(model).confirm(cold.pass_fail, cold.pushout, 0.5 * PS)

    assert again.pushout == cold.pushout
    check_kit_pushout(again, model)
    assert cold.pass_fail in [offset for offset, _, _ in again.tried]


def test_kit_criterion_not_reached_at_the_pass_fail_offset_fails():
    # clock-to-Q never grows past 8 % before the output fails
    def model(offset, lead):
        if offset < S0:
            return None
        return C0 * (1 + min(0.08, A / (offset - S0 + B)))

    with pytest.raises(SearchFailed, match="within the pushout target"):
        kit_searcher(model).run()


def test_written_search_records_no_kit_criterion():
    result = searcher(hyperbola()).run()

    assert (result.kit_fraction, result.kit_pushout, result.kit_pushout_clock_to_q) == \
        (None, None, None)


def windowed(monkeypatch, slow):
    """Decks whose window after the edge, three estimates long, misses a slower output."""
    def deck(bench, kind, pin, sense, offset, lead, estimate, *rest):
        found = fake_deck(bench, kind, pin, sense, offset, lead, estimate, *rest)
        seen = 3 * estimate > slow
        found.text = (offset, lead if seen else None, found.expect, *found.text[3:])
        return found
    monkeypatch.setattr(decks, "constraint_deck", deck)
    model = hyperbola(c0=slow)
    return lambda offset, lead: None if lead is None else model(offset, lead)


@pytest.mark.parametrize("slow, found", [(2.0 * NS, True), (7.1 * NS, True), (7.3 * NS, False)])
def test_output_slower_than_the_window_is_looked_for_in_longer_ones(monkeypatch, slow, found):
    # windows of 1.8, 3.6 and 7.2 ns after the edge for estimates of 0.6, 1.2 and 2.4 ns
    search = Search(Model(windowed(monkeypatch, slow)), BENCH, SETUP_RISE, TRANSITION,
                    TRANSITION)
    if found:
        result = search.run()
        assert result.nominal == pytest.approx(slow * (1 + A / (result.lead - S0 + B)), rel=1e-9)
        assert result.estimate == pytest.approx(slow, rel=0.01)
    else:
        with pytest.raises(SearchFailed, match="did not transition at the lead"):
            search.run()
        assert [outcome.offset / NS for outcome in search.tried] == pytest.approx(
            [3 * (estimate + 2 * 0.5 / 0.6) for estimate in (0.6, 1.2, 2.4)])
