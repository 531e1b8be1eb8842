import pytest

from twin_margin import decks, tables, unseen, validate
from twin_margin.ngspice import Simulator
from twin_margin.search import CONSTRAINT_LOAD

from test_search_spice import batch_deck, constraint_measures, run_batches  # noqa: F401

CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12
NS = 1e-9
# a setup rise table a few ps off the cell near its fastest transitions; the point lies inside
TABLE = validate.Table(CELL, "setup", "D", "rise", [0.01, 0.05], [0.01, 0.05],
                       [[0.0900, 0.1000], [0.0850, 0.0950]], 0.05)
POINT = (0.022, 0.038)


@pytest.fixture(scope="module")
def measured():
    bench, _ = tables.bench_for("hd", CELL, "tt_025C_1v80", "extracted")
    simulator = Simulator("unseen")
    found = unseen.direct(simulator, bench, TABLE, *POINT, 0.3 * NS)
    return bench, found


def test_table_value_is_the_hand_interpolation(measured):
    _, found = measured
    u, v = (0.022 - 0.01) / 0.04, (0.038 - 0.01) / 0.04
    hand = (1 - u) * (1 - v) * 0.0900 + u * (1 - v) * 0.0850 + (1 - u) * v * 0.1000 + u * v * 0.0950
    assert found.table == pytest.approx(hand, abs=1e-9)


def test_direct_value_shows_the_stated_growth_in_a_batch_run(measured, tmp_path):
    bench, found = measured
    estimate = 0.3 * NS
    ramps = bench.full_ramp(POINT[0] * NS) + bench.full_ramp(POINT[1] * NS)
    lead = 3 * (estimate + ramps)
    runs = []
    for label, offset in (("nominal", lead), ("direct", found.direct * NS),
                          ("before", found.direct * NS - 2 * PS), ("after", found.direct * NS + 2 * PS)):
        deck = decks.constraint_deck(bench, "setup", "D", "rise", offset, lead, estimate,
                                     POINT[0] * NS, POINT[1] * NS, CONSTRAINT_LOAD)
        runs.append((label, deck, constraint_measures(bench, deck)))

    figures = run_batches(tmp_path, {"unseen": runs})

    target = 1.05 * figures["nominal_delay"]
    assert abs(figures["direct_delay"] - target) <= 0.005 * target
    assert figures["before_delay"] > target > figures["after_delay"]


def test_direct_value_is_that_of_rising_data(measured):
    _, found = measured
    # setup fall of this cell lies about 30 ps above setup rise at these transitions
    assert 0.080 < found.direct < 0.105


def test_direct_searches_run_at_half_the_constraint_step():
    table_bench, _ = tables.bench_for("hd", CELL, "ss_n55C_1v60", "extracted")

    bench = unseen.direct_bench("hd", CELL, "ss_n55C_1v60")

    assert bench.constraint_step == pytest.approx(table_bench.constraint_step / 2)
    deck = decks.constraint_deck(bench, "setup", "D", "rise", 0.1 * NS, 3 * NS, 0.7 * NS,
                                 0.5 * NS, 0.5 * NS, CONSTRAINT_LOAD)
    assert f" {table_bench.constraint_step / 2 * 1e12:.4f}p\n" in deck.text
