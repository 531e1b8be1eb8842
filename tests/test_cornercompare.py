import re

import pytest

from twin_margin import ROOT, CharacterisationError, cornercompare, corners
from twin_margin.cornercompare import Arc
from twin_margin.sources import paths

TT, COLD, HOT = "tt_025C_1v80", "ss_n55C_1v60", "ss_150C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
SETUP_RISE = ("setup_rising", "rise_constraint")
HOLD_RISE = ("hold_rising", "rise_constraint")
CELL_RISE = ("rising_edge", "cell_rise")
CLOCK = (0.01, 1.5)
DATA = (0.01, 0.5, 1.5)
# ns, clock by data or clock by load, every corner of a table different
TABLES = {
    SETUP_RISE: [[0.10, 0.12, 0.15], [0.20, 0.24, 0.30]],
    ("setup_rising", "fall_constraint"): [[0.11, 0.13, 0.16], [0.21, 0.25, 0.31]],
    HOLD_RISE: [[-0.02, -0.03, -0.05], [-0.01, -0.04, -0.08]],
    ("hold_rising", "fall_constraint"): [[0.03, 0.02, 0.01], [0.06, 0.05, 0.04]],
    CELL_RISE: [[0.30, 0.35, 0.40], [0.50, 0.55, 0.60]],
    ("rising_edge", "cell_fall"): [[0.31, 0.36, 0.41], [0.51, 0.56, 0.61]],
}


def table(name, rows, index_1=CLOCK, index_2=DATA):
    values = ", \\\n".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    return (f'{name} ("t") {{\n'
            f'index_1("{", ".join(map(str, index_1))}");\n'
            f'index_2("{", ".join(map(str, index_2))}");\n'
            f'values({values});\n}}\n')


def timing(timing_type, tables, axes):
    found = [(name, rows) for (kind, name), rows in tables.items() if kind == timing_type]
    return (f'timing () {{\nrelated_pin : "CLK";\ntiming_type : "{timing_type}";\n'
            + "".join(table(name, rows, *axes.get((timing_type, name), (CLOCK, DATA)))
                      for name, rows in found) + "}\n")


def cell_text(name, tables, axes):
    return (f'cell ("{name}") {{\n'
            f'pin ("D") {{\ndirection : "input";\n{timing("setup_rising", tables, axes)}'
            f'{timing("hold_rising", tables, axes)}}}\n'
            f'pin ("Q") {{\ndirection : "output";\n{timing("rising_edge", tables, axes)}}}\n}}\n')


def library(folder, corner, changed=None, cells=(CELL,), axes=None, dropped=()):
    tables = {**TABLES, **(changed or {})}
    tables = {key: rows for key, rows in tables.items() if key not in dropped}
    path = folder / f"sky130_fd_sc_hd__{corner}.lib"
    path.write_text(f'library ("sky130_fd_sc_hd__{corner}") {{\ntime_unit : "1ns";\n'
                    f'capacitive_load_unit(1.0000000000, "pf");\n'
                    + "".join(cell_text(cell, tables, axes or {}) for cell in cells) + "}\n")
    return path


def scaled(key, factor):
    return {key: [[value * factor for value in row] for row in TABLES[key]]}


def found(rows, key, end):
    arc = Arc({"setup_rising": "D", "hold_rising": "D"}.get(key[0], "Q"), *key)
    return next(row for row in rows if row.arc == arc and row.end == end)


# picks and ratios

@pytest.mark.parametrize("values, worst, best", [
    ({TT: 1.0, COLD: 2.0}, COLD, TT),
    ({TT: 2.0, COLD: 1.0}, TT, COLD),
    ({TT: 2.0, COLD: 1.0, HOT: 2.0}, f"{TT} and {HOT}", COLD),
])
def test_worst_is_the_largest_and_best_the_smallest(values, worst, best):
    assert cornercompare.extremes(values) == (worst, best)


@pytest.mark.parametrize("numerator, denominator, expected", [
    (5.0, 2.0, "2.50"), (-5.0, -2.0, "2.50"), (-5.0, 2.0, "sign changes"),
    (5.0, -2.0, "sign changes"), (5.0, 0.0, "sign changes")])
