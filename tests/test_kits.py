import dataclasses
import gzip
import os
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from twin_margin import CharacterisationError
from twin_margin import kits

SMALL_HEADER = """library ("small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
"""

SMALL_CELL = """    cell ("sky130_fd_sc_hd__small_1") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
"""


def folder_kit(folder: Path) -> kits.Kit:
    return dataclasses.replace(kits.kit("hd"), liberty=folder)


def touch(folder: Path, *names: str):
    for name in names:
        (folder / name).write_bytes(b"")


# kit layout

def test_hd_kit():
    hd = kits.kit("hd")
    assert hd.library == "sky130_fd_sc_hd"
    assert hd.signoff_name == "sky130hd"
    assert hd.liberty.name == "lib"
    assert hd.gds.name == "sky130_fd_sc_hd.gds"
    assert [path.name for path in hd.lef] == ["sky130_fd_sc_hd.lef"]
    assert hd.spice.name == "sky130_fd_sc_hd.spice"
    assert hd.magicrc.name == "sky130A.magicrc"
    assert hd.liberty.is_relative_to(os.environ["PDK_ROOT"])


def test_hdll_kit():
    hdll = kits.kit("hdll")
    assert hdll.library == "sky130_fd_sc_hdll"
    assert hdll.signoff_name == "sky130hdll"
    assert hdll.liberty.name == "nldm"
    assert [path.name for path in hdll.lef] == ["sky130_fd_sc_hdll_merged.lef"]
    assert hdll.spice is None
    assert hdll.magicrc == kits.kit("hd").magicrc


def test_unknown_kit():
    with pytest.raises(CharacterisationError, match="nokit"):
        kits.kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharacterisationError, match="PDK_ROOT"):
        kits.kit("hd")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd") as error:
        kits.kit("hd")
    assert str(tmp_path) in str(error.value)


def test_cell_name():
    hd = kits.kit("hd")
    assert hd.cell_name("dfxtp_1") == "sky130_fd_sc_hd__dfxtp_1"
    assert hd.cell_name("sky130_fd_sc_hd__dfxtp_1") == "sky130_fd_sc_hd__dfxtp_1"


# shipped corners

def test_hd_corners():
    hd = kits.kit("hd")
    assert len(list(hd.liberty.glob("*.lib"))) == 18
    shipped = kits.shipped_corners(hd)
    assert len(shipped) == 16
    assert "tt_025C_1v80" in shipped
    assert "ss_n40C_1v60" in shipped
    assert not any("ccsnoise" in name for name in shipped)


def test_hdll_corners():
    assert kits.shipped_corners(kits.kit("hdll")) == ["ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"]


def test_corner_rule(tmp_path):
    touch(
        tmp_path,
        "sky130_fd_sc_hd__tt_025C_1v80.lib",
        "sky130_fd_sc_hd__ss_n40C_1v44.lib.gz",
        "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
        "sky130_fd_sc_hd__ss_100C_1v60_ccsnoise.lib.gz",
        "sky130_fd_sc_hd__ff_100C_1v95.lib.bak",
        "notes.txt",
    )
    assert kits.shipped_corners(folder_kit(tmp_path)) == ["ff_n40C_1v95", "ss_n40C_1v44", "tt_025C_1v80"]


def test_garbled_corner_file(tmp_path):
    touch(tmp_path, "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__typical.lib")
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__typical.lib"):
        kits.shipped_corners(folder_kit(tmp_path))


def test_empty_liberty_folder(tmp_path):
    touch(tmp_path, "notes.txt")
    with pytest.raises(CharacterisationError, match="no Liberty files"):
        kits.shipped_corners(folder_kit(tmp_path))


def test_missing_liberty_folder(tmp_path):
    with pytest.raises(CharacterisationError, match="absent"):
        kits.shipped_corners(folder_kit(tmp_path / "absent"))


