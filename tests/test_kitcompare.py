import json

import pytest

from twin_margin import ROOT, CharacterisationError
from twin_margin import kitcompare
from twin_margin.kitcompare import Row, bias_sentence, error, nearest, read, summary, write_bias

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
HD = ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95", "tt_100C_1v80",
      "tt_025C_1v80"]
HDLL = ["ss_n40C_1v44", "ff_100C_1v95", "tt_025C_1v80"]

# hand calculation: +10 %, -20 % and +10 %, so the median absolute error is 10 % and the bias
# +10 %; swapping own and kit gives 11.1 % and -9.1 %
HAND = [f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 0,110,100",
        f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 1,80,100",
        f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 2,-45,-50"]
DELAY = [f"{DFRTP},CLK-Q,rising_edge,cell_rise,0 0,95,100",
         f"{DFRTP},CLK-Q,rising_edge,cell_rise,0 1,300,250",
         f"{DFRTP},RESET_B-Q@CLK,clear,cell_fall,0 0,120,100"]


def write(folder, lines, name="reference.tt_025C_1v80.csv"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def row(own, kit, cell=DFXTP, index="0 0"):
    return Row(cell, "CLK-D", "hold_rising", "fall_constraint", index, own, kit)


@pytest.mark.parametrize("lines, message", [
    (["cell,arc,timing_type,table,index,own_ps", f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 0,1"],
     "line 1: no column kit_ps"),
    ([HEADER, HAND[0], f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 1,abc,100"],
     "line 3: own_ps 'abc' is not a finite number"),
    ([HEADER, f"{DFXTP},CLK-D,setup_rising,rise_constraint,0 1,80,inf"], "line 2: kit_ps 'inf'"),
    ([HEADER, f"{DFXTP},CLK-D,hold_rising,rise_constraint,0 1,80,0"], "line 2: kit_ps is 0"),
    ([HEADER], "line 2: no data row"),
    ([], "line 1: no header"),
    ([HEADER, f"{DFXTP},CLK-D,recovery_rising,rise_constraint,0 1,80,100"],
     "line 2: unknown timing_type 'recovery_rising'"),
    ([HEADER, f"{DFXTP},CLK-D,setup_rising,rise_slew,0 1,80,100"], "line 2: unknown table 'rise_slew'"),
])
def test_bad_csv_raises(tmp_path, lines, message):
    path = write(tmp_path, lines) if lines else tmp_path / "empty.csv"
    path.touch()
    with pytest.raises(CharacterisationError, match=f"{path.name}.*{message}"):
        read(path)


def test_missing_csv_raises(tmp_path):
    with pytest.raises(CharacterisationError, match="reference.ss_n40C_1v60.csv"):
        read(tmp_path / "reference.ss_n40C_1v60.csv")


@pytest.mark.parametrize("timing_type, table, kind", [
    ("rising_edge", "cell_rise", "cell_rise"),
    ("falling_edge", "fall_transition", "fall_transition"),
    ("clear", "cell_fall", "clear"),
    ("preset", "rise_transition", "preset"),
    ("setup_falling", "fall_constraint", "setup"),
    ("hold_rising", "rise_constraint", "hold"),
])
def test_table_type(timing_type, table, kind):
    assert kitcompare.table_type(timing_type, table) == kind


def test_hand_calculation(tmp_path):
    rows = read(write(tmp_path, [HEADER, *HAND]))
    assert [error(found) for found in rows] == pytest.approx([10, -20, 10], abs=1e-9)
    group = summary(rows)[kitcompare.POOLED, "setup"]
    assert group.count == 3
    assert group.error == pytest.approx(10, abs=1e-9)
    assert group.bias == pytest.approx(10, abs=1e-9)
    assert group.worst.index == "0 1"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_either_order(order):
    rows = [row(105, 100, index="0 0"), row(70, 100, index="0 1"), row(120, 100, index="0 2")][::order]
    assert summary(rows)[kitcompare.POOLED, "hold"].worst.index == "0 1"


def test_worst_tie_goes_to_the_first_row():
    rows = [row(80, 100, index="0 0"), row(120, 100, index="0 1")]
    assert summary(rows)[kitcompare.POOLED, "hold"].worst.index == "0 0"
    assert summary(rows[::-1])[kitcompare.POOLED, "hold"].worst.index == "0 1"


@pytest.mark.parametrize("owns, median_error, bias", [
    ([110, 80, 130], 20, 10),
    ([110, 80, 130, 140], 25, 20),
])
def test_median_odd_and_even(owns, median_error, bias):
    group = summary([row(own, 100) for own in owns])[kitcompare.POOLED, "hold"]
    assert (group.count, group.error, group.bias) == (len(owns), pytest.approx(median_error),
                                                      pytest.approx(bias))


def test_groups_by_cell_and_pooled():
    rows = [row(110, 100), row(130, 100, cell=DFRTP), row(90, 100)]
    groups = summary(rows, key=lambda found: found.cell)
    assert list(groups) == [(kitcompare.POOLED, "hold"), (DFRTP, "hold"), (DFXTP, "hold")]
    assert groups[DFXTP, "hold"].bias == pytest.approx(0)
    assert groups[kitcompare.POOLED, "hold"].bias == pytest.approx(10)


@pytest.mark.parametrize("studied, target, chosen", [
    (HD, "ss_n55C_1v60", ["ss_n40C_1v60", "ss_100C_1v60"]),
    (HD, "ss_150C_1v60", ["ss_n40C_1v60", "ss_100C_1v60"]),
    (HD, "ff_n55C_1v95", ["ff_n40C_1v95", "ff_100C_1v95"]),
    (HD, "tt_n55C_1v80", ["tt_025C_1v80", "tt_100C_1v80"]),
    (HDLL, "ss_n55C_1v60", ["ss_n40C_1v44"]),
    (["ss_n40C_1v44", "ss_n40C_1v60"], "ss_n55C_1v51", ["ss_n40C_1v44"]),
    (["ss_n40C_1v44", "ss_n40C_1v60"], "ss_n55C_1v52", ["ss_n40C_1v44"]),
    (["ss_n40C_1v60", "ss_n40C_1v44"], "ss_n55C_1v52", ["ss_n40C_1v44"]),
    (["ss_n40C_1v44", "ss_n40C_1v60"], "ss_n55C_1v53", ["ss_n40C_1v60"]),
])
def test_nearest(studied, target, chosen):
    assert nearest(studied, target) == chosen


def test_nearest_without_the_process_raises():
    with pytest.raises(CharacterisationError, match="sf_n55C_1v60"):
        nearest(HD, "sf_n55C_1v60")


def bias_file(tmp_path):
    found = {}
    for models, shift in (("combined", 0), ("discrete", 10)):
        for corner in HDLL:
            folder = tmp_path / models
            own = 110 + shift if corner.startswith("ss") else 100
            write(folder, [HEADER, *DELAY, f"{DFXTP},CLK-D,hold_rising,fall_constraint,0 0,{own},100"],
                  f"reference.{corner}.csv")
        found["hdll", models] = tmp_path / models
    return write_bias(found, tmp_path / "bias.json", "make study at commit 45cf406")


def test_bias_file_layout(tmp_path):
    data = json.loads(bias_file(tmp_path).read_text())
    assert list(data) == ["generated_by", "run", "bias", "error"]
    assert data["bias"]["hdll"]["ss_n40C_1v44"] == {
        "combined": {"cell_rise": 7.5, "clear": 20.0, "hold": 10.0},
        "discrete": {"cell_rise": 7.5, "clear": 20.0, "hold": 20.0}}
    assert data["error"]["hdll"]["tt_025C_1v80"]["combined"]["cell_rise"] == 12.5


def test_bias_sentence(tmp_path):
    path = bias_file(tmp_path)
    assert bias_sentence(path, "hdll", "ss_n55C_1v60") == (
        "Bias of the combined device models against the kit at the nearest shipped corner, "
        "median signed error of ss_n40C_1v44 (make study at commit 45cf406): cell_rise +7.5 %, "
        "clear +20.0 %, hold +10.0 %")
    with pytest.raises(CharacterisationError, match="fs_n55C_1v60"):
        bias_sentence(path, "hdll", "fs_n55C_1v60")


def test_garbled_bias_file_raises(tmp_path):
    path = bias_file(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(CharacterisationError, match="bias.json"):
        bias_sentence(path, "hdll", "ss_n55C_1v60")


def test_missing_folder_exits_2(tmp_path, capsys):
    assert kitcompare.main(["bias", "--kit", "hd", "--combined", str(tmp_path / "none"),
                            "--discrete", str(tmp_path / "none"), "--run", "make study",
                            "--out", str(tmp_path / "bias.json")]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


# constraints of both criteria

def constraint_row(own, kit, timing_type="setup_rising", table="rise_constraint", cell=DFXTP,
                   arc="CLK-D"):
    return Row(cell, arc, timing_type, table, "0 0", own, kit)


@pytest.mark.parametrize("timing_type, table, arc, name", [
    ("setup_rising", "rise_constraint", "CLK-D", "setup_D_rise"),
    ("hold_rising", "fall_constraint", "CLK-D@RESET_B", "hold_D_fall"),
    ("setup_falling", "fall_constraint", "CLK_N-D@RESET_B", "setup_D_fall"),
])
def test_arc_name(timing_type, table, arc, name):
    assert kitcompare.arc_name(constraint_row(1, 1, timing_type, table, arc=arc)) == name


def test_arc_name_of_a_delay_raises():
    with pytest.raises(CharacterisationError, match="is no constraint"):
        kitcompare.arc_name(Row(DFXTP, "CLK-Q", "rising_edge", "cell_rise", "0 0", 1, 1))


@pytest.mark.parametrize("own, missed", [(110.0, False), (110.01, True), (89.99, True),
                                         (90.0, False)])
def test_miss_just_past_the_bound(own, missed):
    rows = [constraint_row(own, 100.0), constraint_row(100.0, 100.0, "hold_rising")]
    found = kitcompare.misses(rows)
    assert [(cell, arc) for cell, arc, _ in found] == ([(DFXTP, "setup_D_rise")] if missed else [])


@pytest.mark.parametrize("order", [1, -1])
def test_misses_worst_first_in_either_order(order):
    rows = [constraint_row(130.0, 100.0, "hold_rising", "fall_constraint"),
            constraint_row(120.0, 100.0)][::order]
    assert [arc for _, arc, _ in kitcompare.misses(rows)] == ["hold_D_fall", "setup_D_rise"]


def test_setup_and_hold_apart():
    rows = [constraint_row(110.0, 100.0), constraint_row(130.0, 100.0, "hold_rising"),
            Row(DFXTP, "CLK-Q", "rising_edge", "cell_rise", "0 0", 500.0, 100.0)]
    found = kitcompare.constraint_medians(rows)[kitcompare.POOLED]
    assert set(found) == {"setup", "hold"}
    assert (found["setup"].error, found["hold"].error) == pytest.approx((10.0, 30.0))


def test_constraint_tables_need_the_same_corners(tmp_path):
    written, kit = tmp_path / "written", tmp_path / "kit"
    write(written, [HEADER, *HAND])
    write(written, [HEADER, *HAND], "reference.ss_n40C_1v60.csv")
    write(kit, [HEADER, *HAND])
    with pytest.raises(CharacterisationError, match="not compared at the same corners"):
        kitcompare.constraint_tables({"written": {("hd", "combined"): written},
                                      "kit": {("hd", "combined"): kit}}, tmp_path / "out.rst", "x")


def test_constraint_tables(tmp_path):
    written, kit = tmp_path / "written", tmp_path / "kit"
    write(written, [HEADER, *HAND])
    write(kit, [HEADER, HAND[0], f"{DFXTP},CLK-D,hold_rising,fall_constraint,0 0,-60,-50"])
    out = kitcompare.constraint_tables({"written": {("hd", "combined"): written},
                                        "kit": {("hd", "combined"): kit}}, tmp_path / "out.rst",
                                       "make study at commit x")
    text = out.read_text()
    assert "     - 10.0 / +10.0\n     - 10.0 / +10.0\n     - n/a\n     - 20.0 / -20.0" in text
    assert "     - dfxtp_1\n     - hold_D_fall\n     - 20.0\n     - -20.0" in text


def test_bias_command_writes_the_released_model_set_alone(tmp_path):
    configuration = tmp_path / "study_hd.toml"
    configuration.write_text('[[corner]]\nname = "tt_025C_1v80"\n')
    for models in ("combined", "discrete"):
        write(tmp_path / models, [HEADER, *HAND])
    out = tmp_path / "bias.json"

    assert kitcompare.main(["bias", "--kit", "hd", "--combined", str(tmp_path / "combined"),
                            "--discrete", str(tmp_path / "discrete"), "--configuration",
                            str(configuration), "--run", "make study", "--out", str(out)]) == 0
    data = json.loads(out.read_text())
    assert data["bias"] == {"hd": {"tt_025C_1v80": {"combined": {"setup": 10.0}}}}


def test_clock_rows_by_hand():
    rows = [Row(DFXTP, "CLK-D", "setup_rising", "rise_constraint", index, own, kit)
            for index, own, kit in (("0 0", 60, 50), ("0 1", 170, 165), ("1 0", 0, -18),
                                    ("1 1", 98, 84), ("1 2", 154, 148))]
    # row 0: +10 and +5 ps; row 1: +18, +14 and +6 ps
    assert kitcompare.clock_rows(rows) == [7.5, 14.0]


def test_clock_rows_with_a_garbled_index_fail():
    with pytest.raises(CharacterisationError, match="is not two positions"):
        kitcompare.clock_rows([Row(DFXTP, "CLK-D", "setup_rising", "rise_constraint", "x", 1, 1)])


# spread of the model sets

SPREAD_CASE = ROOT / "tests" / "cases" / "models_case.json"


@pytest.mark.parametrize("order", [1, -1])
def test_spread_sentence_gives_least_and_greatest(tmp_path, order):
    data = json.loads(SPREAD_CASE.read_text())
    discrete = next(point for point in data["points"] if point["models"] == "discrete")
    # hold rise at the smallest slews 5 ps below combined, hold fall at the largest 30 ps above
    discrete["constraints"]["hold_rise"]["smallest"]["pushout"] = 0.2 + 0.011 * 2 - 0.005
    discrete["constraints"]["hold_fall"]["largest"]["pushout"] = 0.2 + 0.1 + 0.013 * 3 + 0.030
    data["points"] = data["points"][::order]
    path = tmp_path / "models.json"
    path.write_text(json.dumps(data))

    sentence = kitcompare.spread_sentence("hd", "ss_n55C_1v60", path)
    assert "setup +12.3 to +12.3 ps, hold -5.0 to +30.0 ps, clock-to-Q +12.3 to +12.3 ps" in sentence


def test_spread_of_a_kit_without_a_file_fails():
    with pytest.raises(CharacterisationError, match="no model spread of kit nokit"):
        kitcompare.spread("nokit", "ss_n55C_1v60")