def test_ratio_or_sign_change(numerator, denominator, expected):
    assert cornercompare.ratio(numerator, denominator) == expected


def test_setup_corners_are_counted_with_ties_apart():
    arc = Arc("D", "setup_rising", "rise_constraint")
    rows = [cornercompare.Row(CELL, arc, "smallest", 0.01, 0.01, values) for values in
            ({TT: 1.0, COLD: 3.0}, {TT: 1.0, COLD: 2.0}, {TT: 2.0, COLD: 1.0},
             {TT: 2.0, COLD: 2.0})]

    assert cornercompare.corner_sentence("hd", rows, "setup", [TT, COLD]) == (
        f"In hd, {COLD} is the setup corner of 2 of the 4 setup rows, {TT} of 1 and "
        f"{TT} and {COLD} together of 1.")
    assert cornercompare.corner_sentence("hd", rows[:2], "setup", [TT, COLD]) == \
        f"In hd, {COLD} is the setup corner of all 2 setup rows."


# readings

def test_values_are_read_at_the_ends_of_their_axes(tmp_path):
    library(tmp_path, TT)
    library(tmp_path, COLD, {**scaled(SETUP_RISE, 2.5), **scaled(CELL_RISE, 1.5)})

    rows = cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])

    assert len(rows) == 6 * 2
    smallest, largest = found(rows, SETUP_RISE, "smallest"), found(rows, SETUP_RISE, "largest")
    assert (smallest.index_1, smallest.index_2) == (0.01, 0.01)
    assert smallest.values == pytest.approx({TT: 100.0, COLD: 250.0})
    assert (largest.index_1, largest.index_2) == (1.5, 1.5)
    assert largest.values == pytest.approx({TT: 300.0, COLD: 750.0})
    assert cornercompare.ratio(smallest.values[COLD], smallest.values[TT]) == "2.50"

    # clock-to-Q at the largest clock transition stays at the smallest load
    delay = found(rows, CELL_RISE, "largest")
    assert (delay.index_1, delay.index_2) == (1.5, 0.01)
    assert delay.values == pytest.approx({TT: 500.0, COLD: 750.0})
    assert cornercompare.ratio(delay.values[COLD], delay.values[TT]) == "1.50"


def test_a_hold_that_changes_sign_is_named(tmp_path):
    library(tmp_path, TT)
    library(tmp_path, COLD, {HOLD_RISE: [[0.01, -0.03, -0.05], [-0.01, -0.04, -0.09]]})

    rows = cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])
    text = cornercompare.rst({"hd": rows}, [TT, COLD], COLD, TT, "a test", [])

    assert [(row.arc.table, row.end) for row in cornercompare.sign_changes(rows)] == \
        [("rise_constraint", "smallest")]
    assert f"hold of D rise_constraint of {CELL} changes sign at the smallest slews" in text
    assert "at the largest slews" not in text
    assert f"hold of D fall_constraint of {CELL}" not in text
    assert "sign changes" in text


# failures

def test_a_missing_corner_names_its_file(tmp_path, capsys):
    library(tmp_path, TT)

    with pytest.raises(CharacterisationError, match=f"sky130_fd_sc_hd__{COLD}.lib"):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])
    assert cornercompare.main(["--kit", "hd", "--corner", TT, "--corner", COLD, "--ratio",
                               f"{COLD}/{TT}", "--library-dir", str(tmp_path), "--run", "test",
                               "--out", str(tmp_path / "out.rst")]) == 1
    assert f"sky130_fd_sc_hd__{COLD}.lib" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_a_cell_missing_at_one_corner_is_named(tmp_path):
    library(tmp_path, TT, cells=(CELL, "sky130_fd_sc_hd__dfrtp_4"))
    library(tmp_path, COLD)

    with pytest.raises(CharacterisationError, match=f"sky130_fd_sc_hd__dfrtp_4 .*{COLD}"):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])


def test_axis_ends_that_differ_name_the_table(tmp_path):
    library(tmp_path, TT)
    library(tmp_path, COLD, axes={SETUP_RISE: ((0.01, 1.4), DATA)})

    with pytest.raises(CharacterisationError, match="D setup_rising rise_constraint: axis ends"):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])


