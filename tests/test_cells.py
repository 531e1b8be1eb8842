import re
import pytest
from liberty.parser import parse_liberty

from twin_margin import ROOT, CharacterisationError
from twin_margin import cells, kits

SMALL_FLOP = """library ("small") {
    cell ("small_flop") {
        area : 5.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                }
            }
        }
    }
}
"""


def small(text: str = SMALL_FLOP):
    return parse_liberty(text).get_group("cell")


def shipped(kit_name: str, cell: str) -> cells.Cell:
    return cells.read(kits.kit(kit_name), "tt_025C_1v80", cell)


# shipped cells

def test_dfxtp_1():
    cell = shipped("hd", "dfxtp_1")
    assert cell.name == "sky130_fd_sc_hd__dfxtp_1"
    assert cell.area == pytest.approx(20.0192)
    assert cell.pins == {"CLK": "input", "D": "input", "Q": "output"}
    assert (cell.clock, cell.edge) == ("CLK", "rising")
    assert cell.constrained == ["D"]
    assert cell.clear is None
    assert cell.preset is None
    assert cell.functions == {"Q": "IQ"}
    assert cell.ff["next_state"] == "D"


def test_dfxtp_1_axes():
    cell = shipped("hd", "dfxtp_1")
    transitions, loads = cell.delay_axes("Q")
    assert len(transitions) == 7
    assert len(loads) == 7
    assert transitions[0] == 0.01
    assert loads[0] == 0.0005
    for check in ("setup", "hold"):
        assert cell.constraint_axes("D", check) == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


def test_dfrtp_4_clear():
    cell = shipped("hd", "dfrtp_4")
    assert cell.clear == "!RESET_B"
    assert cell.preset is None
    assert cell.constrained == ["D"]


def test_dfstp_2_preset():
    cell = shipped("hd", "dfstp_2")
    assert cell.clear is None
    assert cell.preset == "!SET_B"


def test_dfrtn_1_falling():
    cell = shipped("hd", "dfrtn_1")
    assert (cell.clock, cell.edge) == ("CLK_N", "falling")
    assert cell.constraint_axes("D", "hold") == ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


@pytest.mark.parametrize("cell", ["sdfrtp_1", "sdfxtp_1"])
def test_scan_cells_are_built(cell):
    described = shipped("hd", cell)
    assert described.constrained == ["D", "SCD", "SCE"]
    assert [state.name for state in described.pin_states("SCE")] == ["!D&SCD", "D&!SCD"]


def test_enable_cell_refused_by_its_state():
    with pytest.raises(CharacterisationError, match="edfxtp_1: ff next_state .* names the state IQ"):
        shipped("hd", "edfxtp_1")


def test_hdll_split_delay_groups():
    cell = shipped("hdll", "dfrtp_4")
    transitions, loads = cell.delay_axes("Q")
    assert (len(transitions), len(loads)) == (7, 7)
    assert cell.clear == "!RESET_B"


@pytest.mark.parametrize("kit_name, cell", [("hd", "dfxtp_1"), ("hd", "dfrtp_4"),
                                            ("hdll", "dfrtp_4")])
def test_plain_flops_pass_the_next_state_check(kit_name, cell):
    assert shipped(kit_name, cell).constrained == ["D"]


def test_ff_round_trip():
    ff = shipped("hd", "dfrtp_4").ff
    text = str(ff)
    assert 'clocked_on : "CLK";' in text
    again = parse_liberty(f'library ("copy") {{\ncell ("copy") {{\n{text}\n}}\n}}\n').get_group("cell").get_group("ff")
    assert again.args == ff.args
    assert [(item.name, item.value) for item in again.attributes] == [
        (item.name, item.value) for item in ff.attributes
    ]


# small cells

def test_small_flop():
    cell = cells.describe(small(), "small_flop")
    assert cell.constrained == ["D"]
    assert cell.delay_axes("Q") == ([0.01, 0.1], [0.0005, 0.01])


def test_missing_ff():
    text = SMALL_FLOP.replace('ff ("IQ", "IQ_N")', 'latch ("IQ", "IQ_N")')
    with pytest.raises(CharacterisationError, match="small_flop.*ff group"):
        cells.describe(small(text), "small_flop")


def test_missing_hold_group():
    cell = cells.describe(small(), "small_flop")
    with pytest.raises(CharacterisationError, match="small_flop.*hold.*D"):
        cell.constraint_axes("D", "hold")