def test_liberty_path():
    assert kits.liberty_path(kits.kit("hd"), "tt_025C_1v80").name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert kits.liberty_path(kits.kit("hdll"), "tt_025C_1v80").name == "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"


def test_liberty_path_not_shipped():
    with pytest.raises(CharacterisationError, match="hdll.*ss_n55C_1v60"):
        kits.liberty_path(kits.kit("hdll"), "ss_n55C_1v60")


# cell slices

def test_read_dfxtp_1():
    library = kits.read_library(kits.kit("hd"), "tt_025C_1v80", "dfxtp_1")
    assert library.args == ["sky130_fd_sc_hd__tt_025C_1v80"]
    [cell] = library.get_groups("cell")
    assert cell.args == ["sky130_fd_sc_hd__dfxtp_1"]
    assert cell["area"] == pytest.approx(20.0192)
    assert [pin.args[0] for pin in cell.get_groups("pin")] == ["CLK", "D", "Q"]

    [data] = cell.get_groups("pin", "D")
    timings = {timing["timing_type"].value: timing for timing in data.get_groups("timing")}
    assert set(timings) == {"setup_rising", "hold_rising"}
    for timing in timings.values():
        assert timing["related_pin"] == "CLK"
        for table in ("rise_constraint", "fall_constraint"):
            group = timing.get_group(table)
            assert kits.axis(group["index_1"], table) == [0.01, 0.5, 1.5]
            assert kits.axis(group["index_2"], table) == [0.01, 0.5, 1.5]


def test_read_is_quick_and_cached():
    hd = kits.kit("hd")
    start = time.perf_counter()
    first = kits.read_library(hd, "tt_100C_1v80", "dfxtp_1")
    assert time.perf_counter() - start < 2.0
    assert kits.read_library(hd, "tt_100C_1v80", "sky130_fd_sc_hd__dfxtp_1") is first


def test_read_hdll_gzip():
    library = kits.read_library(kits.kit("hdll"), "tt_025C_1v80", "sky130_fd_sc_hdll__dfrtp_4")
    [cell] = library.get_groups("cell")
    assert cell.args == ["sky130_fd_sc_hdll__dfrtp_4"]
    assert cell["area"] == pytest.approx(31.28)
    assert cell.get_group("ff")["clear"] == "!RESET_B"


def test_read_missing_cell():
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__nocell_1.*tt_025C_1v80.lib"):
        kits.read_library(kits.kit("hd"), "tt_025C_1v80", "nocell_1")


