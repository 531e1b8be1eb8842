import json

import pytest

from twin_margin import CharacterisationError, pending, seeds, unseen
from twin_margin.unseen import Measured

from test_seeds import results as seed_results, seed

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "ss_150C_1v60"
KEY = f"twin-margin:arc:hd/{CORNER}/{CELL}/setup_D_fall"


def listed(tmp_path, reason):
    path = tmp_path / "pending"
    path.write_text(f"{KEY} {reason}\ntwin-margin:unbuilt:cells not yet\n")
    return path


def report(withheld):
    lines = unseen.report_lines(unseen.ROOT / "tests" / "cases" / "unseen_library.lib", CORNER,
                                [], [], [], "twin-margin unseen", withheld=withheld)
    return unseen.withheld_rows("report", lines)


def measured(*errors_ps):
    return [Measured(CELL, "setup_D_fall", 0.2 + 0.01 * index, 0.157, 0.1, 0.1 + error * 1e-3, 9)
            for index, error in enumerate(errors_ps)]


def test_withheld_table_that_now_passes_is_named_so_its_row_leaves(tmp_path):
    found = {"withheld": report(measured(1.2, -2.9))}

    problems = unseen.withheld_problems("hd", CORNER, found, listed(tmp_path, "missed by -3.45 ps"))

    assert len(problems) == 1 and problems[0].startswith(KEY)
    assert "worst -2.90 ps" in problems[0] and "can leave the list" in problems[0]


def test_withheld_table_that_still_misses_keeps_its_row_with_the_new_figure(tmp_path):
    found = {"withheld": report(measured(1.2, -3.12))}

    assert unseen.withheld_problems("hd", CORNER, found,
                                    listed(tmp_path, "missed by -3.12 ps at clock 0.21 ns")) == []
    problems = unseen.withheld_problems("hd", CORNER, found,
                                        listed(tmp_path, "missed by -3.45 ps"))
    assert problems == [f"{KEY}: the row does not give the measured miss of -3.12 ps"]


def test_withheld_row_without_a_judged_table_and_a_judged_table_without_a_row_fail(tmp_path):
    problems = unseen.withheld_problems("hd", CORNER, {"withheld": {}},
                                        listed(tmp_path, "missed by -3.45 ps"))
    assert problems == [f"{KEY}: the unseen-point report of {CORNER} does not judge its table"]

    other = {"withheld": {(CELL, "hold_D_fall"): (40, -3.5, "FAIL"),
                          (CELL, "setup_D_fall"): (40, -3.45, "FAIL")}}
    problems = unseen.withheld_problems("hd", CORNER, other, listed(tmp_path, "by -3.45 ps"))
    assert problems == [f"{CELL} hold_D_fall at {CORNER} is judged as withheld, but no row of "
                        f"the pending list withholds it"]


def test_report_without_the_withheld_section_fails():
    lines = unseen.report_lines(unseen.ROOT / "tests" / "cases" / "unseen_library.lib", CORNER,
                                [], [], [], "twin-margin unseen")
    assert unseen.withheld_rows("report", lines) == {}
    with pytest.raises(CharacterisationError, match="no section of withheld tables"):
        unseen.withheld_rows("report", [line for line in lines if line != unseen.WITHHELD])
    garbled = [line.replace("None.", "| a | b |") for line in lines]
    with pytest.raises(CharacterisationError, match="withheld tables"):
        unseen.withheld_rows("report", garbled)


def result_file(root, **changes):
    folder = root / "hd" / CORNER / CELL
    folder.mkdir(parents=True, exist_ok=True)
    data = {"kit": "hd", "cell": CELL, "corner": CORNER, "kind": "setup", "pin": "D",
            "sense": "fall", "related_pin": "CLK", "fraction": 0.05,
            "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
            "points": [{"clock_transition": x, "data_transition": y, "pass_fail": 0.1,
                        "pushout": 0.123456789012 + x + 2 * y}
                       for x in (0.01, 0.5, 1.5) for y in (0.01, 0.5, 1.5)]}
    data.update(changes)
    (folder / "setup_D_fall.json").write_text(json.dumps(data))