@pytest.mark.parametrize("changed, dropped, message", [
    ({SETUP_RISE: [[0.10, "abc", 0.15], [0.20, 0.24, 0.30]]}, (), "values are not numbers"),
    ({SETUP_RISE: [[0.10, 0.12, "inf"], [0.20, 0.24, 0.30]]}, (), "not finite"),
    ({SETUP_RISE: [[0.10, 0.12], [0.20, 0.24]]}, (), "not 2 rows of 3"),
    (None, [("setup_rising", "fall_constraint")], "fall_constraint: 0 tables"),
])
def test_a_garbled_library_names_file_and_group(tmp_path, changed, dropped, message):
    library(tmp_path, TT)
    path = library(tmp_path, COLD, changed, dropped=dropped)

    with pytest.raises(CharacterisationError) as error:
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD])
    assert str(path) in str(error.value)
    assert message in str(error.value)


# arcs left out

def left_out(path, names):
    text = path.read_text().replace(
        "{\ntime_unit", f'{{\ncomment : "twin-margin: a test. Arcs left out: {names}. '
                        f'The device models extrapolate";\ntime_unit', 1)
    path.write_text(text)


def test_an_arc_left_out_at_one_corner_has_no_worst_corner(tmp_path):
    library(tmp_path, TT)
    library(tmp_path, COLD, scaled(SETUP_RISE, 0.5))
    path = library(tmp_path, HOT, scaled(SETUP_RISE, 3.0),
                   dropped=[("setup_rising", "fall_constraint")])
    left_out(path, f"{CELL}/setup_D_fall, sky130_fd_sc_hd__dfrtp_4/hold_D_rise")

    rows = cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD, HOT])
    text = cornercompare.rst({"hd": rows}, [TT, COLD, HOT], HOT, COLD, "a test", [])

    fall = found(rows, ("setup_rising", "fall_constraint"), "largest")
    assert fall.values == pytest.approx({TT: 310.0, COLD: 310.0})
    assert found(rows, SETUP_RISE, "largest").values[HOT] == pytest.approx(900.0)
    assert f"setup_D_fall of {CELL} is left out of the {HOT} library" in text
    assert text.count("left out of the") == 1
    assert "     - left out\n     - left out\n     - undecided\n     - undecided\n" in text
    assert cornercompare.picks(fall, [TT, COLD, HOT]) == ("undecided", "undecided")
    assert cornercompare.picks(fall, [TT, COLD]) == (f"{TT} and {COLD}", f"{TT} and {COLD}")
    # the two setup rise rows count, the two setup fall rows do not
    assert f"In hd, {HOT} is the setup corner of all 2 setup rows." in text


def test_a_missing_table_that_the_comment_does_not_name_fails(tmp_path):
    library(tmp_path, TT)
    path = library(tmp_path, HOT, dropped=[("setup_rising", "fall_constraint")])
    left_out(path, f"{CELL}/setup_D_rise")

    with pytest.raises(CharacterisationError, match="fall_constraint: 0 tables"):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, HOT])


def test_a_garbled_list_of_left_out_arcs_fails(tmp_path):
    library(tmp_path, TT)
    path = library(tmp_path, HOT)
    left_out(path, "setup_D_fall")

    with pytest.raises(CharacterisationError, match="is not CELL/ARC"):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, HOT])


# cells not built at a corner

SCAN, FALLING = "sky130_fd_sc_hd__sdfrtp_1", "sky130_fd_sc_hd__dfrtn_1"


def unbuilt(tmp_path, listed):
    library(tmp_path, TT, cells=(CELL, SCAN, FALLING))
    library(tmp_path, COLD, cells=(CELL, SCAN, FALLING))
    library(tmp_path, HOT, {**scaled(SETUP_RISE, 3.0),
                            **scaled(("setup_rising", "fall_constraint"), 3.0)})
    path = tmp_path / "pending"
    path.write_text("".join(f"{key} not yet characterised\n" for key in listed))
    return path


