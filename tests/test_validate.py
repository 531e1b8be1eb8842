import json

import pytest

from twin_margin import ROOT, CharacterisationError, tables, validate
from twin_margin.validate import Point

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "validate_library.lib"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
NOMINAL = 271.9e-12


def point(kind="setup", sense="rise", clock=0.01, data=0.01):
    return Point(DFXTP, kind, "D", sense, clock, data, 0.0927, 0.05)


def row(error, **where):
    target = (1 + 0.05) * NOMINAL
    return (point(**where), NOMINAL, target * (1 + error), error)


def summary(lines):
    return lines[-1]


@pytest.mark.parametrize("error", [0.00499, -0.00499, 0.005, -0.005])
def test_error_inside_the_bound_passes(error):
    lines, passed = validate.report([row(error)], [])

    assert passed
    assert lines[0].startswith("pass ")
    assert "0 failed" in summary(lines)


@pytest.mark.parametrize("error", [0.00501, -0.00501])
def test_error_just_past_the_bound_fails(error):
    lines, passed = validate.report([row(error)], [])

    assert not passed
    assert lines[0].startswith(f"FAIL {point().name}")
    assert f"error {error * 100:+.3f} %" in lines[0]
    assert "1 failed" in summary(lines)


def test_one_failing_point_fails_the_check():
    rows = [row(0.001), row(-0.0062, sense="fall"), row(0.002, kind="hold")]

    lines, passed = validate.report(rows, [])

    assert not passed
    assert [line.split()[0] for line in lines[:3]] == ["pass", "FAIL", "pass"]
    assert point(sense="fall").name in lines[1]


@pytest.mark.parametrize("errors, worst", [
    ([0.001, -0.004, 0.002], "0.400"),
    ([0.002, -0.004, 0.001], "0.400"),
    ([-0.001, 0.0035, -0.002], "0.350"),
    ([-0.002, 0.0035, -0.001], "0.350"),
    ([0.0035, -0.001], "0.350"),
    ([-0.001, 0.0035], "0.350"),
])
def test_worst_error_whatever_the_order(errors, worst):
    rows = [row(error, data=0.01 + 0.1 * i) for i, error in enumerate(errors)]

    lines, passed = validate.report(rows, [])

    assert passed
    assert f"worst error {worst} %" in summary(lines)


def test_missing_table_fails_by_name():
    name = f"{DFXTP} hold_D_fall: no table written"

    lines, passed = validate.report([row(0.001)], [name])

    assert not passed
    assert f"FAIL {name}" in lines
    assert "1 tables missing" in summary(lines)


def test_skipped_table_is_printed_and_is_no_failure():
    name = f"{DFXTP} hold_D_fall: left out, measured 4.1 ps"

    lines, passed = validate.report([row(0.001)], [], [name])

    assert passed
    assert lines[0] == f"skip {name}"
    assert "1 skipped as pending, 0 failed" in summary(lines)


def test_point_without_a_clock_to_q_fails_by_name():
    lines, passed = validate.report([(point(), None, None, None)], [])

    assert not passed
    assert lines[0] == f"FAIL {point().name}: the re-simulation gave no clock-to-Q"


def test_nothing_checked_is_not_a_pass():
    _, passed = validate.report([], [])

    assert not passed


def test_written_points_of_the_case_library():
    points = validate.written_points(LIBRARY, DFXTP)

    assert len(points) == 2 * 2 * 2 * 3
    setup = points["setup", "D", "rise", 0.5, 0.01]
    assert setup.offset == pytest.approx(0.0077)
    assert setup.fraction == pytest.approx(0.05)
    hold = points["hold", "D", "fall", 0.01, 1.5]
    assert hold.offset == pytest.approx(-0.5470)
    assert hold.fraction == pytest.approx(0.10)
    assert points["setup", "D", "fall", 0.01, 0.5].offset == pytest.approx(0.3448)