def test_result_table_is_the_table_that_the_writer_would_print(tmp_path):
    result_file(tmp_path)

    table = unseen.result_table("hd", CORNER, CELL, "setup_D_fall", tmp_path)

    assert (table.kind, table.pin, table.sense, table.fraction) == ("setup", "D", "fall", 0.05)
    assert table.values[1][2] == pytest.approx(0.123456789 + 0.5 + 3.0, abs=1e-12)
    assert table.values[1][2] == float(f"{0.123456789012 + 0.5 + 3.0:.10f}")


@pytest.mark.parametrize("write, message", [
    (None, "no result file"),
    ("{", "cannot read results"),
    (json.dumps({"kit": "hd"}), "missing key"),
    ("corner", "corner"),
])
def test_missing_or_garbled_result_of_a_withheld_arc_fails_by_name(tmp_path, write, message):
    if write == "corner":
        result_file(tmp_path, corner="tt_025C_1v80")
    elif write is not None:
        folder = tmp_path / "hd" / CORNER / CELL
        folder.mkdir(parents=True)
        (folder / "setup_D_fall.json").write_text(write)

    with pytest.raises(CharacterisationError, match=message) as failure:
        unseen.result_table("hd", CORNER, CELL, "setup_D_fall", tmp_path)
    assert "setup_D_fall" in str(failure.value)


def test_plan_judges_a_withheld_arc_and_fails_an_absent_one(tmp_path, monkeypatch):
    library = unseen.ROOT / "tests" / "cases" / "unseen_library.lib"
    shipped = unseen.validate.expected_tables("hd", CELL)
    monkeypatch.setattr(unseen.validate, "expected_tables", lambda kit, cell: {
        **shipped, "setup_X_fall": None, "hold_X_fall": None})
    path = tmp_path / "pending"
    path.write_text(f"twin-margin:arc:hd/tt_025C_1v80/{CELL}/setup_X_fall missed by -3.45 ps\n")

    wanted, missing, skipped, withheld = unseen.plan("hd", "tt_025C_1v80", library, [CELL], path)

    assert sorted(arc for _, arc in wanted) == sorted(shipped)
    assert withheld == [(CELL, "setup_X_fall")]
    assert missing == [f"{CELL} hold_X_fall: no table written"]
    assert skipped == [f"{CELL} setup_X_fall: missed by -3.45 ps"]


def test_misses_are_recorded_in_the_seed_and_a_passing_table_keeps_none(tmp_path):
    seed_results(tmp_path / "results")
    seeds.collect("hd", [CELL], CORNER, tmp_path / "results", tmp_path / "seeds", "x")
    rows = [Measured(CELL, "setup_D_rise", 0.157, 0.085, 0.1, 0.1 - 3.45e-3, 9),
            Measured(CELL, "setup_D_rise", 0.2, 0.3, 0.1, 0.1 + 1e-3, 9),
            Measured(CELL, "hold_D_fall", 0.2, 0.3, 0.1, 0.1 + 2.9e-3, 9)]

    missed = unseen.record_misses(tmp_path / "seeds", "hd", CORNER, rows)

    assert list(missed) == [(CELL, "setup_D_rise")]
    found = seeds.seed(tmp_path / "seeds", "hd", CORNER, CELL, "setup_D_rise")
    assert found["misses"] == [{"clock_transition": 0.157, "data_transition": 0.085,
                                "error": pytest.approx(-3.45e-3)}]
    assert "misses" not in seeds.seed(tmp_path / "seeds", "hd", CORNER, CELL, "hold_D_fall")
    # a later check that passes takes the misses away
    unseen.record_misses(tmp_path / "seeds", "hd", CORNER, rows[1:])
    assert "misses" not in seeds.seed(tmp_path / "seeds", "hd", CORNER, CELL, "setup_D_rise")
    with pytest.raises(CharacterisationError, match="holds no seed"):
        unseen.record_misses(tmp_path / "seeds", "hd", CORNER,
                             [Measured(CELL, "setup_D_fall", 0.2, 0.3, 0.1, 0.1, 9)])


