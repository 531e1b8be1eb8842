import pytest

from twin_margin import ROOT, CharacterisationError, unseen, validate
from twin_margin.unseen import Measured

from test_search_logic import BENCH, C0, LEAD, Model, hyperbola, no_decks, target_offset  # noqa: F401

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "unseen_library.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CLOCK = [0.01, 0.5, 1.5]
DATA = [0.01, 0.2, 0.5, 1.5]
PS = 1e-12


def row(error_ps, arc="setup_D_rise", clock=0.157, data=0.43):
    return Measured(CELL, arc, clock, data, 0.1, 0.1 + error_ps * 1e-3, 7)


# points

def test_one_point_in_every_grid_cell():
    found = unseen.points(CLOCK, DATA)

    assert len(found) == (len(CLOCK) - 1) * (len(DATA) - 1)
    cells = {(sum(x > value for value in CLOCK), sum(y > value for value in DATA))
             for x, y in found}
    assert len(cells) == len(found)


def test_points_lie_at_three_and_seven_tenths_and_never_on_the_grid_or_a_midpoint():
    fractions_1, fractions_2 = set(), set()
    for x, y in unseen.points(CLOCK, DATA):
        i = max(index for index, value in enumerate(CLOCK) if value < x)
        j = max(index for index, value in enumerate(DATA) if value < y)
        u = (x - CLOCK[i]) / (CLOCK[i + 1] - CLOCK[i])
        v = (y - DATA[j]) / (DATA[j + 1] - DATA[j])
        fractions_1.add(round(u, 6))
        fractions_2.add(round(v, 6))
        assert x not in CLOCK and y not in DATA
    assert fractions_1 == fractions_2 == {0.3, 0.7}


def test_last_interval_of_both_axes_is_tested_at_both_fractions():
    found = unseen.points([0.01, 0.5, 1.0, 1.5], [0.01, 0.5, 1.0, 1.5])

    last_clock = sorted({x for x, _ in found if x > 1.0})
    last_data = sorted({y for _, y in found if y > 1.0})
    assert last_clock == [1.15, 1.35]
    assert last_data == [1.15, 1.35]


# worst and verdict

@pytest.mark.parametrize("errors, worst", [
    ([0.4, -2.1, 1.0], -2.1), ([1.0, -2.1, 0.4], -2.1),
    ([-0.4, 2.1, -1.0], 2.1), ([-1.0, 2.1, -0.4], 2.1),
])
def test_worst_error_whatever_the_order_and_sign(errors, worst):
    rows = [row(error, data=0.1 * (index + 1)) for index, error in enumerate(errors)]

    found = unseen.worst(rows)

    assert found[CELL, "setup_D_rise"].error * 1e3 == pytest.approx(worst)


def test_worst_is_kept_per_table():
    rows = [row(2.5), row(-0.7, arc="hold_D_fall"), row(1.2, arc="hold_D_fall")]

    found = unseen.worst(rows)

    assert found[CELL, "setup_D_rise"].error * 1e3 == pytest.approx(2.5)
    assert found[CELL, "hold_D_fall"].error * 1e3 == pytest.approx(1.2)


@pytest.mark.parametrize("error, passed", [(3.0, True), (-3.0, True), (2.99, True),
                                           (3.001, False), (-3.001, False)])
def test_bound_of_three_ps(error, passed):
    assert unseen.verdict([row(0.5), row(error, data=0.9)], []) is passed


def test_no_rows_or_a_missing_table_fails():
    assert not unseen.verdict([], [])
    assert not unseen.verdict([row(0.5)], [f"{CELL} hold_D_rise: no table written"])


# reports

def report_text(rows, missing=(), library=LIBRARY):
    return "\n".join(unseen.report_lines(library, "tt_025C_1v80", rows, list(missing), [],
                                         "twin-margin unseen"))


def full_rows(error_ps=1.0, changed=None):
    """A row for every unseen point of the case library, one of them with another error."""
    rows = []
    for table in validate.written_tables(LIBRARY, CELL):
        for x, y in unseen.points(table.index_1, table.index_2):
            error = changed if changed is not None and not rows else error_ps
            rows.append(Measured(CELL, table.arc, x, y, 0.1, 0.1 + error * 1e-3, 7))
    return rows