@pytest.mark.parametrize("name, message", [
    ("validate_truncated.lib", "validate_truncated.lib"),
    ("validate_no_degrade.lib", f"{DFXTP} D setup: violation_delay_degrade_pct is missing"),
    ("validate_garbled_index.lib", f"{DFXTP} D setup rise_constraint: index"),
    ("no_such_library.lib", "no_such_library.lib"),
])
def test_garbled_library_fails(name, message):
    with pytest.raises(CharacterisationError, match=message):
        validate.written_points(CASES / name, DFXTP)


@pytest.mark.parametrize("name", ["validate_short_values.lib", "validate_word_value.lib"])
def test_garbled_values_fail_naming_the_cell(name):
    with pytest.raises(CharacterisationError, match=DFXTP):
        validate.written_points(CASES / name, DFXTP)


def test_library_without_the_cell_has_no_points():
    assert validate.written_points(LIBRARY, DFRTP) == {}


def test_library_without_the_cell_reports_every_table_missing(tmp_path):
    rows, missing, skipped = validate.check("hd", "tt_025C_1v80", LIBRARY, [DFRTP],
                                            run_folder=tmp_path)
    lines, passed = validate.report(rows, missing, skipped)

    assert rows == [] and skipped == []
    assert missing == [f"{DFRTP} {kind}_D_{sense}: no table written"
                       for kind in ("setup", "hold") for sense in ("rise", "fall")]
    assert not passed


def test_written_axes_without_the_shipped_points_fail(tmp_path):
    rows, missing, _ = validate.check("hd", "tt_025C_1v80", LIBRARY, [DFXTP], run_folder=tmp_path)

    assert rows == []
    assert len(missing) == 4
    assert all("lack the shipped points [1.5]" in name for name in missing)


REFINED = CASES / "unseen_library.lib"


def fake_records(monkeypatch, tmp_path):
    """Result files for the refined case library, and batch runs that echo exact figures."""
    folder = tmp_path / "results"
    monkeypatch.setattr(tables, "results_dir", lambda kit, corner, cell: folder)
    for table in validate.written_tables(REFINED, DFXTP):
        points = [{"clock_transition": x, "data_transition": y, "lead": 5.0, "estimate": 0.3}
                  for x in table.index_1 for y in table.index_2]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{table.arc}.json").write_text(json.dumps({"load": 0.0005, "points": points}))
    simulated = []

    def simulate(kit, corner, cell, runs, run_folder, constraint_step=None):
        simulated.append(runs)
        figures = {}
        for number, (point, deck, label) in enumerate(runs):
            figures[f"p{number}_{label}"] = 300e-12 * (1.05 if label == "pushed" else 1.0)
        return figures
    monkeypatch.setattr(validate, "simulate", simulate)
    return simulated


def test_points_come_from_the_written_axes(monkeypatch, tmp_path):
    simulated = fake_records(monkeypatch, tmp_path)

    rows, missing, skipped = validate.check("hd", "tt_025C_1v80", REFINED, [DFXTP],
                                            run_folder=tmp_path, jobs=2)

    assert missing == [] and skipped == []
    assert len(simulated) == 4
    assert len(rows) == 4 * 3 * 4
    assert {(point.clock_transition, point.data_transition) for point, *_ in rows} == \
        {(x, y) for x in (0.01, 0.5, 1.5) for y in (0.01, 0.2, 0.5, 1.5)}
    assert validate.report(rows, missing, skipped)[1]


def without_hold(tmp_path):
    text = REFINED.read_text()
    start = text.index('            timing () {\n                related_pin : "CLK";\n'
                       '                timing_type : "hold_rising";')
    end = text.index('        pin ("Q")')
    path = tmp_path / "no_hold.lib"
    path.write_text(text[:start] + "        }\n" + text[end:])
    return path


