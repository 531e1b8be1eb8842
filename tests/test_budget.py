import json

import pytest

from twin_margin import CharacterisationError, budget

CELL = "sky130_fd_sc_hd__dfstp_2"


def counts(simulated, served=0, retried=0):
    return {"requested": simulated + served, "simulated": simulated, "served": served,
            "retried": retried}


def result(folder, arc="setup_D_rise", refined=True):
    data = {"cell": CELL, "index_1": [0.01, 0.5, 1.0, 1.5], "index_2": [0.01, 0.5, 1.5],
            "points": [{}] * 12,
            "runs": {"nominal": counts(12), "grid": counts(150, served=4, retried=1),
                     "probes": counts(40)},
            "probes": [{"passed": True, "measured": None, "brackets": 1}] * 14
            + [{"passed": False, "measured": 0.1, "brackets": 2}]}
    if refined:
        data["refinement"] = [{}]
    else:
        data["seeded_from"] = {"commit": "x"}
    path = folder / "hd" / "tt_025C_1v80" / CELL / f"{arc}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def unseen_report(folder, rows):
    path = folder / "hd" / "tt_025C_1v80.unseen.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["# report", "", "## Runs of each table", "",
                               "| cell | table | part | requested | simulated | served | retried |",
                               "| --- | --- | --- | --- | --- | --- | --- |", *rows, ""]))
    return path


def test_goal_is_the_sum_of_its_parts(tmp_path):
    result(tmp_path / "results")
    unseen_report(tmp_path / "reports", [f"| {CELL} | setup_D_rise | nominal | 3 | 3 | 0 | 0 |",
                                         f"| {CELL} | setup_D_rise | unseen | 30 | 30 | 0 | 0 |"])

    rows, _ = budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])

    found = rows[0]
    # 12 points, 16 brackets, 1 measured, 6 unseen points (3 by 2 cells), 12 and 3 nominal runs
    assert found["goal"] == 12 * 12 + 2 * 16 + 4 * 1 + 6 * 6 + 12 + 3
    assert found["total"] == 12 + 150 + 40 + 30 + 3
    assert (found["served"], found["retried"]) == (4, 1)
    assert found["shares"]["grid"] == pytest.approx(150 / 12)
    assert found["shares"]["probes"] == pytest.approx(40 / 36)
    assert found["shares"]["unseen"] == pytest.approx(5)


def test_table_refined_again_counts_only_its_new_points(tmp_path):
    path = result(tmp_path / "results")
    data = json.loads(path.read_text())
    # the seed had 3 by 3 points; the new clock point 1.0 added three
    data["refined_from"] = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    path.write_text(json.dumps(data))
    unseen_report(tmp_path / "reports", [f"| {CELL} | setup_D_rise | nominal | 3 | 3 | 0 | 0 |",
                                         f"| {CELL} | setup_D_rise | unseen | 30 | 30 | 0 | 0 |"])

    rows, _ = budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])

    found = rows[0]
    assert found["mode"] == "refined again" and found["new_points"] == 3
    assert found["goal"] == 12 * 3 + 2 * 16 + 4 * 1 + 6 * 6 + 12 + 3
    assert budget.medians(rows, "refined again")["total"] == found["total"]


def test_medians_pick_the_middle_whatever_the_order(tmp_path):
    rows = [{"mode": "refined", "points": points, "nominal": 1, "grid": grid, "probes": 1,
             "confirming": 0, "unseen": 1, "total": 1, "goal": 1,
             "shares": {"grid": grid / points, "probes": 1, "unseen": 1}}
            for points, grid in ((10, 100), (10, 140), (10, 120))]
    for order in (rows, rows[::-1]):
        assert budget.medians(order, "refined")["grid"] == 120
        assert budget.medians(order, "refined")["per point"] == pytest.approx(12)
    assert budget.medians(rows, "seeded") is None