def test_report_round_trip(tmp_path):
    path = tmp_path / "tt_025C_1v80.unseen.md"
    path.write_text(report_text(full_rows(changed=-2.4)))

    found = unseen.read_report(path)

    assert found["commit"] == "0123456789ab"
    assert found["passed"]
    assert found["tables"][CELL, "setup_D_rise"] == (6, -2.4, "pass")
    assert unseen.check_report(LIBRARY, path) == []


def test_report_names_each_point_with_table_direct_and_error():
    text = report_text([Measured(CELL, "hold_D_fall", 0.157, 0.43, -0.1234, -0.1201, 8)])

    assert f"| {CELL} | hold_D_fall | 0.157 | 0.43 | -123.40 | -120.10 | +3.30 | 8 |" in text
    assert "Verdict: FAIL" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| +1.00 |", "| about 1 |", 1), "cannot read the row"),
    (lambda text: text.replace("Verdict: PASS", ""), "no verdict"),
    (lambda text: text.replace("Library commit: 0123456789ab\n", ""), "no library, commit"),
    (lambda text: text.replace("## Worst error of each table", "## Worst"), "no table of worst"),
    (lambda text: "\n".join(text.splitlines()[1:]), "not an unseen-point report"),
])
def test_garbled_report_fails(tmp_path, change, message):
    path = tmp_path / "tt_025C_1v80.unseen.md"
    path.write_text(change(report_text(full_rows())))

    with pytest.raises(CharacterisationError, match=message):
        unseen.check_report(LIBRARY, path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read"):
        unseen.check_report(LIBRARY, tmp_path / "none.unseen.md")


def test_report_of_another_commit_fails(tmp_path):
    path = tmp_path / "tt_025C_1v80.unseen.md"
    path.write_text(report_text(full_rows()).replace("Library commit: 0123456789ab",
                                                     "Library commit: 89abcdef0123"))

    assert any("made for commit 89abcdef0123" in problem
               for problem in unseen.check_report(LIBRARY, path))


def test_report_without_a_table_or_past_the_bound_fails(tmp_path):
    rows = [entry for entry in full_rows() if entry.arc != "hold_D_rise"]
    path = tmp_path / "a.unseen.md"
    path.write_text(report_text(rows))
    assert any("no row for" in problem and "hold_D_rise" in problem
               for problem in unseen.check_report(LIBRARY, path))

    path.write_text(report_text(full_rows(changed=3.01)))
    problems = unseen.check_report(LIBRARY, path)
    assert any("misses by +3.01 ps" in problem for problem in problems)


def test_report_with_fewer_points_than_the_axes_fails(tmp_path):
    rows = full_rows()
    path = tmp_path / "a.unseen.md"
    path.write_text(report_text(rows[1:]))

    assert any("has 5 points, the table's axes give 6" in problem
               for problem in unseen.check_report(LIBRARY, path))


def test_table_with_a_hole_fails():
    with pytest.raises(CharacterisationError, match="setup rise_constraint"):
        validate.written_tables(CASES / "unseen_hole.lib", CELL)


def test_clock_to_q_estimate_is_read_from_the_library():
    library = validate.read_library(LIBRARY)

    rise = unseen.clock_to_q(library, CELL, 1, 0.75, 0.5e-15)
    fall = unseen.clock_to_q(library, CELL, -1, 1.5, 0.5e-15)

    assert rise == pytest.approx((0.27 + (0.49 - 0.27) * (0.74 / 1.49)) * 1e-9)
    assert fall == pytest.approx(0.50e-9)


# bracket search, on a clock-to-Q that grows as a hyperbola towards the pass-fail offset

def table_at(value):
    return validate.Table(CELL, "setup", "D", "rise", CLOCK, DATA,
                          [[value] * len(DATA) for _ in CLOCK], 0.05)


def true_pushout():
    reference = hyperbola()(LEAD, LEAD)
    return target_offset(37.3 * PS, C0, 1.05 * reference)


def at_target(model, offset):
    """The method's stopping rule: clock-to-Q within 0.05 % of the target, or 0.2 ps."""
    target = 1.05 * model(LEAD, LEAD)
    return abs(model(offset, LEAD) - target) <= 0.0005 * target


@pytest.mark.parametrize("miss_ps", [0.8, -2.2, 2.9, -3.1, 12.0, -40.0])
def test_direct_value_is_found_wherever_the_table_lies(miss_ps):
    truth = true_pushout()
    table = table_at((truth - miss_ps * PS) / 1e-9)

    found = unseen.direct(Model(hyperbola()), BENCH, table, 0.3, 0.3, C0)

    assert at_target(hyperbola(), found.direct * 1e-9) or \
        found.direct * 1e-9 == pytest.approx(truth, abs=0.2 * PS)
    assert found.error * 1e3 == pytest.approx(miss_ps, abs=0.6)
    assert found.table * 1e-9 == pytest.approx(truth - miss_ps * PS)


def test_direct_value_below_the_pass_fail_offset_is_reached_by_halving():
    truth = true_pushout()
    table = table_at((truth - 60 * PS) / 1e-9)
    narrow = hyperbola(s0=truth - 1.5 * PS, a=0.05 * PS, b=0.02 * PS)
    reference = narrow(LEAD, LEAD)
    expected = target_offset(truth - 1.5 * PS, C0, 1.05 * reference, a=0.05 * PS, b=0.02 * PS)

    found = unseen.direct(Model(narrow), BENCH, table, 0.3, 0.3, C0)

    assert at_target(narrow, found.direct * 1e-9) or \
        found.direct * 1e-9 == pytest.approx(expected, abs=0.2 * PS)


def test_relative_library_reaches_the_workers_as_an_absolute_path(monkeypatch, tmp_path):
    from twin_margin import cli, unseen
    given = []
    monkeypatch.setattr(unseen, "run_corners", lambda kit, libraries, cells, jobs, cache, step:
                        given.extend(libraries.values()) or
                        {corner: unseen.Found([], [], [], {}, []) for corner in libraries})
    monkeypatch.setattr(unseen, "report_lines", lambda *args, **keywords: ["report"])
    monkeypatch.chdir(tmp_path)

    cli.main(["unseen", "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
              "--library", "lib/sky130_fd_sc_hd__CORNER.lib", "--report", "CORNER.unseen.md"])

    assert given == [tmp_path / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"]


def test_corners_share_one_pool_hold_tables_first(monkeypatch):
    from twin_margin import pool, unseen
    plans = {"tt_025C_1v80": ([("c", "setup_D_rise"), ("c", "hold_D_fall")], ["tt missing"], [],
                              []),
             "ss_n55C_1v60": ([("c", "setup_D_fall"), ("c", "hold_D_rise")], [], ["ss skipped"],
                              [])}
    monkeypatch.setattr(unseen, "plan", lambda kit, corner, library, cells, listed: plans[corner])
    order = []

    def fake_run_all(function, calls, names, jobs):
        order.extend(names)
        # each table gives one row naming its corner and arc; the ss hold table fails
        return [([f"{call[1]} {call[4]}"], "broken" if call[4] == "hold_D_rise" else None,
                 {"unseen": {"simulated": len(call[4])}}) for call in calls]

    monkeypatch.setattr(pool, "run_all", fake_run_all)
    found = unseen.run_corners("hd", {"tt_025C_1v80": "tt.lib", "ss_n55C_1v60": "ss.lib"}, ["c"])

    assert [name.split()[1] for name in order][:2] == ["hold_D_fall", "hold_D_rise"]
    tt, ss = found["tt_025C_1v80"], found["ss_n55C_1v60"]
    assert (tt.rows, tt.missing, tt.skipped) == (
        ["tt_025C_1v80 setup_D_rise", "tt_025C_1v80 hold_D_fall"], ["tt missing"], [])
    assert (ss.rows, ss.missing, ss.skipped) == (
        ["ss_n55C_1v60 setup_D_fall", "ss_n55C_1v60 hold_D_rise"], ["broken"], ["ss skipped"])
    # the runs of each table stay with that table
    assert ss.runs == {("c", "setup_D_fall"): {"unseen": {"simulated": 12}},
                                        ("c", "hold_D_rise"): {"unseen": {"simulated": 11}}}