def test_missing_delay_group():
    cell = cells.describe(small(), "small_flop")
    with pytest.raises(CharacterisationError, match="small_flop.*clock-to-output.*D"):
        cell.delay_axes("D")


def test_wrong_cell_name():
    with pytest.raises(CharacterisationError, match="other_flop"):
        cells.describe(small(), "other_flop")


def test_clock_not_a_pin():
    text = SMALL_FLOP.replace('clocked_on : "CLK";', 'clocked_on : "CLK&EN";')
    with pytest.raises(CharacterisationError, match="small_flop.*CLK&EN"):
        cells.describe(small(text), "small_flop")


def test_missing_clocked_on():
    text = SMALL_FLOP.replace('clocked_on : "CLK";', "")
    with pytest.raises(CharacterisationError, match="small_flop ff.*clocked_on"):
        cells.describe(small(text), "small_flop")


def test_missing_direction():
    text = SMALL_FLOP.replace('direction : "output";', "")
    with pytest.raises(CharacterisationError, match="small_flop pin Q.*direction"):
        cells.describe(small(text), "small_flop")


def test_missing_function():
    text = SMALL_FLOP.replace('function : "IQ";', "")
    with pytest.raises(CharacterisationError, match="small_flop pin Q.*function"):
        cells.describe(small(text), "small_flop")


def test_missing_index():
    text = SMALL_FLOP.replace('index_2 ("0.0005, 0.01");', "")
    with pytest.raises(CharacterisationError, match="small_flop pin Q clock-to-output cell_rise.*index_2"):
        cells.describe(small(text), "small_flop")


def test_garbled_index():
    text = SMALL_FLOP.replace('index_2 ("0.0005, 0.01");', 'index_2 ("0.0005, load");')
    with pytest.raises(CharacterisationError, match="small_flop pin Q clock-to-output cell_rise"):
        cells.describe(small(text), "small_flop")


@pytest.mark.parametrize("rise, fall", [
    ("0.01, 0.5, 1.5", "0.01, 0.6, 1.5"),
    ("0.01, 0.6, 1.5", "0.01, 0.5, 1.5"),
])
def test_axes_disagree(rise, fall):
    text = SMALL_FLOP.replace(
        'rise_constraint ("vio_3_3_1") {\n                    index_1 ("0.01, 0.5, 1.5");',
        f'rise_constraint ("vio_3_3_1") {{\n                    index_1 ("{rise}");',
    ).replace(
        'fall_constraint ("vio_3_3_1") {\n                    index_1 ("0.01, 0.5, 1.5");',
        f'fall_constraint ("vio_3_3_1") {{\n                    index_1 ("{fall}");',
    )
    with pytest.raises(CharacterisationError, match="small_flop pin D setup.*differ"):
        cells.describe(small(text), "small_flop")


def test_area_not_a_number():
    text = SMALL_FLOP.replace("area : 5.0;", 'area : "wide";')
    with pytest.raises(CharacterisationError, match="small_flop.*area"):
        cells.describe(small(text), "small_flop")


# side states and asynchronous arcs

SMALL_RESET = """library ("small") {
    cell ("small_reset") {
        area : 6.0;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                when : "!CLK";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0005, 0.02");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                when : "CLK";
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0005, 0.02");
                }
            }
        }
    }
}
"""


def reset(text: str = SMALL_RESET) -> cells.Cell:
    return cells.describe(parse_liberty(text).get_group("cell"), "small_reset")


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_dfrtp_4_side_state(kit_name):
    cell = shipped(kit_name, "dfrtp_4")
    assert cell.side_state == {"RESET_B": 1}
    assert list(cell.async_tables) == ["RESET_B"]
    arc = cell.async_tables["RESET_B"]
    assert (arc["kind"], arc["output"]) == ("clear", "Q")
    transitions, loads = arc["axes"]
    assert (len(transitions), len(loads)) == (7, 7)
    assert transitions[0] == 0.01
    assert arc["axes"] == cell.delay_axes("Q")


@pytest.mark.parametrize("kit_name", ["hd", "hdll"])
def test_dfstp_2_side_state(kit_name):
    cell = shipped(kit_name, "dfstp_2")
    assert cell.side_state == {"SET_B": 1}
    arc = cell.async_tables["SET_B"]
    assert (arc["kind"], arc["output"]) == ("preset", "Q")
    assert [len(axis) for axis in arc["axes"]] == [7, 7]
    assert list(cell.async_tables) == ["SET_B"]


