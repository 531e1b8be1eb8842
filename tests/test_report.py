import csv
import json
from pathlib import Path

import pytest

from twin_margin import ROOT, CharacterisationError
from twin_margin import bias, corners, liberty, report


@pytest.fixture(autouse=True)
def bias_case(monkeypatch):
    monkeypatch.setattr(liberty, "BIAS_FILE", ROOT / "tests" / "cases" / "bias.json")
    monkeypatch.setattr(bias, "SPREAD", {"hd": SPREAD_CASE, "hdll": SPREAD_CASE})


SPREAD_CASE = ROOT / "tests" / "cases" / "models_case.json"

TT = "tt_025C_1v80"
SS = "ss_n55C_1v60"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
CLOCK_AXIS = [0.01, 0.5, 1.5]
DATA_AXIS = [0.02, 0.6, 1.2]
ARCS = [(group, edge) for group in ("setup", "hold") for edge in ("rise", "fall")]
OFFSET = {("setup", "rise"): 0.0, ("setup", "fall"): 0.013, ("hold", "rise"): -0.151,
          ("hold", "fall"): -0.187}

# hand calculation at the smallest slews of setup D rise
HAND = {"pushout": 0.21, "pass_fail": 0.06, "nominal": 0.32, "pushout_clock_to_q": 0.344}
HAND_GAP_PS = "150.00"
HAND_GROWTH_PCT = "7.50"


def point(group, edge, clock, data):
    if (group, edge) == ("setup", "rise") and (clock, data) == (CLOCK_AXIS[0], DATA_AXIS[0]):
        return {"clock_transition": clock, "data_transition": data, **HAND, "lead": 1.0,
                "estimate": 0.3, "simulations": 12}
    offset = OFFSET[group, edge]
    pushout = offset + 0.1 + 0.07 * data - 0.03 * clock
    nominal = 0.27 + 0.16 * clock
    return {"clock_transition": clock, "data_transition": data,
            "pass_fail": pushout - 0.02 - 0.01 * data, "pushout": pushout, "nominal": nominal,
            "pushout_clock_to_q": nominal * (1.05 - 0.001 * clock), "lead": 1.0,
            "estimate": nominal, "simulations": 15}


def result(corner, group, edge, order=1, **extra):
    points = [point(group, edge, clock, data) for clock in CLOCK_AXIS for data in DATA_AXIS]
    return {"kit": "hd", "cell": DFXTP, "corner": corner, "netlist": "extracted", "models": "combined",
            "ngspice": "** ngspice-45", "kind": group, "pin": "D", "sense": edge,
            "related_pin": "CLK", "fraction": 0.05, "load": 0.0005, "index_1": CLOCK_AXIS,
            "index_2": DATA_AXIS, "points": points[::order], **extra}


def write_results(root, corner, order=1, **extra):
    folder = root / "hd" / corner / DFXTP
    folder.mkdir(parents=True)
    for group, edge in ARCS:
        (folder / f"{group}_D_{edge}.json").write_text(
            json.dumps(result(corner, group, edge, order, **extra)))
    return folder


def make(tmp_path, corner=TT, order=1, **extra):
    folder = write_results(tmp_path / "results", corner, order, **extra)
    return folder, tmp_path / "reports"


def run(tmp_path, corner=TT, command="make report"):
    md_path, csv_path = report.write("hd", corner, tmp_path / "results", tmp_path / "reports",
                                     command)
    return md_path.read_text().splitlines(), csv_path.read_text().splitlines()


def table_rows(lines):
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in lines if line.startswith("| D ")]


def csv_rows(lines):
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_gap_and_growth_match_the_hand_calculation(tmp_path):
    make(tmp_path)
    md, table = run(tmp_path)

    first = table_rows(md)[0]
    assert first[:6] == ["D", "setup", "rise", "none", "0.01", "0.02"]
    assert first[6:] == ["210.00", "60.00", HAND_GAP_PS, "344.00", HAND_GROWTH_PCT]

    row = csv_rows(table)[0]
    assert (row["cell"], row["group"], row["edge"]) == (DFXTP, "setup", "rise")
    assert row["gap_ps"] == HAND_GAP_PS
    assert row["growth_pct"] == HAND_GROWTH_PCT
    assert row["nominal_ps"] == "320.00"
    assert row["fraction"] == "0.05"


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_and_largest_slews_whatever_the_point_order(tmp_path, order):
    make(tmp_path, order=order)
    md, table = run(tmp_path)

    rows = table_rows(md)
    assert len(rows) == 2 * len(ARCS)
    for number, (group, edge) in enumerate(ARCS):
        smallest, largest = rows[2 * number], rows[2 * number + 1]
        assert smallest[1:3] == [group, edge]
        assert smallest[4:6] == ["0.01", "0.02"]
        assert largest[4:6] == ["1.5", "1.2"]
        expected = point(group, edge, 1.5, 1.2)
        assert largest[6] == f"{expected['pushout'] * 1000:.2f}"
        assert largest[7] == f"{expected['pass_fail'] * 1000:.2f}"

    assert len(csv_rows(table)) == len(ARCS) * len(CLOCK_AXIS) * len(DATA_AXIS)


