import pytest
from liberty.parser import parse_liberty

from twin_margin import CharacterisationError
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


def test_sdfrtp_1_constrained():
    assert shipped("hd", "sdfrtp_1").constrained == ["D", "SCD", "SCE"]


def test_hdll_split_delay_groups():
    cell = shipped("hdll", "dfrtp_4")
    transitions, loads = cell.delay_axes("Q")
    assert (len(transitions), len(loads)) == (7, 7)
    assert cell.clear == "!RESET_B"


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