def test_dfxtp_1_no_side_state():
    cell = shipped("hd", "dfxtp_1")
    assert cell.side_state == {}
    assert cell.async_tables == {}


def test_small_reset():
    cell = reset()
    assert cell.side_state == {"RESET_B": 1}
    assert cell.async_tables == {
        "RESET_B": {"kind": "clear", "output": "Q", "axes": ([0.01, 0.2], [0.0005, 0.02])},
    }
    assert cell.delay_axes("Q") == ([0.01, 0.1], [0.0005, 0.01])


def test_active_high_clear():
    text = SMALL_RESET.replace('clear : "!RESET_B";', 'clear : "RESET_B";')
    assert reset(text).side_state == {"RESET_B": 0}


def test_preset_on_its_own_pin():
    text = (SMALL_RESET.replace('clear : "!RESET_B";', 'preset : "!SET_B";')
            .replace('pin ("RESET_B")', 'pin ("SET_B")')
            .replace('related_pin : "RESET_B";\n                timing_type : "clear";',
                     'related_pin : "SET_B";\n                timing_type : "preset";'))
    cell = reset(text)
    assert cell.side_state == {"SET_B": 1}
    assert cell.async_tables["SET_B"]["kind"] == "preset"


@pytest.mark.parametrize("old, new", [
    ('clear : "!RESET_B";', ""),
    ('clear : "!RESET_B";', 'clear : "!D";'),
])
def test_clear_attribute_missing(old, new):
    with pytest.raises(CharacterisationError,
                       match="cell small_reset: ff group has no clear attribute for RESET_B"):
        reset(SMALL_RESET.replace(old, new))


def test_clear_missing_without_timing():
    text = SMALL_FLOP.replace('pin ("CLK")', 'pin ("RESET_B") {\n direction : "input";\n }\n pin ("CLK")')
    with pytest.raises(CharacterisationError,
                       match="cell small_flop: ff group has no clear attribute for RESET_B"):
        cells.describe(small(text), "small_flop")


def test_preset_missing_without_timing():
    text = SMALL_RESET.replace('pin ("D")', 'pin ("SET_B") {\n direction : "input";\n }\n pin ("D")')
    with pytest.raises(CharacterisationError,
                       match="cell small_reset: ff group has no preset attribute for SET_B"):
        reset(text)


def test_preset_timing_without_attribute():
    text = SMALL_RESET.replace('timing_type : "clear";\n                when : "CLK";',
                               'timing_type : "preset";\n                when : "CLK";')
    with pytest.raises(CharacterisationError,
                       match="cell small_reset: ff group has no preset attribute for RESET_B"):
        reset(text)


@pytest.mark.parametrize("expression", ["!RESET_B&D", "RESET_B'", "!NOPIN", "!Q", "", "!!RESET_B"])
def test_clear_not_simple(expression):
    text = SMALL_RESET.replace('clear : "!RESET_B";', f'clear : "{expression}";')
    with pytest.raises(CharacterisationError, match="cell small_reset: ff clear"):
        reset(text)


def test_preset_not_simple():
    text = SMALL_RESET.replace('clear : "!RESET_B";', 'clear : "!RESET_B";\n preset : "!D|CLK";')
    with pytest.raises(CharacterisationError, match="cell small_reset: ff preset '!D|CLK'"):
        reset(text)


@pytest.mark.parametrize("first, second", [("0.01, 0.2", "0.01, 0.3"), ("0.01, 0.3", "0.01, 0.2")])
def test_split_clear_axes_differ(first, second):
    text = SMALL_RESET.replace(
        'cell_fall ("del_1_7_7") {\n                    index_1 ("0.01, 0.2");',
        f'cell_fall ("del_1_7_7") {{\n                    index_1 ("{first}");',
    ).replace(
        'fall_transition ("del_1_7_7") {\n                    index_1 ("0.01, 0.2");',
        f'fall_transition ("del_1_7_7") {{\n                    index_1 ("{second}");',
    )
    with pytest.raises(CharacterisationError, match="small_reset pin Q clear: tables differ"):
        reset(text)


def test_clear_table_without_index():
    text = SMALL_RESET.replace('index_2 ("0.0005, 0.02");', "", 1)
    with pytest.raises(CharacterisationError, match="small_reset pin Q clear cell_fall.*index_2"):
        reset(text)


def test_clear_reaches_two_outputs():
    second = """pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0005, 0.02");
                }
            }
        }
        pin ("Q") {"""
    text = SMALL_RESET.replace('pin ("Q") {', second)
    with pytest.raises(CharacterisationError, match="small_reset: clear arcs of RESET_B reach both"):
        reset(text)