def test_extrapolated_corner_opens_with_the_note(tmp_path):
    make(tmp_path, corner=SS)
    md, table = run(tmp_path, corner=SS)
    note = corners.parse(SS).extrapolation_note
    assert md[1] == note
    assert table[1] == f"# {note}"


def test_qualified_corner_has_no_note(tmp_path):
    make(tmp_path)
    md, table = run(tmp_path)
    assert md[1] == ""
    assert not any("extrapolate" in line for line in md + table)


def test_first_line_names_the_generator(tmp_path):
    make(tmp_path)
    md, table = run(tmp_path)
    assert md[0].startswith("<!-- generated by twin_margin/report.py (make report)")
    assert md[0].endswith("-->")
    assert table[0].startswith("# generated by twin_margin/report.py (make report)")


def test_run_is_named(tmp_path):
    make(tmp_path, commit="0123456789ab", command="twin-margin characterise --kit hd")
    md, table = run(tmp_path, command="python3 -m twin_margin.report --kit hd")
    text = "\n".join(md)
    assert "commit 0123456789ab, command `twin-margin characterise --kit hd`" in text
    assert "`python3 -m twin_margin.report --kit hd`" in text
    assert "# report command: python3 -m twin_margin.report --kit hd" in table


def test_older_files_say_commit_not_recorded(tmp_path):
    make(tmp_path)
    md, table = run(tmp_path)
    assert "Characterisation run: commit not recorded, command not recorded." in md
    assert "# characterisation run: commit not recorded, command not recorded" in table


def test_side_state_is_carried(tmp_path):
    make(tmp_path, side_state={"RESET_B": 1})
    md, table = run(tmp_path)
    assert {row[3] for row in table_rows(md)} == {"RESET_B high"}
    assert {row["side_state"] for row in csv_rows(table)} == {"RESET_B high"}


@pytest.mark.parametrize("state", ["RESET_B high", {"RESET_B": 2}, {}])
def test_garbled_side_state_fails(tmp_path, state):
    make(tmp_path, side_state=state)
    with pytest.raises(CharacterisationError, match="side_state"):
        run(tmp_path)


def test_missing_arc_is_listed_with_its_failed_note(tmp_path):
    folder, _ = make(tmp_path)
    (folder / "hold_D_fall.json").unlink()
    (folder / "hold_D_fall.failed").write_text("hold D fall: no passing offset within 2 ns\n")
    (folder / "setup_D_fall.json").unlink()
    md, table = run(tmp_path)

    start = md.index("Not characterised:")
    listed = md[start + 2:start + 4]
    assert listed == [
        "- setup_D_fall: no result file",
        "- hold_D_fall: search failed (hold_D_fall.failed: "
        "hold D fall: no passing offset within 2 ns)",
    ]
    assert {(row[1], row[2]) for row in table_rows(md)} == {("setup", "rise"), ("hold", "rise")}
    assert f"# not characterised: {DFXTP} hold_D_fall: search failed (hold_D_fall.failed: " \
           "hold D fall: no passing offset within 2 ns)" in table
    assert {row["edge"] for row in csv_rows(table) if row["group"] == "hold"} == {"rise"}


def test_result_beside_a_failed_note_fails(tmp_path):
    folder, _ = make(tmp_path)
    (folder / "setup_D_rise.failed").write_text("search failed\n")
    with pytest.raises(CharacterisationError, match="setup_D_rise.json and setup_D_rise.failed"):
        run(tmp_path)


def garble_point(key, value):
    def change(data):
        data["points"][4][key] = value
    return change


def drop_point_key(key):
    def change(data):
        del data["points"][4][key]
    return change