def test_read_small_file(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(SMALL_HEADER + SMALL_CELL + "}\n")
    library = kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")
    assert library.get_group("cell")["area"] == 1.0


@pytest.mark.parametrize("cell", [
    SMALL_CELL.replace("        }\n", "", 1),
    SMALL_CELL.replace("area : 1.0;", "area : 1.0; }"),
])
def test_unbalanced_braces(tmp_path, cell):
    text = SMALL_HEADER + cell + "}\n"
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    with pytest.raises(CharacterisationError, match="unbalanced braces in cell sky130_fd_sc_hd__small_1"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


def test_garbled_cell(tmp_path):
    text = SMALL_HEADER + SMALL_CELL.replace("area : 1.0;", "area : : 1.0;") + "}\n"
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    with pytest.raises(CharacterisationError, match="cannot parse cell sky130_fd_sc_hd__small_1"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


def test_no_library_group(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(SMALL_CELL)
    with pytest.raises(CharacterisationError, match="no library group"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


def test_no_cell_groups(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(SMALL_HEADER + "}\n")
    with pytest.raises(CharacterisationError, match="no cell groups"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


def test_broken_gzip(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib.gz").write_bytes(b"not gzip")
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__tt_025C_1v80.lib.gz"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


def test_truncated_gzip(tmp_path):
    packed = gzip.compress((SMALL_HEADER + SMALL_CELL + "}\n").encode())
    (tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib.gz").write_bytes(packed[:len(packed) // 2])
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__tt_025C_1v80.lib.gz"):
        kits.read_library(folder_kit(tmp_path), "tt_025C_1v80", "small_1")


# header

def test_header_attributes():
    header = kits.header_attributes(kits.read_library(kits.kit("hd"), "tt_025C_1v80", "dfxtp_1"))
    assert header["time_unit"] == "1ns"
    assert header["voltage_unit"] == "1V"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert header["delay_model"] == "table_lookup"
    assert header["default_operating_conditions"] == "tt_025C_1v80"
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["output_threshold_pct_fall"] == 50.0
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["slew_derate_from_library"] == 1.0
    assert header["nom_voltage"] == 1.8
    assert header["nom_temperature"] == 25.0
    assert "voltage_map" not in header


def test_header_hdll():
    header = kits.header_attributes(kits.read_library(kits.kit("hdll"), "ss_n40C_1v44", "dfrtp_4"))
    assert header["default_operating_conditions"] == "ss_n40C_1v44"
    assert header["nom_voltage"] == 1.44


def test_header_missing_unit():
    library = parse_liberty(SMALL_HEADER.replace('    time_unit : "1ns";\n', "") + "}\n")
    with pytest.raises(CharacterisationError, match="small lacks time_unit"):
        kits.header_attributes(library)


def test_templates():
    found = kits.templates(kits.read_library(kits.kit("hd"), "tt_025C_1v80", "dfxtp_1"))
    assert found["vio_3_3_1"] == {
        "variable_1": "related_pin_transition",
        "variable_2": "constrained_pin_transition",
        "index_1": [1.0, 2.0, 3.0],
        "index_2": [1.0, 2.0, 3.0],
    }
    assert found["del_1_7_7"]["variable_2"] == "total_output_net_capacitance"
    assert len(found["del_1_7_7"]["index_2"]) == 7
    assert "power_inputs_1" not in found


def test_garbled_template():
    library = parse_liberty(SMALL_HEADER + """
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        index_1("1, two, 3");
    }
}
""")
    with pytest.raises(CharacterisationError, match="template vio_3_3_1"):
        kits.templates(library)


def test_voltage_map():
    hd = kits.voltage_map(kits.read_library(kits.kit("hd"), "tt_025C_1v80", "dfxtp_1"))
    assert ("VPWR", 1.8) in hd
    assert ("VGND", 0.0) in hd
    hdll = kits.voltage_map(kits.read_library(kits.kit("hdll"), "ss_n40C_1v44", "dfrtp_4"))
    assert hdll == [("VPWR", 1.44), ("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.44)]


def test_voltage_map_absent():
    assert kits.voltage_map(parse_liberty(SMALL_HEADER + "}\n")) == []


def test_voltage_map_garbled():
    library = parse_liberty(SMALL_HEADER + '    voltage_map("VPWR", "high");\n}\n')
    with pytest.raises(CharacterisationError, match="VPWR"):
        kits.voltage_map(library)


# LEF areas

def test_lef_area_matches_liberty():
    hd = kits.kit("hd")
    area = kits.lef_area(hd, "dfxtp_1")
    assert area == pytest.approx(20.0192, abs=1e-3)
    cell = kits.read_library(hd, "tt_025C_1v80", "dfxtp_1").get_group("cell")
    assert area == pytest.approx(cell["area"], abs=1e-3)


def test_lef_area_hdll():
    assert kits.lef_area(kits.kit("hdll"), "dfrtp_4") == pytest.approx(31.28, abs=1e-3)


def test_lef_missing_macro():
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hdll__dfxtp_1"):
        kits.lef_area(kits.kit("hdll"), "dfxtp_1")


def test_lef_without_size(tmp_path):
    lef = tmp_path / "small.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__small_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__small_1\n")
    small = dataclasses.replace(kits.kit("hd"), lef=(lef,))
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__small_1.*no SIZE"):
        kits.lef_area(small, "small_1")