# next state

SCAN_FLOP = (ROOT / "tests" / "cases" / "scan_flop.lib").read_text()


def scan(text: str = SCAN_FLOP) -> cells.Cell:
    return cells.describe(parse_liberty(text).get_group("cell"), "scan_flop")


def test_scan_flop_side_states():
    cell = scan()
    assert {pin: [(state.as_dict(), state.inverting) for state in cell.pin_states(pin)]
            for pin in cell.constrained} == {
        "D": [({"SCD": 0, "SCE": 0}, False), ({"SCD": 1, "SCE": 0}, False)],
        "SCD": [({"D": 0, "SCE": 1}, False), ({"D": 1, "SCE": 1}, False)],
        "SCE": [({"D": 0, "SCD": 1}, False), ({"D": 1, "SCD": 0}, True)]}
    assert [(pin, state.name) for pin, state in cell.arc_delay_states()] == [
        ("D", "!SCD&!SCE"), ("D", "SCD&!SCE"), ("SCD", "!D&SCE"), ("SCD", "D&SCE")]
    assert (cell.held("D"), cell.held("SCD"), cell.held("SCE"), cell.held()) == (
        {"SCE": 0}, {"SCE": 1}, {}, {})


def test_scan_flop_with_a_pin_that_has_no_held_level():
    text = (SCAN_FLOP.replace('next_state : "(D&!SCE) | (SCD&SCE)";',
                              'next_state : "D&SCE";\n            clear : "SCE";')
            .replace('pin ("SCD")', 'pin ("SPARE")'))
    with pytest.raises(CharacterisationError, match="scan_flop: input SPARE has no held level"):
        scan(text)


def test_scan_flop_whose_next_state_names_its_state():
    text = SCAN_FLOP.replace('"(D&!SCE) | (SCD&SCE)"', '"(D&!SCE) | (IQ&SCE)"')
    with pytest.raises(CharacterisationError, match=r"names the state IQ"):
        scan(text)


def test_next_state_of_the_data_pin_alone():
    text = SCAN_FLOP.replace('"(D&!SCE) | (SCD&SCE)"', '"D"')
    with pytest.raises(CharacterisationError, match="scan_flop: input SCD, SCE has no held level"):
        scan(text)


@pytest.mark.parametrize("expression, levels, value", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, 0),
    ("D*SCE + !D*SCD", {"D": 0, "SCE": 1, "SCD": 1}, 1),
    ("D^SCD", {"D": 1, "SCD": 1}, 0),
    ("!(D|SCD)", {"D": 0, "SCD": 0}, 1),
])
def test_next_state_evaluated(expression, levels, value):
    assert cells.evaluate(expression, levels, "case") == value


@pytest.mark.parametrize("expression, message", [
    ("(D&SCE", "unclosed bracket"), ("D&", "where a pin belongs"), ("D SCE", "left over"),
    ("D'", "cannot be read"), ("D&X", "names X, which has no level")])
def test_garbled_next_state_fails_by_name(expression, message):
    with pytest.raises(CharacterisationError, match=f"case: .*{message}"):
        cells.evaluate(expression, {"D": 1, "SCE": 0}, "case")


def test_next_state_that_never_follows_its_pin():
    with pytest.raises(CharacterisationError, match="does not follow SCE"):
        cells.side_states("case", "D&!SCD", "SCE", ["D", "SCD", "SCE"])


@pytest.mark.parametrize("clocked_on, clock, edge", [("CLK", "CLK", "rising"),
                                                    ("!CLK", "CLK", "falling")])
def test_clocked_on_gives_the_edge(clocked_on, clock, edge):
    cell = scan(SCAN_FLOP.replace('clocked_on : "CLK";', f'clocked_on : "{clocked_on}";'))
    assert (cell.clock, cell.edge) == (clock, edge)


@pytest.mark.parametrize("clocked_on", ["CLK'", "!!CLK", "CLK&D", "CLKX"])
def test_garbled_clocked_on_fails_by_name(clocked_on):
    with pytest.raises(CharacterisationError,
                       match=f"scan_flop: clocked_on {re.escape(repr(clocked_on))} is not one"):
        scan(SCAN_FLOP.replace('clocked_on : "CLK";', f'clocked_on : "{clocked_on}";'))