def set_field(key, value):
    def change(data):
        data[key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop_point_key("pushout"), "missing key 'pushout'"),
    (drop_point_key("pushout_clock_to_q"), "missing key 'pushout_clock_to_q'"),
    (set_field("points", None), "points is not a list"),
    (garble_point("pushout", float("nan")), "not a finite number"),
    (garble_point("pass_fail", float("inf")), "not a finite number"),
    (garble_point("nominal", "0.3"), "not a finite number"),
    (garble_point("nominal", 0.0), "clock-to-Q that is not positive"),
    (garble_point("clock_transition", 0.7), "not on the axis"),
    (garble_point("data_transition", 0.02), "given twice"),
    (lambda data: data["points"].pop(), "are missing"),
    (set_field("fraction", 1.0), "fraction 1.0 lies outside"),
    (set_field("fraction", 0.0), "fraction 0.0 lies outside"),
    (set_field("corner", SS), "corner is 'ss_n55C_1v60', expected 'tt_025C_1v80'"),
    (set_field("sense", "fall"), "sense is 'fall', expected 'rise'"),
    (set_field("index_1", [0.5, 0.01, 1.5]), "not strictly increasing"),
    (set_field("side_state", ""), "side_state"),
    (set_field("command", "make\nreport"), "command"),
])
def test_garbled_result_fails_naming_the_file(tmp_path, change, message):
    folder, _ = make(tmp_path)
    path = folder / "setup_D_rise.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(CharacterisationError, match=message) as caught:
        run(tmp_path)
    assert "setup_D_rise.json" in str(caught.value)


def test_bad_json_fails_naming_the_file(tmp_path):
    folder, _ = make(tmp_path)
    (folder / "hold_D_rise.json").write_text('{"kit": "hd", "points": [')
    with pytest.raises(CharacterisationError, match="hold_D_rise.json: cannot read results"):
        run(tmp_path)


def test_no_results_fail_naming_the_corner(tmp_path):
    make(tmp_path)
    with pytest.raises(CharacterisationError, match="no results of hd at ss_n55C_1v60"):
        run(tmp_path, corner=SS)


def test_unknown_kit_fails(tmp_path):
    make(tmp_path)
    with pytest.raises(CharacterisationError, match="nokit"):
        report.write("nokit", TT, tmp_path / "results", tmp_path / "reports", "make report")


def test_command_with_a_line_break_fails(tmp_path):
    make(tmp_path)
    with pytest.raises(CharacterisationError, match="line break"):
        run(tmp_path, command="make\nreport")


def reset_cell():
    from twin_margin import cells, kits
    return cells.read(kits.kit("hd"), "tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_4")


def test_delay_states_name_the_side_state_and_both_clock_states(tmp_path):
    (tmp_path / "delay_Q.json").write_text(json.dumps({"side_state": {"RESET_B": 1}}))
    figures = {state: {"cell_fall": [[0.3]], "fall_transition": [[0.1]]} for state in ("low", "high")}
    (tmp_path / "clear_RESET_B.json").write_text(json.dumps({"clock_figures": figures}))
    states = report.delay_states(reset_cell(), tmp_path)
    assert states[0] == "CLK to Q: RESET_B high, the only state in which the clock sets Q"
    assert states[1].endswith("an arc with the clock low and one with the clock high")


def test_delay_states_of_a_scan_cell_name_every_state_and_the_kept_ones(tmp_path):
    from twin_margin import cells, kits
    scan = cells.read(kits.kit("hd"), "tt_025C_1v80", "sky130_fd_sc_hd__sdfrtp_1")
    (tmp_path / "delay_Q.json").write_text(json.dumps({
        "side_state": {"RESET_B": 1}, "rise_state": [["D:SCD&!SCE", "SCD:D&SCE"]],
        "fall_state": [["SCD:D&SCE", "SCD:D&SCE"]]}))
    text = report.delay_states(scan, tmp_path)[0]
    assert text.startswith("CLK to Q: RESET_B high, the slowest of 4 states")
    assert "SCD switching in !D&SCE" in text
    assert text.endswith("kept: D:SCD&!SCE, SCD:D&SCE)")


def test_report_names_the_state_of_each_point_and_the_pick():
    arc = report.Arc("SCE", "setup", "rise", "RESET_B high", 0.05, "extracted", ("", ""),
                     [[report.Point(0.01, 0.01, 0.3, 0.2, 0.3, 0.315, "D&!SCD")]])
    assert arc.state_of(arc.smallest) == "RESET_B high; D&!SCD"


@pytest.mark.parametrize("pick", [{"states": ["a"], "alone": None, "points": [{}]},
                                  {"states": ["a", "b"], "alone": "c", "points": [{}]},
                                  {"states": ["a", "b"], "alone": None,
                                   "points": [{"clock_transition": 0.01, "data_transition": 0.01,
                                               "a": 0.1, "b": "x"}]}])
def test_garbled_side_state_pick_fails(pick):
    with pytest.raises(CharacterisationError, match="not a pick of states"):
        report._pick({"side_states": pick}, Path("case.json"))