def test_a_pending_cell_is_not_built_at_its_corner(tmp_path):
    pending = unbuilt(tmp_path, [cornercompare.present_key("hd", cell, HOT)
                                 for cell in (SCAN, FALLING)])

    rows = cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD, HOT], pending)
    text = cornercompare.rst({"hd": rows}, [TT, COLD, HOT], HOT, COLD, "a test", [])

    scan = [row for row in rows if row.cell == SCAN]
    assert len(scan) == 12
    assert all(set(row.values) == {TT, COLD} and row.unbuilt == (HOT,) for row in scan)
    assert cornercompare.picks(scan[0], [TT, COLD, HOT]) == ("undecided", "undecided")
    assert "     - not built\n     - not built\n     - undecided\n     - undecided\n" in text
    assert "left out" not in text
    assert (f"sdfrtp_1 and dfrtn_1 are not built at {HOT}, so their rows name no worst or "
            f"best corner.") in text
    # only the rows of dfxtp_1 count
    assert f"In hd, {HOT} is the setup corner of all 4 setup rows." in text
    assert f"{TT} and {COLD} and {HOT} together is the hold corner of all 4 hold rows." in text


@pytest.mark.parametrize("listed, pending, message", [
    ([(SCAN, HOT)], "pending", f"{FALLING} is not in .*{HOT}.* not on the pending list"),
    ([(SCAN, HOT), (FALLING, COLD)], "pending",
     f"{FALLING} is not in .*{HOT}.* not on the pending list"),
    ([(SCAN, HOT), (FALLING, HOT)], "missing", "cannot read the pending list .*missing"),
])
def test_an_absent_cell_without_its_pending_row_fails(tmp_path, listed, pending, message):
    unbuilt(tmp_path, [cornercompare.present_key("hd", cell, corner) for cell, corner in listed])

    with pytest.raises(CharacterisationError, match=message):
        cornercompare.rows_of_kit(tmp_path, "hd", [TT, COLD, HOT], tmp_path / pending)


# document

def test_extrapolated_corners_carry_their_note():
    text = cornercompare.rst({}, [TT, COLD, HOT], HOT, COLD, "a test", [])

    for corner in (COLD, HOT):
        assert corners.parse(corner).extrapolation_note in text
    assert f"extrapolate at {TT}" not in text


def test_the_committed_corners_give_a_row_per_cell_arc_and_slew_end(tmp_path):
    out = tmp_path / "corners.rst"
    arguments = ["--kit", "hd", "--kit", "hdll", "--corner", TT, "--corner", COLD,
                 "--ratio", f"{COLD}/{TT}", "--library-dir", str(ROOT / "lib"),
                 "--run", "make libs at commit aa60a59", "--out", str(out)]

    assert cornercompare.main(arguments) == 0

    text = out.read_text()
    assert text.startswith(f".. generated by {cornercompare.PROGRAM} (--kit hd ")
    assert text.splitlines()[0].endswith("); do not edit")
    for kit in ("hd", "hdll"):
        # a row stands for every group that either corner holds, so an arc that one corner
        # leaves out still has its row
        groups = set()
        for corner in (TT, COLD):
            library = (ROOT / "lib" / f"sky130_fd_sc_{kit}__{corner}.lib").read_text()
            for cell, body in re.findall(r'\n    cell \("(\w+)"\) \{(.*?)\n    \}', library,
                                         re.S):
                for pin, pin_body in re.findall(r'pin \("(\w+)"\) \{(.*?)\n        \}', body,
                                                re.S):
                    groups |= {(cell, pin, kind) for kind in re.findall(
                        r'timing_type : "((?:setup|hold)_(?:rising|falling)|'
                        r'(?:rising|falling)_edge)"', pin_body)}
        arcs = 2 * len(groups)
        table = text.split(f"of {kit} at the released corners")[1].split("\n\n")[1]
        rows = [re.split(r"\n\s+- ", row) for row in table.split("   * - ")[2:]]
        assert len(rows) == 2 * arcs
        assert len({(row[0], row[1], row[2].split(",")[0]) for row in rows}) == len(rows)
        assert all(len(row) == 3 + 2 + 1 + 2 for row in rows)


def test_the_comparison_is_no_characterisation_source():
    assert "twin_margin/cornercompare.py" not in paths()