def test_falling_edge_flop_of_the_kit():
    cell = shipped("hd", "dfrtn_1")
    assert (cell.clock, cell.edge, cell.constrained) == ("CLK_N", "falling", ["D"])


def test_next_state_naming_no_pin():
    text = SCAN_FLOP.replace('"(D&!SCE) | (SCD&SCE)"', '"(D&!SCE) | (SDX&SCE)"')
    with pytest.raises(CharacterisationError, match="names SDX, which is no input pin"):
        scan(text)


def test_next_state_missing():
    text = SCAN_FLOP.replace('next_state : "(D&!SCE) | (SCD&SCE)";', "")
    with pytest.raises(CharacterisationError, match="scan_flop ff: expected one next_state"):
        scan(text)


# the kit's own constraint criterion

def with_degrade(value):
    return SMALL_FLOP.replace('timing_type : "setup_rising";',
                              f'timing_type : "setup_rising";\n'
                              f'                violation_delay_degrade_pct : {value};')


@pytest.mark.parametrize("kit_name, cell", [("hd", "dfxtp_1"), ("hd", "dfrtp_4"),
                                            ("hdll", "dfrtp_4"), ("hdll", "dfstp_2")])
def test_shipped_degrade_percentage(kit_name, cell):
    assert shipped(kit_name, cell).degrade_pct == 10.0


def test_no_degrade_percentage():
    assert cells.describe(small(), "small_flop").degrade_pct is None


@pytest.mark.parametrize("value, accepted", [(50, True), (50.001, False), (0.001, True),
                                             (0, False)])
def test_degrade_percentage_limits(value, accepted):
    text = with_degrade(value)
    if accepted:
        assert cells.describe(small(text), "small_flop").degrade_pct == value
    else:
        with pytest.raises(CharacterisationError, match="lies outside"):
            cells.describe(small(text), "small_flop")


def test_garbled_degrade_percentage():
    with pytest.raises(CharacterisationError, match="is not a number"):
        cells.describe(small(with_degrade('"ten"')), "small_flop")


def test_groups_stating_two_degrade_percentages():
    hold = '''            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5;
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                }
            }
        }
        pin ("Q") {'''
    text = with_degrade(10).replace('''        }
        pin ("Q") {''', hold, 1)
    with pytest.raises(CharacterisationError, match=r"state violation_delay_degrade_pct \[5.0, 10.0\]"):
        cells.describe(small(text), "small_flop")


# the shipped groups' timing_type, when and sdf_cond

WHEN = SMALL_FLOP.replace('timing_type : "setup_rising";',
                          'timing_type : "setup_rising";\n                when : "!D";\n'
                          '                sdf_cond : "D == 1\'b0";')


def constraint_group_lines(text):
    from twin_margin import liberty
    described = cells.describe(small(text), "small_flop")
    table = liberty.Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], [[0.1] * 3] * 3)
    lines = liberty._cell_lines(small(text), described, 5.0, {},
                                {("D", "setup"): ({"rise": table}, 0.05, ("SIDE", "SIDE == 1"))},
                                {}, {})
    return "\n".join(lines)


def test_shipped_when_on_a_constraint_is_written():
    text = constraint_group_lines(WHEN)
    assert 'when : "!D";' in text and 'sdf_cond : "D == 1\'b0";' in text
    assert "SIDE" not in text


def test_constraint_without_a_shipped_when_takes_its_side_state():
    text = constraint_group_lines(SMALL_FLOP)
    assert 'when : "SIDE";' in text and 'sdf_cond : "SIDE == 1";' in text


def test_timing_types_come_from_the_shipped_groups():
    falling = SMALL_FLOP.replace('"setup_rising"', '"setup_falling"').replace(
        '"rising_edge"', '"falling_edge"').replace('clocked_on : "CLK";', 'clocked_on : "!CLK";')
    cell = cells.describe(small(falling), "small_flop")
    assert (cell.timing_type("D", "setup"), cell.timing_type("Q", "delay")) == (
        "setup_falling", "falling_edge")
    assert 'timing_type : "setup_falling";' in constraint_group_lines(falling)


def test_two_timing_types_of_one_check_fail_by_name():
    both = SMALL_FLOP.replace('pin ("Q") {', '''pin ("Q") {''').replace(
        '''            }
        }
        pin ("Q")''', '''            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_falling";
            }
        }
        pin ("Q")''')
    with pytest.raises(CharacterisationError, match="pin D: setup groups of setup_rising and "
                                                    "setup_falling"):
        cells.describe(small(both), "small_flop")