def test_seeded_table_has_no_goal(tmp_path):
    result(tmp_path / "results", refined=False)
    unseen_report(tmp_path / "reports", [f"| {CELL} | setup_D_rise | unseen | 30 | 30 | 0 | 0 |"])

    rows, _ = budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])

    assert rows[0]["mode"] == "seeded" and "goal" not in rows[0]


@pytest.mark.parametrize("rows, message", [
    ([], "runs of each table are empty"),
    ([f"| {CELL} | setup_D_rise | unseen | 30 | thirty | 0 | 0 |"], "cannot read the row"),
    ([f"| {CELL} | hold_D_rise | unseen | 30 | 30 | 0 | 0 |"], "no unseen-point runs"),
])
def test_missing_or_garbled_unseen_runs_fail(tmp_path, rows, message):
    result(tmp_path / "results")
    unseen_report(tmp_path / "reports", rows)

    with pytest.raises(CharacterisationError, match=message):
        budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])


def test_table_without_runs_fails(tmp_path):
    path = result(tmp_path / "results")
    data = json.loads(path.read_text())
    del data["runs"]
    path.write_text(json.dumps(data))
    unseen_report(tmp_path / "reports", [f"| {CELL} | setup_D_rise | unseen | 30 | 30 | 0 | 0 |"])

    with pytest.raises(CharacterisationError, match="records no runs"):
        budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])


def test_report_without_runs_section_fails(tmp_path):
    result(tmp_path / "results")
    path = tmp_path / "reports" / "hd" / "tt_025C_1v80.unseen.md"
    path.parent.mkdir(parents=True)
    path.write_text("# report\n")

    with pytest.raises(CharacterisationError, match="no runs of each table"):
        budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")])


def test_unseen_table_of_a_failed_report_fails(tmp_path, monkeypatch):
    from twin_margin import unseen
    monkeypatch.setattr(unseen, "read_report", lambda path: {
        "passed": False, "tables": {(CELL, "setup_D_rise"): (6, 3.5, "FAIL")}})

    with pytest.raises(CharacterisationError, match="ends in FAIL"):
        budget.unseen_rst(tmp_path, [("hd", "tt_025C_1v80")])


def test_unseen_table_gives_each_worst_error_with_its_sign(tmp_path, monkeypatch):
    from twin_margin import unseen
    monkeypatch.setattr(unseen, "read_report", lambda path: {
        "passed": True, "tables": {(CELL, "setup_D_rise"): (6, -2.5, "pass"),
                                   (CELL, "hold_D_rise"): (6, 1.25, "pass")}})

    text = budget.unseen_rst(tmp_path, [("hd", "tt_025C_1v80")])

    assert "- -2.50" in text and "- +1.25" in text
    assert text.index("hold_D_rise") < text.index("setup_D_rise")


def test_table_left_out_by_its_pending_row_is_named_and_not_counted(tmp_path):
    result(tmp_path / "results")
    result(tmp_path / "results", arc="setup_D_fall")
    unseen_report(tmp_path / "reports", [f"| {CELL} | setup_D_rise | unseen | 30 | 30 | 0 | 0 |"])
    listing = tmp_path / "pending"
    listing.write_text(f"twin-margin:arc:hd/tt_025C_1v80/{CELL}/setup_D_fall unseen miss\n"
                       f"twin-margin:arc:hd/ss_n55C_1v60/{CELL}/setup_D_rise other corner\n")

    rows, withheld = budget.collect(tmp_path / "results", tmp_path / "reports",
                                    [("hd", "tt_025C_1v80")], listing)

    assert [found["table"] for found in rows] == ["setup_D_rise"]
    assert withheld == [("hd", "tt_025C_1v80", CELL, "setup_D_fall")]
    assert "neither in the table nor in the medians: hd tt_025C_1v80 dfstp_2 setup_D_fall." in \
        budget.rst(rows, "a run", withheld)

    # without the row the table needs its unseen runs
    listing.write_text("")
    with pytest.raises(CharacterisationError, match="setup_D_fall: no unseen-point runs"):
        budget.collect(tmp_path / "results", tmp_path / "reports", [("hd", "tt_025C_1v80")],
                       listing)
