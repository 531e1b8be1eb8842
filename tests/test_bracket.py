from types import SimpleNamespace

import pytest

from twin_margin import bracket, ngspice, tables
from twin_margin.search import PUSHOUT, Arc, Search

from test_search_logic import (BENCH, C0, NS, PS, S0, SETUP_RISE, Model, hyperbola,  # noqa: F401
                               no_decks, target_offset)

HOLD_FALL = Arc("hold", "D", "fall")
THRESHOLD = 2.5 * PS


def started(model, arc=SETUP_RISE):
    search = Search(Model(model), BENCH, arc, 0.5 * NS, 0.5 * NS, estimate=C0)
    search.start()
    return search, (1 + PUSHOUT) * search.reference()


@pytest.mark.parametrize("arc", [SETUP_RISE, HOLD_FALL])
@pytest.mark.parametrize("away, inside", [(2.4 * PS, True), (2.6 * PS, False),
                                          (-2.4 * PS, True), (-2.6 * PS, False)])
def test_probe_just_inside_and_just_outside_the_threshold(arc, away, inside):
    search, target = started(hyperbola(), arc)
    truth = target_offset(S0, C0, target)

    assert bracket.straddle(search, truth + away, THRESHOLD, target)[2] is inside


@pytest.mark.parametrize("away", [40 * PS, -40 * PS])
def test_probe_whose_runs_lie_on_one_side_fails(away):
    # below the pass-fail offset both runs fail, far above it both come in under the target
    search, target = started(hyperbola())
    truth = target_offset(S0, C0, target)

    low, high, inside = bracket.straddle(search, truth + away, THRESHOLD, target)

    assert not inside
    assert bracket.near(low, target) == bracket.near(high, target)


@pytest.mark.parametrize("away", [1 * PS, 7 * PS, -9 * PS, -60 * PS])
def test_measure_finds_the_pushout_from_either_side(away):
    search, target = started(hyperbola())
    truth = target_offset(S0, C0, target)

    found = bracket.measure(search, truth + away, THRESHOLD, target)

    assert found.offset == pytest.approx(truth, abs=0.5 * PS)


def test_a_served_deck_is_counted_as_served_and_a_retried_one_as_retried():
    class Store:
        def __init__(self):
            self.entries = {}

        def lookup(self, key):
            return self.entries.get(key)

        def store(self, key, value):
            self.entries[key] = value

    class Simulator:
        session = SimpleNamespace(version="ngspice-45")
        retries = 0
        part = None
        parts = {}
        cache = Store()

        def run(self, deck, vectors):
            if deck == "stalls":
                self.retries += 1
            return {"value": deck}

    simulator = Simulator()
    with ngspice.counting(simulator, "probes"):
        for deck in ("one", "one", "stalls", "two"):
            ngspice.measure(simulator, deck, (), lambda data: data["value"])

    assert simulator.parts == {"probes": {"requested": 4, "simulated": 3, "served": 1,
                                          "retried": 1}}
    assert simulator.part is None


def test_row_whose_nominal_is_not_flat_runs_a_nominal_at_each_point():
    # clock-to-Q creeps with the offset past 8 ns, which only the lead of the row's longest
    # data ramp (1.5 ns) reaches
    shallow = hyperbola()

    def creeping(offset, lead):
        value = shallow(offset, lead)
        return value if value is None or offset < 8 * NS else value * (1 + offset / NS * 0.01)

    simulator = Model(creeping)
    nominals = tables.Nominals(simulator, BENCH, SETUP_RISE, PUSHOUT, 1.5)

    assert nominals(0.5) is None
    found = tables.steps(simulator, BENCH, SETUP_RISE, PUSHOUT, nominals).search(0.5, 0.5)
    assert found["lead"] < 8
    assert found["nominal"] == pytest.approx(C0 / NS, rel=0.001)


def test_points_of_a_row_share_one_nominal():
    simulator = Model(hyperbola())
    nominals = tables.Nominals(simulator, BENCH, SETUP_RISE, PUSHOUT, 1.5)
    search = tables.steps(simulator, BENCH, SETUP_RISE, PUSHOUT, nominals).search

    first, second = search(0.5, 0.01), search(0.5, 1.5)

    assert first["lead"] == second["lead"] == pytest.approx(nominals(0.5).lead / NS)
    assert first["nominal"] == second["nominal"]
    assert list(nominals.rows) == [0.5]
