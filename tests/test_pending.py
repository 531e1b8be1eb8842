import pytest

from twin_margin import CharacterisationError, pending

CELL = "sky130_fd_sc_hdll__dfstp_2"


def test_project_list_reads():
    rows = pending.rows()

    assert rows
    assert not any("unseen" in key for key in rows)


def test_arc_is_matched_by_its_full_key_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"twin-margin:arc:hdll/tt_025C_1v80/{CELL}/preset_SET_B ngspice stops\n"
                    "twin-margin:arc:hd/ss_n55C_1v60/sky130_fd_sc_hd__dfstp_2/preset_SET_B other\n")

    assert pending.arc_reason("hdll", "tt_025C_1v80", CELL, "preset_SET_B", path) == "ngspice stops"
    assert pending.arc_reason("hdll", "ss_n55C_1v60", CELL, "preset_SET_B", path) is None
    assert pending.arc_reason("hd", "tt_025C_1v80", "sky130_fd_sc_hd__dfstp_2", "preset_SET_B",
                              path) is None
    assert pending.arc_reason("hdll", "tt_025C_1v80", CELL, "preset", path) is None


@pytest.mark.parametrize("text, message", [
    ("twin-margin:arc:hdll/tt_025C_1v80/x/preset_SET_B\n", "has no reason"),
    ("twin-margin:arc:hdll/x/preset_SET_B a reason\n", "is not twin-margin:arc:KIT/CORNER/CELL/ARC"),
    ("twin-margin:kit-criterion:hd/tt_025C_1v80/setup_D_rise 16 %\n",
     "is not twin-margin:kit-criterion:KIT/CORNER/CELL/ARC"),
    ("a:b one\na:b two\n", "given twice"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)

    with pytest.raises(CharacterisationError, match=message):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="cannot read the pending list"):
        pending.rows(tmp_path / "pending")


def test_kit_criterion_row_excuses_no_failed_arc(tmp_path):
    path = tmp_path / "pending"
    key = pending.kit_criterion_key("hdll", "tt_025C_1v80", CELL, "setup_D_rise")
    path.write_text(f"{key} setup lies 16 % from the kit at the median\n")

    assert key == f"twin-margin:kit-criterion:hdll/tt_025C_1v80/{CELL}/setup_D_rise"
    assert pending.rows(path) == {key: "setup lies 16 % from the kit at the median"}
    assert pending.arc_reason("hdll", "tt_025C_1v80", CELL, "setup_D_rise", path) is None


def test_withheld_arcs_are_those_of_the_full_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"twin-margin:arc:hdll/ss_150C_1v60/{CELL}/setup_D_fall unseen -3.45 ps\n"
                    f"twin-margin:arc:hdll/ss_150C_1v60/{CELL}x/hold_D_fall other cell\n"
                    f"twin-margin:arc:hdll/ss_n55C_1v60/{CELL}/hold_D_rise other corner\n"
                    f"twin-margin:arc:hd/ss_150C_1v60/{CELL}/hold_D_rise other kit\n"
                    f"twin-margin:kit-criterion:hdll/ss_150C_1v60/{CELL}/hold_D_fall 12 %\n")
    listed = pending.rows(path)

    assert pending.withheld(listed, "hdll", "ss_150C_1v60", CELL) == ["setup_D_fall"]
    assert pending.withheld(listed, "hdll", "tt_025C_1v80", CELL) == []