@pytest.mark.parametrize("rows_text, skipped_count", [
    ("twin-margin:arc:hd/tt_025C_1v80/{cell}/hold_D_rise measured 4.1 ps at the cap\n"
     "twin-margin:arc:hd/tt_025C_1v80/{cell}/hold_D_fall measured 3.9 ps at the cap\n", 2),
    ("twin-margin:arc:hd/ss_n55C_1v60/{cell}/hold_D_rise another corner\n"
     "twin-margin:arc:hd/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4/hold_D_rise another cell\n"
     "twin-margin:arc:hd/tt_025C_1v80/{cell}/hold_D_fall measured 3.9 ps at the cap\n", 1),
])
def test_absent_table_is_skipped_only_by_its_full_key(monkeypatch, tmp_path, rows_text,
                                                       skipped_count):
    fake_records(monkeypatch, tmp_path)
    pending_list = tmp_path / "pending"
    pending_list.write_text(rows_text.format(cell=DFXTP))

    rows, missing, skipped = validate.check("hd", "tt_025C_1v80", without_hold(tmp_path), [DFXTP],
                                            run_folder=tmp_path, pending_list=pending_list)

    assert len(skipped) == skipped_count
    assert len(missing) == 2 - skipped_count
    assert all("no table written" in name and "hold_D_rise" in name for name in missing)
    assert len(rows) == 2 * 12


def test_garbled_pending_list_fails(monkeypatch, tmp_path):
    fake_records(monkeypatch, tmp_path)
    pending_list = tmp_path / "pending"
    pending_list.write_text(f"twin-margin:arc:hd/{DFXTP}/hold_D_rise no corner in the key\n")

    with pytest.raises(CharacterisationError, match="is not twin-margin:arc:KIT/CORNER/CELL/ARC"):
        validate.check("hd", "tt_025C_1v80", without_hold(tmp_path), [DFXTP],
                       run_folder=tmp_path, pending_list=pending_list)


@pytest.mark.parametrize("errors, worst", [([0.001, -0.0042, 0.002], "0.420"),
                                           ([0.002, -0.0042, 0.001], "0.420"),
                                           ([-0.001, 0.0036, -0.003], "0.360")])
def test_short_report_gives_the_worst_error_of_each_table(tmp_path, errors, worst):
    rows = [row(error, data=0.01 + 0.1 * i) for i, error in enumerate(errors)]
    rows.append(row(0.0049, kind="hold"))
    out = tmp_path / "tt_025C_1v80.pushout.md"

    validate.write_summary(out, LIBRARY, "tt_025C_1v80", rows, [], [], True)

    text = out.read_text()
    assert f"| {DFXTP} | setup_D_rise | 3 | {worst} | pass |" in text
    assert f"| {DFXTP} | hold_D_rise | 1 | 0.490 | pass |" in text
    assert text.rstrip().endswith("Verdict: PASS")


def test_short_report_names_a_failing_table_and_a_point_without_figure(tmp_path):
    rows = [row(0.0051), (point(sense="fall"), None, None, None)]
    out = tmp_path / "a.md"

    validate.write_summary(out, LIBRARY, "tt_025C_1v80", rows, [f"{DFXTP} hold_D_rise: no table written"], [],
                           False)

    text = out.read_text()
    assert f"| {DFXTP} | setup_D_rise | 1 | 0.510 | FAIL |" in text
    assert f"| {DFXTP} | setup_D_fall | 1 | no figure | FAIL |" in text
    assert f"- FAIL {DFXTP} hold_D_rise: no table written" in text
    assert text.rstrip().endswith("Verdict: FAIL")


def test_only_the_arcs_asked_for_are_checked(monkeypatch, tmp_path):
    simulated = fake_records(monkeypatch, tmp_path)

    rows, missing, _ = validate.check("hd", "tt_025C_1v80", without_hold(tmp_path), [DFXTP],
                                      run_folder=tmp_path, arcs=["setup_D_fall", "hold_D_rise"])

    assert len(simulated) == 1
    assert {point.sense for point, *_ in rows} == {"fall"}
    assert missing == [f"{DFXTP} hold_D_rise: no table written"]