def test_points_that_a_row_names_are_read_in_order_once():
    reason = ("missed by -3.45 ps against 3 ps (clock 0.21825 ns, data 0.157 ns; the others "
              "within 2.36 ps), and by +3.1 ps at clock 1.0798 ns, data 0.0421 ns, and again at "
              "clock 0.21825 ns, data 0.157 ns")

    assert pending.named_points(reason) == [(0.21825, 0.157), (1.0798, 0.0421)]
    assert pending.named_points("no point here, clock 1 ns") == []


def test_withheld_arc_that_failed_in_its_build_keeps_its_row_and_is_read_back(tmp_path):
    lines = unseen.report_lines(unseen.ROOT / "tests" / "cases" / "unseen_library.lib", CORNER,
                                [], [], [], "twin-margin unseen",
                                failed=[f"{CELL} setup_D_fall: interpolation still misses by "
                                        f"4.10 ps"])
    found = unseen.withheld_rows("report", lines)

    assert found[CELL, "setup_D_fall"][2] == "failed"
    assert unseen.withheld_problems("hd", CORNER, {"withheld": found},
                                    listed(tmp_path, "failed at the cap by 4.10 ps")) == []


def test_result_of_another_build_is_refused(tmp_path):
    result_file(tmp_path, commit="0123456789ab")

    assert unseen.result_table("hd", CORNER, CELL, "setup_D_fall", tmp_path, "0123456789ab")
    with pytest.raises(CharacterisationError, match="made at commit 0123456789ab, and the "
                                                    "library at 89abcdef0123"):
        unseen.result_table("hd", CORNER, CELL, "setup_D_fall", tmp_path, "89abcdef0123")


def test_lattice_of_one_cell_leaves_out_its_corners():
    found = unseen.lattice((1.0, 1.5), (0.01, 0.255), (0.0, 0.25, 1.0))

    assert len(found) == 9 - 4
    assert (1.125, 0.01) in found and (1.25, 0.07125) not in found
    assert (1.0, 0.01) not in found and (1.5, 0.255) not in found
    assert (1.5, 0.07125) in found


@pytest.mark.parametrize("point, outside", [((1.5, 1.5), False), ((1.5001, 0.3), True),
                                            ((0.3, 0.0099), True)])
def test_named_point_just_past_the_axes_fails(tmp_path, monkeypatch, point, outside):
    from twin_margin import pool
    result_file(tmp_path)
    monkeypatch.setattr(pool, "enter_run_folder", lambda: None)
    monkeypatch.setattr(pool, "simulator", lambda use_cache: type("S", (), {})())
    monkeypatch.setattr(unseen, "direct_bench", lambda *args: type("B", (), {"cell": CELL})())
    monkeypatch.setattr(unseen.release, "made_at", lambda path: None)
    monkeypatch.setattr(unseen.tables, "Nominals", lambda *args, **keywords: lambda x: None)
    measured = []
    monkeypatch.setattr(unseen, "direct", lambda simulator, bench, table, x, y, *rest:
                        measured.append((x, y)) or Measured(CELL, table.arc, x, y, 0.1, 0.1, 1))
    monkeypatch.setattr(unseen.ngspice, "runs", lambda simulator: {})

    rows, error, _ = unseen.check_table("hd", CORNER, unseen.ROOT / "tests" / "cases" /
                                        "unseen_library.lib", CELL, "setup_D_fall",
                                        results_root=tmp_path, extra=[point])

    if outside:
        assert error is not None and "lies outside the table's axes" in error
        assert measured == []
    else:
        assert error is None and measured[-1] == point and len(rows) == 4 + 1