@pytest.mark.parametrize("figures", [[["low"]], "high", {}, {"low": {"cell_fall": [[0.3]]}}])
def test_garbled_clock_figures_fail(tmp_path, figures):
    (tmp_path / "clear_RESET_B.json").write_text(json.dumps({"clock_figures": figures}))
    with pytest.raises(CharacterisationError, match="clock"):
        report.delay_states(reset_cell(), tmp_path)


def test_target_corner_report_gives_the_bias_of_the_nearest_shipped_corners(tmp_path):
    make(tmp_path, SS)
    text = "\n".join(run(tmp_path, SS)[0])

    assert "## Device models" in text
    assert "(test case run)" in text
    assert ("| table | ss_n40C_1v60 combined | ss_n40C_1v60 discrete | ss_100C_1v60 combined | "
            "ss_100C_1v60 discrete |") in text
    assert "| cell_rise | -8.3 | -2.8 | -11.2 | -3.7 |" in text
    assert "| hold | -0.5 | +5.0 | -3.4 | +4.1 |" in text
    assert "| preset |" not in text


def test_shipped_corner_report_gives_no_bias(tmp_path):
    make(tmp_path, TT)
    assert "## Device models" not in run(tmp_path, TT)[0]


def test_target_corner_report_gives_the_spread_of_the_model_sets(tmp_path):
    make(tmp_path, SS)
    lines = run(tmp_path, SS)[0]

    assert any("for sky130_fd_sc_hd__dfxtp_1, which a designer may carry" in line for line in lines)
    # discrete minus combined of the case, 212.3 less 200 ps
    assert "| setup rise | 0.01 | 200.00 | 212.30 | +12.30 |" in lines
    assert "| clock-to-Q fall | 1.5 | 1030.00 | 1042.30 | +12.30 |" in lines


def test_spread_with_the_sets_in_either_order(tmp_path):
    data = json.loads(SPREAD_CASE.read_text())
    data["points"].reverse()
    path = tmp_path / "models.json"
    path.write_text(json.dumps(data))
    assert "| hold fall | 1.5 | 339.00 | 351.30 | +12.30 |" in report.spread_lines("hd", SS, path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["points"].pop(0), "holds no discrete points at ss_n55C_1v60"),
    (lambda data: data["points"][1].update(corner="ss_n40C_1v60"), "no combined points"),
    (lambda data: data["points"][0]["constraints"]["hold_rise"].pop("largest"),
     "no constraints/hold_rise/largest"),
    (lambda data: data["points"][1]["clock_to_q"]["smallest"].update(cell_rise="fast"),
     "cell_rise is 'fast', not a number"),
    (lambda data: data["points"][0].update(cell="sky130_fd_sc_hd__dfrtp_4"), "two cells"),
])
def test_missing_or_garbled_spread_fails(tmp_path, change, message):
    data = json.loads(SPREAD_CASE.read_text())
    change(data)
    path = tmp_path / "models.json"
    path.write_text(json.dumps(data))
    with pytest.raises(CharacterisationError, match=message):
        report.spread_lines("hd", SS, path)


def test_missing_spread_file_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read the model spread"):
        report.spread_lines("hd", SS, tmp_path / "models.json")


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_committed_spread_serves_every_released_target_corner(kit):
    path = ROOT / "twin_margin" / f"models_{kit}.json"
    assert len([line for line in report.spread_lines(kit, SS, path) if line.startswith("| ")]) == 14


def test_cost_of_a_refined_table_is_the_sum_of_its_parts():
    from twin_margin import report
    runs = {"nominal": {"requested": 8, "simulated": 8, "served": 0, "retried": 0},
            "grid": {"requested": 700, "simulated": 690, "served": 10, "retried": 2}}
    data = {"runs": runs, "refinement": [{}],
            "probes": [{"passed": True, "measured": None, "brackets": 2},
                       {"passed": False, "measured": 0.2, "brackets": 1}]}

    cost = report.cost_of(data, Path("setup_D_rise.json"), 56)

    assert cost["goal"] == 12 * 56 + 2 * 3 + 4 * 1 + 8
    assert report.simulated(cost, "grid") == 690 and report.simulated(cost, "probes") == 0


@pytest.mark.parametrize("runs", [{"grid": {"simulated": 3}}, {"grid": [1, 2]},
                                  {"grid": {"requested": 1, "simulated": -1, "served": 0,
                                            "retried": 0}}, "many"])
def test_garbled_runs_fail(runs):
    from twin_margin import report
    with pytest.raises(CharacterisationError, match="not counts of each part"):
        report.cost_of({"runs": runs}, Path("setup_D_rise.json"), 9)