def test_corners_share_one_queue_hold_batches_first(monkeypatch, tmp_path):
    from twin_margin import cli
    batches = {"tt_025C_1v80": [("c", "setup_D_rise", [], []), ("c", "hold_D_fall", [], [])],
               "ss_n55C_1v60": [("c", "setup_D_fall", [], []), ("c", "hold_D_rise", [], [])]}
    monkeypatch.setattr(validate, "prepare", lambda kit, corner, library, cells, pending_list=None,
                        arcs=None, constraint_step=None: (batches[corner], [], []))
    queued, finished = [], {}
    monkeypatch.setattr(validate, "simulate_all", lambda kit, queue, jobs, run_folder=None,
                        constraint_step=None:
                        queued.extend(queue) or [f"{corner} {batch[1]}" for corner, batch in queue])
    monkeypatch.setattr(validate, "finish", lambda given, found:
                        finished.setdefault(tuple(batch[1] for batch in given), found) and [])
    monkeypatch.chdir(tmp_path)

    cli.main(["validate", "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
              "--corner", "ss_n55C_1v60"])

    assert [batch[1] for _, batch in queued][:2] == ["hold_D_fall", "hold_D_rise"]
    assert finished[("setup_D_rise", "hold_D_fall")] == ["tt_025C_1v80 setup_D_rise",
                                                         "tt_025C_1v80 hold_D_fall"]
    assert finished[("setup_D_fall", "hold_D_rise")] == ["ss_n55C_1v60 setup_D_fall",
                                                         "ss_n55C_1v60 hold_D_rise"]


@pytest.mark.parametrize("text, message", [
    ("[1, 2]", "not a JSON object"),
    ('{"points": 3}', "points are not a list of records"),
    ('{"points": [3]}', "points are not a list of records"),
    ('{"points": [{"clock_transition": 0.01}]}', "missing key 'data_transition'"),
    ('{"points": [{"clock_transition": "0.01", "data_transition": 0.01}]}', "not a finite number"),
    ('{"points": []}', "no search record"),
])
def test_garbled_search_record_fails_by_name(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    found = point()
    folder = tables.results_dir("hd", "tt_025C_1v80", DFXTP)
    folder.mkdir(parents=True)
    (folder / "setup_D_rise.json").write_text(text)
    with pytest.raises(CharacterisationError, match=message) as raised:
        validate.search_record("hd", "tt_025C_1v80", found)
    assert found.name in str(raised.value)


@pytest.mark.parametrize("corner, noted", [("ss_150C_1v60", True), ("ss_n55C_1v60", True),
                                           ("tt_025C_1v80", False)])
def test_short_report_of_an_extrapolated_corner_says_so(tmp_path, corner, noted):
    out = tmp_path / f"{corner}.pushout.md"

    validate.write_summary(out, LIBRARY, corner, [row(0.001)], [], [], True)

    note = f"The device models extrapolate at {corner}"
    assert (note in out.read_text()) == noted
    if noted:
        assert "qualified range of -40 C to 125 C" in out.read_text()


def test_short_report_of_a_garbled_corner_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="corner name"):
        validate.write_summary(tmp_path / "a.md", LIBRARY, "ss_hot", [row(0.001)], [], [], True)


def test_batch_of_two_side_states_sets_each_point_s_held_levels():
    from twin_margin import decks
    scan = "sky130_fd_sc_hd__sdfrtp_1"
    bench, description = tables.bench_for("hd", scan, "tt_025C_1v80", "extracted")
    runs = []
    for state in description.pin_states("SCE"):
        deck = decks.constraint_deck(bench, "setup", "SCE", "rise", 0.2e-9, 1e-9, 3e-10, 1e-11,
                                     1e-11, 5e-16, state)
        runs.append((Point(scan, "setup", "SCE", "rise", 0.01, 0.01, 0.2, 0.05), deck, "pushed"))
    text = validate.batch_deck("hd", "tt_025C_1v80", scan, runs)
    control = text.split(".control")[1].splitlines()
    first, second = (control.index(f"alter vside_{pin} = {level}") for pin, level in
                     (("d", "0"), ("d", "1.8")))
    assert first < second
    assert "alter vside_scd = 1.8" in control[:first + 3]
    assert "alter vside_scd = 0" in control[second - 2:]
    # the inverting state measures Q falling
    assert "fall=last" in [line for line in control if line.startswith("meas")][1]
