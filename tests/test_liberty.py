import copy
import json
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from twin_margin import ROOT, CharacterisationError
from twin_margin import cells, kits, liberty

BIAS_CASE = ROOT / "tests" / "cases" / "bias.json"
SPREAD_CASE = ROOT / "tests" / "cases" / "models_case.json"


@pytest.fixture(autouse=True)
def bias_case(monkeypatch):
    monkeypatch.setattr(liberty, "BIAS_FILE", BIAS_CASE)
    monkeypatch.setattr(liberty, "SPREAD", {"hd": SPREAD_CASE, "hdll": SPREAD_CASE})

TT = "tt_025C_1v80"
SS = "ss_n55C_1v60"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DFSTP = "sky130_fd_sc_hd__dfstp_2"

CONSTRAINT_AXIS = [0.01, 0.5, 1.5]
CLOCK_AXIS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOAD_AXIS = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]

# each corner scales every value by its own factor, so no two corners share a number
SCALE = {TT: 1.0, SS: 1.73}

# constraint value at a point (clock transition c, data transition d), per check and sense
PUSHOUT = {
    ("setup", "rise"): lambda c, d: 0.0513 + 0.112 * d - 0.071 * c + 0.021 * c * d,
    ("setup", "fall"): lambda c, d: 0.0937 + 0.236 * d - 0.043 * c + 0.017 * c * d,
    ("hold", "rise"): lambda c, d: -0.0271 - 0.052 * d + 0.093 * c - 0.011 * c * d,
    ("hold", "fall"): lambda c, d: -0.0612 - 0.184 * d + 0.067 * c - 0.009 * c * d,
}
DELAY = {
    "cell_rise": lambda c, load: 0.281 + 0.061 * c + 5.13 * load,
    "cell_fall": lambda c, load: 0.312 + 0.043 * c + 3.21 * load,
    "rise_transition": lambda c, load: 0.031 + 0.012 * c + 7.52 * load,
    "fall_transition": lambda c, load: 0.026 + 0.008 * c + 5.04 * load,
}
CAPACITANCE = {
    "CLK": {"rise": 0.001811, "fall": 0.001723},
    "CLK_N": {"rise": 0.001792, "fall": 0.001704},
    "D": {"rise": 0.001684, "fall": 0.001662},
    "RESET_B": {"rise": 0.003521, "fall": 0.003477},
    "SET_B": {"rise": 0.002934, "fall": 0.002871},
}
# asynchronous arcs at (transition t, load), every value of a table different
ASYNC = {
    "cell_fall": lambda t, load: 0.357 + 0.094 * t + 4.71 * load,
    "fall_transition": lambda t, load: 0.041 + 0.017 * t + 6.13 * load,
    "cell_rise": lambda t, load: 0.402 + 0.118 * t + 5.86 * load,
    "rise_transition": lambda t, load: 0.047 + 0.021 * t + 7.09 * load,
}
ASYNC_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}


def constraint_results(cell, corner, check, pin, sense, clock="CLK",
                       index_1=CONSTRAINT_AXIS, index_2=CONSTRAINT_AXIS, fraction=0.05, kit="hd"):
    scale = SCALE[corner]
    points = []
    for c in index_1:
        for d in index_2:
            pushout = scale * PUSHOUT[check, sense](c, d)
            points.append({
                "clock_transition": c,
                "data_transition": d,
                "pass_fail": pushout - 0.0317 * scale,
                "pushout": pushout,
                "nominal": 0.2719 * scale,
                "pushout_clock_to_q": 0.2719 * scale * (1 + fraction),
                "lead": 1.9,
                "simulations": 32,
            })
    # the search hands points back in no set order
    points.reverse()
    return {
        "kit": kit, "cell": cell, "corner": corner, "netlist": "extracted", "models": "combined",
        "kind": check, "pin": pin, "sense": sense, "related_pin": clock, "fraction": fraction,
        "index_1": index_1, "index_2": index_2, "points": points,
    }


def delay_results(cell, corner, clock="CLK", index_1=CLOCK_AXIS, index_2=LOAD_AXIS, kit="hd"):
    scale = SCALE[corner]
    found = {
        "kit": kit, "cell": cell, "corner": corner, "netlist": "extracted", "models": "combined",
        "output": "Q", "related_pin": clock,
        "index_1": index_1, "index_2": index_2,
    }
    for name, model in DELAY.items():
        found[name] = [[scale * model(c, load) for load in index_2] for c in index_1]
    return found


def async_results(cell, corner, pin, kind, index_1=CLOCK_AXIS, index_2=LOAD_AXIS, kit="hd"):
    scale = SCALE[corner]
    found = {
        "kit": kit, "cell": cell, "corner": corner, "netlist": "extracted", "models": "combined",
        "kind": kind, "pin": pin, "output": "Q", "related_pin": pin, "timing_type": kind,
        "timing_sense": "positive_unate" if kind == "clear" else "negative_unate",
        "index_1": index_1, "index_2": index_2,
    }
    # the two clock states differ at every point, the clock low the slower delay
    delay, transition = ASYNC_TABLES[kind]
    base = {name: [[scale * ASYNC[name](t, load) for load in index_2] for t in index_1]
            for name in (delay, transition)}
    found["clock_figures"] = {
        "low": base,
        "high": {delay: [[0.98 * value for value in row] for row in base[delay]],
                 transition: [[1.03 * value for value in row] for row in base[transition]]},
    }
    return found


def capacitance_results(cell, corner, inputs, kit="hd"):
    scale = SCALE[corner]
    pins = {pin: {sense: scale * value for sense, value in CAPACITANCE[pin].items()}
            for pin in inputs}
    return {"kit": kit, "cell": cell, "corner": corner, "netlist": "extracted", "models": "combined", "pins": pins}


def condition_fields(side_state):
    if not side_state:
        return {}
    return {
        "side_state": side_state,
        "when": "&".join(pin if level else f"!{pin}" for pin, level in sorted(side_state.items())),
        "sdf_cond": " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(side_state.items())),
    }


# results shaped after the shipped cell
def write_results(folder, cell=DFXTP, corner=TT, clock="CLK", inputs=None, kit="hd",
                  conditions=True):
    described = cells.read(kits.kit(kit), TT, cell)
    if inputs is None:
        inputs = [pin for pin, direction in described.pins.items() if direction == "input"]
    extra = condition_fields(described.side_state) if conditions else {}
    folder.mkdir(parents=True, exist_ok=True)
    for check in ("setup", "hold"):
        for sense in ("rise", "fall"):
            data = constraint_results(cell, corner, check, "D", sense, clock, kit=kit) | extra
            (folder / f"{check}_D_{sense}.json").write_text(json.dumps(data))
    index_1, index_2 = described.delay_axes("Q")
    data = delay_results(cell, corner, clock, index_1, index_2, kit=kit) | extra
    (folder / "delay_Q.json").write_text(json.dumps(data))
    for pin, arc in described.async_tables.items():
        data = async_results(cell, corner, pin, arc["kind"], *arc["axes"], kit=kit)
        (folder / f"{arc['kind']}_{pin}.json").write_text(json.dumps(data))
    data = capacitance_results(cell, corner, inputs, kit=kit)
    (folder / "capacitance.json").write_text(json.dumps(data))
    return folder


def edit(folder, name, change):
    path = folder / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def fragment(tmp_path, corner=TT, cell=DFXTP, kit="hd", **options):
    results = write_results(tmp_path / "results" / corner / cell, cell, corner, kit=kit, **options)
    out = tmp_path / "lib" / corner / f"{cell}.lib"
    left_out = liberty.write_fragment(kit, corner, cell, results, out)
    return out, left_out


def read_back(path):
    return parse_liberty(path.read_text())


def cell_group(library, cell=DFXTP):
    return library.get_group("cell", cell)


def timing(library, pin, timing_type, cell=DFXTP):
    found = [group for group in cell_group(library, cell).get_group("pin", pin).get_groups("timing")
             if kits.plain(group["timing_type"]) == timing_type]
    assert len(found) == 1
    return found[0]


def async_groups(library, timing_type, cell):
    """The asynchronous arcs of a cell by clock state, from their when and sdf_cond."""
    found = [group for group in cell_group(library, cell).get_group("pin", "Q").get_groups("timing")
             if kits.plain(group["timing_type"]) == timing_type]
    states = {(kits.plain(group["when"]), kits.plain(group["sdf_cond"])): group for group in found}
    assert len(found) == 2 and set(states) == {("!CLK", "CLK == 1'b0"), ("CLK", "CLK == 1'b1")}
    return {"low": states["!CLK", "CLK == 1'b0"], "high": states["CLK", "CLK == 1'b1"]}


def table(group, name):
    found = group.get_group(name)
    rows = [kits.axis([row], name) for row in found["values"]]
    return kits.axis(found["index_1"], name), kits.axis(found["index_2"], name), rows


# corner attributes

def test_typical_corner(tmp_path):
    path, left_out = fragment(tmp_path, TT)
    library = read_back(path)
    assert left_out == []
    assert kits.plain(library.args[0]) == "sky130_fd_sc_hd__tt_025C_1v80"
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    conditions = library.get_group("operating_conditions", "tt_025C_1v80")
    assert conditions["temperature"] == 25.0
    assert conditions["voltage"] == 1.8
    assert library["nom_temperature"] == 25.0
    assert library["nom_voltage"] == 1.8
    assert "extrapolate" not in library["comment"].value
    assert library["comment"].value.startswith("twin-margin: ")


def test_extrapolated_corner(tmp_path):
    path, _ = fragment(tmp_path, SS)
    library = read_back(path)
    assert library["default_operating_conditions"] == "ss_n55C_1v60"
    assert len(library.get_groups("operating_conditions")) == 1
    conditions = library.get_group("operating_conditions", "ss_n55C_1v60")
    assert conditions["temperature"] == -55.0
    assert conditions["voltage"] == 1.6
    assert conditions["process"] == 1.0
    assert library["nom_temperature"] == -55.0
    assert library["nom_voltage"] == 1.6
    assert "The device models extrapolate at ss_n55C_1v60" in library["comment"].value
    assert dict(kits.voltage_map(library)) == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.6, "VPWR": 1.6}


def test_header_copied(tmp_path):
    path, _ = fragment(tmp_path)
    library = read_back(path)
    text = path.read_text()
    assert "define(violation_delay_degrade_pct,timing,float);" in text
    assert library["slew_lower_threshold_pct_rise"] == 20.0
    assert library["slew_derate_from_library"] == 1.0
    assert library["default_max_transition"] == 1.5
    assert kits.plain(library["time_unit"]) == "1ns"
    assert sorted(kits.templates(library)) == ["del_1_7_7", "vio_3_3_1"]
    assert "wire_load" not in text
    for name in ("power_lut_template", "internal_power", "leakage_power (", "cell_leakage_power"):
        assert name not in text


@pytest.mark.parametrize("kit, cell, shipped", [("hd", DFXTP, "string"),
                                                ("hdll", "sky130_fd_sc_hdll__dfrtp_4", "float")])
def test_degrade_percentage_is_a_number(tmp_path, kit, cell, shipped):
    defines = kits.read_library(kits.kit(kit), TT, cell).defines
    assert [define.attribute_type for define in defines
            if define.attribute_name == "violation_delay_degrade_pct"] == [shipped]

    path, _ = fragment(tmp_path, cell=cell, kit=kit)
    text = path.read_text()
    assert text.count("define(violation_delay_degrade_pct,timing,float);") == 1
    assert "violation_delay_degrade_pct,timing,string" not in text
    written = [line.strip() for line in text.splitlines()
               if line.strip().startswith("violation_delay_degrade_pct :")]
    assert len(written) == 2
    assert set(written) == {"violation_delay_degrade_pct : 5.0000000000;"}
    assert timing(read_back(path), "D", "setup_rising", cell)["violation_delay_degrade_pct"] == 5.0


def strip_define(library):
    library.defines = [define for define in library.defines
                       if define.attribute_name != "violation_delay_degrade_pct"]


def strip_template(library):
    library.groups = [group for group in library.groups
                      if kits.plain(group.args[0] if group.args else None) != "vio_3_3_1"]


def strip_attribute(name, value=None):
    def change(library):
        library.attributes = [
            attribute for attribute in library.attributes
            if attribute.name != name or (value and kits.plain(attribute.value)[0] != value)
        ]
    return change


@pytest.mark.parametrize("change, message", [
    (strip_define, "does not define violation_delay_degrade_pct"),
    (strip_template, "has no lu_table_template vio_3_3_1"),
    (strip_attribute("voltage_map", "VPB"), "has no voltage_map for VPB"),
    (strip_attribute("slew_derate_from_library"), "expected one slew_derate_from_library"),
    (strip_attribute("technology"), "expected one technology"),
])
def test_shipped_header_incomplete(tmp_path, monkeypatch, change, message):
    library = copy.deepcopy(kits.read_library(kits.kit("hd"), TT, DFXTP))
    change(library)
    monkeypatch.setattr(kits, "read_library", lambda kit, corner, cell: library)
    results = write_results(tmp_path / "results")
    with pytest.raises(CharacterisationError, match=f"sky130_fd_sc_hd__tt_025C_1v80.*{message}"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")


# cell group

def test_cell_attributes(tmp_path):
    path, _ = fragment(tmp_path, SS)
    cell = cell_group(read_back(path))
    assert cell["area"] == pytest.approx(20.0192)
    ff = cell.get_group("ff")
    assert [kits.plain(argument) for argument in ff.args] == ["IQ", "IQ_N"]
    assert kits.plain(ff["clocked_on"]) == "CLK"
    assert kits.plain(ff["next_state"]) == "D"
    assert kits.plain(cell.get_group("pin", "Q")["function"]) == "IQ"
    assert kits.plain(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert cell.get_group("pin", "D").get("clock") is None
    assert kits.plain(cell.get_group("pg_pin", "VPWR")["related_bias_pin"]) == "VPB"
    assert kits.plain(cell.get_group("pin", "D")["related_ground_pin"]) == "VGND"


def test_capacitance(tmp_path):
    path, _ = fragment(tmp_path, SS)
    pin = cell_group(read_back(path)).get_group("pin", "CLK")
    assert pin["rise_capacitance"] == pytest.approx(1.73 * 0.001811)
    assert pin["fall_capacitance"] == pytest.approx(1.73 * 0.001723)
    assert pin["capacitance"] == pytest.approx(1.73 * (0.001811 + 0.001723) / 2)


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_constraint_placement(tmp_path, check, sense):
    path, _ = fragment(tmp_path, SS)
    group = timing(read_back(path), "D", f"{check}_rising")
    assert kits.plain(group["related_pin"]) == "CLK"
    assert group["violation_delay_degrade_pct"] == 5.0

    # off the diagonal (clock 0.01 ns, data 1.5 ns), where a transposed table shows
    index_1, index_2, rows = table(group, f"{sense}_constraint")
    assert index_1 == CONSTRAINT_AXIS
    assert index_2 == CONSTRAINT_AXIS
    assert len({value for row in rows for value in row}) == 9
    assert rows[0][2] == pytest.approx(1.73 * PUSHOUT[check, sense](0.01, 1.5), abs=1e-9)
    assert rows[2][0] == pytest.approx(1.73 * PUSHOUT[check, sense](1.5, 0.01), abs=1e-9)
    for other in PUSHOUT:
        if other != (check, sense):
            assert rows[0][2] != pytest.approx(1.73 * PUSHOUT[other](0.01, 1.5), abs=1e-6)


def test_pass_fail_not_written(tmp_path):
    path, _ = fragment(tmp_path)
    _, _, rows = table(timing(read_back(path), "D", "setup_rising"), "rise_constraint")
    assert rows[1][1] == pytest.approx(PUSHOUT["setup", "rise"](0.5, 0.5), abs=1e-9)
    assert rows[1][1] != pytest.approx(PUSHOUT["setup", "rise"](0.5, 0.5) - 0.0317, abs=1e-6)


def test_fraction_written(tmp_path):
    results = write_results(tmp_path / "results")
    for sense in ("rise", "fall"):
        edit(results, f"hold_D_{sense}.json", lambda data: data.update(fraction=0.1))
    out = tmp_path / "out.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, out)
    library = read_back(out)
    assert timing(library, "D", "hold_rising")["violation_delay_degrade_pct"] == 10.0
    assert timing(library, "D", "setup_rising")["violation_delay_degrade_pct"] == 5.0
    assert "violation_delay_degrade_pct : 10.0000000000;" in out.read_text()


def test_fractions_differ(tmp_path):
    results = write_results(tmp_path / "results")
    edit(results, "setup_D_fall.json", lambda data: data.update(fraction=0.1))
    with pytest.raises(CharacterisationError, match="setup on D mixes fractions"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")


def test_delay_table(tmp_path):
    path, _ = fragment(tmp_path, SS)
    group = timing(read_back(path), "Q", "rising_edge")
    assert kits.plain(group["related_pin"]) == "CLK"
    assert kits.plain(group["timing_sense"]) == "non_unate"
    for name, model in DELAY.items():
        index_1, index_2, rows = table(group, name)
        assert index_1 == CLOCK_AXIS
        assert index_2 == LOAD_AXIS
        assert rows[1][5] == pytest.approx(1.73 * model(CLOCK_AXIS[1], LOAD_AXIS[5]), abs=1e-9)
        assert rows[6][0] == pytest.approx(1.73 * model(CLOCK_AXIS[6], LOAD_AXIS[0]), abs=1e-9)
        assert group.get_group(name).args[0] == "del_1_7_7"


def test_falling_edge_cell(tmp_path):
    cell = "sky130_fd_sc_hd__dfrtn_1"
    path, left_out = fragment(tmp_path, TT, cell, clock="CLK_N", inputs=("CLK_N", "D", "RESET_B"))
    library = read_back(path)
    assert left_out == []
    assert timing(library, "D", "setup_falling", cell)["violation_delay_degrade_pct"] == 5.0
    assert timing(library, "D", "hold_falling", cell)["violation_delay_degrade_pct"] == 5.0
    assert kits.plain(timing(library, "Q", "falling_edge", cell)["related_pin"]) == "CLK_N"
    assert kits.plain(cell_group(library, cell).get_group("ff")["clocked_on"]) == "!CLK_N"


def test_refined_axes(tmp_path):
    results = write_results(tmp_path / "results")
    data = constraint_results(DFXTP, TT, "setup", "D", "rise",
                              index_1=[0.01, 0.25, 0.5, 1.5], index_2=[0.01, 0.125, 0.25, 0.5, 1.5])
    (results / "setup_D_rise.json").write_text(json.dumps(data))
    out = tmp_path / "out.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, out)
    library = read_back(out)
    group = timing(library, "D", "setup_rising")
    assert group.get_group("rise_constraint").args[0] == "vio_4_5_1"
    assert group.get_group("fall_constraint").args[0] == "vio_3_3_1"
    template = kits.templates(library)["vio_4_5_1"]
    assert template["variable_1"] == "related_pin_transition"
    assert template["variable_2"] == "constrained_pin_transition"
    assert len(template["index_1"]) == 4
    assert len(template["index_2"]) == 5
    _, _, rows = table(group, "rise_constraint")
    assert rows[1][3] == pytest.approx(PUSHOUT["setup", "rise"](0.25, 0.5), abs=1e-9)


# side states and asynchronous arcs

@pytest.mark.parametrize("cell, pin, kind, names, others, sense", [
    (DFRTP, "RESET_B", "clear", ("cell_fall", "fall_transition"), ("cell_rise", "rise_transition"),
     "positive_unate"),
    (DFSTP, "SET_B", "preset", ("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"),
     "negative_unate"),
])
def test_async_table(tmp_path, cell, pin, kind, names, others, sense):
    path, left_out = fragment(tmp_path, SS, cell)
    assert left_out == []
    groups = async_groups(read_back(path), kind, cell)
    index_1, index_2 = cells.read(kits.kit("hd"), TT, cell).async_tables[pin]["axes"]
    shares = {"low": dict.fromkeys(names, 1.0),
              "high": dict(zip(names, (0.98, 1.03)))}
    for state, group in groups.items():
        assert kits.plain(group["related_pin"]) == pin
        assert kits.plain(group["timing_sense"]) == sense
        for name in others:
            assert group.get_groups(name) == []

        # off the diagonal, on tables whose 49 values all differ
        for name in names:
            found_1, found_2, rows = table(group, name)
            assert (found_1, found_2) == (index_1, index_2)
            assert len({value for row in rows for value in row}) == 49
            assert group.get_group(name).args[0] == "del_1_7_7"
            share = 1.73 * shares[state][name]
            assert rows[1][5] == pytest.approx(share * ASYNC[name](index_1[1], index_2[5]), abs=1e-9)
            assert rows[5][1] == pytest.approx(share * ASYNC[name](index_1[5], index_2[1]), abs=1e-9)
            for other in ASYNC:
                if other != name:
                    assert rows[1][5] != pytest.approx(
                        share * ASYNC[other](index_1[1], index_2[5]), abs=1e-6)


def test_async_refined_axes(tmp_path):
    results = write_results(tmp_path / "results", DFRTP)
    index_1 = CLOCK_AXIS[:3] + [0.09] + CLOCK_AXIS[3:]
    data = async_results(DFRTP, TT, "RESET_B", "clear", index_1, LOAD_AXIS)
    (results / "clear_RESET_B.json").write_text(json.dumps(data))
    out = tmp_path / "out.lib"
    liberty.write_fragment("hd", TT, DFRTP, results, out)
    library = read_back(out)
    group = async_groups(library, "clear", DFRTP)["low"]
    assert group.get_group("cell_fall").args[0] == "del_1_8_7"
    assert timing(library, "Q", "rising_edge", DFRTP).get_group("cell_fall").args[0] == "del_1_7_7"
    template = kits.templates(library)["del_1_8_7"]
    assert template["variable_1"] == "input_net_transition"
    assert len(template["index_1"]) == 8
    _, _, rows = table(group, "fall_transition")
    assert rows[3][4] == pytest.approx(ASYNC["fall_transition"](0.09, LOAD_AXIS[4]), abs=1e-9)


@pytest.mark.parametrize("cell, pin", [(DFRTP, "RESET_B"), (DFSTP, "SET_B")])
def test_conditions_written(tmp_path, cell, pin):
    path, _ = fragment(tmp_path, SS, cell)
    library = read_back(path)
    for pin_name, timing_type in (("D", "setup_rising"), ("D", "hold_rising"), ("Q", "rising_edge")):
        group = timing(library, pin_name, timing_type, cell)
        assert kits.plain(group["when"]) == pin
        assert kits.plain(group["sdf_cond"]) == f"{pin} == 1'b1"


def test_no_conditions_without_side_state(tmp_path):
    path, _ = fragment(tmp_path, SS)
    text = path.read_text()
    assert "when" not in text
    assert "sdf_cond" not in text


def test_conditions_optional(tmp_path):
    path, _ = fragment(tmp_path, SS, DFRTP, conditions=False)
    library = read_back(path)
    for pin_name, timing_type in (("D", "setup_rising"), ("Q", "rising_edge")):
        group = timing(library, pin_name, timing_type, DFRTP)
        assert group.get("when") is None
        assert group.get("sdf_cond") is None


@pytest.mark.parametrize("cell, pin", [(DFRTP, "RESET_B"), (DFSTP, "SET_B")])
def test_async_pin(tmp_path, cell, pin):
    path, _ = fragment(tmp_path, SS, cell)
    group = cell_group(read_back(path), cell).get_group("pin", pin)
    assert kits.plain(group["direction"]) == "input"
    assert group["rise_capacitance"] == pytest.approx(1.73 * CAPACITANCE[pin]["rise"])
    assert group["fall_capacitance"] == pytest.approx(1.73 * CAPACITANCE[pin]["fall"])
    assert kits.plain(group["related_power_pin"]) == "VPWR"
    assert kits.plain(group["related_ground_pin"]) == "VGND"
    assert group.get_groups("timing") == []


def test_missing_async_left_out(tmp_path):
    results = write_results(tmp_path / "results", DFSTP)
    (results / "preset_SET_B.json").unlink()
    out = tmp_path / "out.lib"
    assert liberty.write_fragment("hd", TT, DFSTP, results, out) == ["preset_SET_B"]
    pin = cell_group(read_back(out), DFSTP).get_group("pin", "Q")
    assert [kits.plain(group["timing_type"]) for group in pin.get_groups("timing")] == ["rising_edge"]


# missing arcs

def test_missing_table_left_out(tmp_path):
    results = write_results(tmp_path / "results")
    (results / "hold_D_fall.json").unlink()
    out = tmp_path / "out.lib"
    assert liberty.write_fragment("hd", TT, DFXTP, results, out) == ["hold_D_fall"]
    group = timing(read_back(out), "D", "hold_rising")
    assert group.get_groups("fall_constraint") == []
    assert len(group.get_groups("rise_constraint")) == 1


def test_missing_group_left_out(tmp_path):
    results = write_results(tmp_path / "results")
    (results / "setup_D_rise.json").unlink()
    (results / "setup_D_fall.json").unlink()
    (results / "capacitance.json").unlink()
    out = tmp_path / "out.lib"
    left_out = liberty.write_fragment("hd", TT, DFXTP, results, out)
    assert left_out == ["setup_D_rise", "setup_D_fall", "capacitance"]
    pin = cell_group(read_back(out)).get_group("pin", "D")
    timing_types = [kits.plain(group["timing_type"]) for group in pin.get_groups("timing")]
    assert timing_types == ["hold_rising"]
    assert pin.get("capacitance") is None


def test_no_delay_file(tmp_path):
    results = write_results(tmp_path / "results")
    (results / "delay_Q.json").unlink()
    with pytest.raises(CharacterisationError, match=DFXTP):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")


def test_unknown_kit(tmp_path):
    with pytest.raises(CharacterisationError, match="nokit"):
        liberty.write_fragment("nokit", TT, DFXTP, tmp_path, tmp_path / "out.lib")


# garbled results

def drop_point(data):
    data["points"].pop(3)


def move_point(data):
    data["points"][0]["data_transition"] = 0.3


def repeat_point(data):
    data["points"][1] = dict(data["points"][0])


def set_point(key, value):
    def change(data):
        data["points"][4][key] = value
    return change


def set_key(key, value):
    def change(data):
        data[key] = value
    return change


def drop_key(key):
    def change(data):
        del data[key]
    return change


def set_entry(key, row, column, value):
    def change(data):
        data[key][row][column] = value
    return change


def short_row(data):
    data["cell_fall"][2].pop()


def set_pin(pin, sense, value):
    def change(data):
        data["pins"][pin][sense] = value
    return change


def drop_pin(data):
    del data["pins"]["D"]


def extra_pin(data):
    data["pins"]["RESET_B"] = {"rise": 0.002, "fall": 0.002}


@pytest.mark.parametrize("name, change, message", [
    ("setup_D_rise.json", drop_point, r"grid points \[\(0.5, 1.5\)\] are missing"),
    ("setup_D_rise.json", move_point, "data_transition 0.3 is not on the axis"),
    ("hold_D_fall.json", repeat_point, "given twice"),
    ("hold_D_fall.json", set_point("pushout", float("nan")), "pushout is nan"),
    ("hold_D_fall.json", set_point("pushout", float("inf")), "pushout is inf"),
    ("hold_D_fall.json", set_point("pushout", "0.1"), "not a finite number"),
    ("hold_D_fall.json", set_point("pushout", None), "not a finite number"),
    ("hold_D_rise.json", set_point("clock_transition", True), "not a finite number"),
    ("hold_D_rise.json", drop_key("points"), "missing key 'points'"),
    ("hold_D_rise.json", drop_key("fraction"), "missing key 'fraction'"),
    ("hold_D_rise.json", set_key("cell", "sky130_fd_sc_hd__dfxtp_2"), "cell is"),
    ("hold_D_rise.json", set_key("corner", SS), "corner is"),
    ("hold_D_rise.json", set_key("sense", "fall"), "sense is"),
    ("hold_D_rise.json", set_key("kind", "setup"), "kind is"),
    ("hold_D_rise.json", set_key("related_pin", "D"), "related_pin is"),
    ("setup_D_fall.json", set_key("fraction", 0.0), "fraction 0.0 lies outside"),
    ("setup_D_fall.json", set_key("fraction", 1.0), "fraction 1.0 lies outside"),
    ("setup_D_fall.json", set_key("index_2", [0.01, 0.5, 0.5]), "not strictly increasing"),
    ("setup_D_fall.json", set_key("index_1", []), "index_1 is not a list"),
    ("delay_Q.json", set_entry("cell_rise", 3, 2, float("nan")), "cell_rise entry is nan"),
    ("delay_Q.json", short_row, "cell_fall is not 7 rows of 7 values"),
    ("delay_Q.json", drop_key("fall_transition"), "missing key 'fall_transition'"),
    ("delay_Q.json", set_key("output", "Q_N"), "output is"),
    ("delay_Q.json", set_key("index_2", LOAD_AXIS[::-1]), "not strictly increasing"),
    ("capacitance.json", set_pin("CLK", "rise", 0.0), "CLK rise capacitance 0.0 is not positive"),
    ("capacitance.json", set_pin("D", "fall", float("nan")), "pin D fall is nan"),
    ("capacitance.json", drop_pin, "missing key 'D'"),
    ("capacitance.json", extra_pin, r"pins \['RESET_B'\] are not inputs"),
    ("capacitance.json", set_key("corner", SS), "corner is"),
    ("capacitance.json", drop_key("cell"), "missing key 'cell'"),
    ("capacitance.json", set_key("netlist", "plain"), "mix netlist kinds"),
    ("setup_D_rise.json", drop_key("netlist"), "mix netlist kinds"),
])
def test_garbled(tmp_path, name, change, message):
    results = write_results(tmp_path / "results")
    edit(results, name, change)
    with pytest.raises(CharacterisationError, match=message) as caught:
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")
    assert name in str(caught.value)


@pytest.mark.parametrize("name", ["setup_D_rise.json", "delay_Q.json", "capacitance.json"])
def test_bad_json(tmp_path, name):
    results = write_results(tmp_path / "results")
    (results / name).write_text('{"kit": "hd", ')
    with pytest.raises(CharacterisationError, match=f"{name}: cannot read results"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")


def test_limits_just_inside(tmp_path):
    results = write_results(tmp_path / "results")
    for sense in ("rise", "fall"):
        edit(results, f"setup_D_{sense}.json", set_key("fraction", 0.999))
        edit(results, f"hold_D_{sense}.json", set_key("fraction", 1e-6))
    edit(results, "capacitance.json", set_pin("CLK", "rise", 1e-9))
    out = tmp_path / "out.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, out)
    library = read_back(out)
    setup = timing(library, "D", "setup_rising")
    hold = timing(library, "D", "hold_rising")
    assert setup["violation_delay_degrade_pct"] == pytest.approx(99.9)
    assert hold["violation_delay_degrade_pct"] == pytest.approx(1e-4)


def test_command_with_quote(tmp_path):
    results = write_results(tmp_path / "results")
    with pytest.raises(CharacterisationError, match="quote"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib", command='say "hi"')


def set_figure(state, name, row, column, value):
    def change(data):
        data["clock_figures"][state][name][row][column] = value
    return change


def drop_figures(state, name=None):
    def change(data):
        if name is None:
            del data["clock_figures"][state]
        else:
            del data["clock_figures"][state][name]
    return change


def short_figure_row(data):
    data["clock_figures"]["low"]["fall_transition"][4].pop()


@pytest.mark.parametrize("cell, name, change, message", [
    (DFRTP, "clear_RESET_B.json", drop_key("index_1"), "missing key 'index_1'"),
    (DFRTP, "clear_RESET_B.json", drop_key("clock_figures"), "missing key 'clock_figures'"),
    (DFRTP, "clear_RESET_B.json", drop_figures("high"), "does not hold clock low and high"),
    (DFRTP, "clear_RESET_B.json", drop_figures("low", "cell_fall"),
     "clock_figures of clock low do not hold"),
    (DFRTP, "clear_RESET_B.json", set_figure("high", "cell_fall", 3, 3, float("inf")),
     r"cell_fall entry is inf, not a finite number \(clock high\)"),
    (DFRTP, "clear_RESET_B.json", set_figure("low", "fall_transition", 0, 0, "0.1"),
     r"not a finite number \(clock low\)"),
    (DFRTP, "clear_RESET_B.json", short_figure_row, r"7 rows of 7 values \(clock low\)"),
    (DFRTP, "clear_RESET_B.json", set_figure("high", "fall_transition", 6, 6, -float("inf")),
     r"fall_transition entry is -inf, not a finite number \(clock high\)"),
    (DFRTP, "clear_RESET_B.json", drop_figures("high", "fall_transition"),
     "clock_figures of clock high do not hold"),
    (DFRTP, "clear_RESET_B.json", set_key("clock_figures", [[0.1] * 7] * 7),
     "does not hold clock low and high"),
    (DFSTP, "preset_SET_B.json", set_figure("high", "cell_rise", 5, 2, float("nan")),
     r"cell_rise entry is nan, not a finite number \(clock high\)"),
    (DFRTP, "clear_RESET_B.json", set_key("timing_sense", "negative_unate"), "timing_sense is"),
    (DFRTP, "clear_RESET_B.json", set_key("timing_type", "preset"), "timing_type is"),
    (DFRTP, "clear_RESET_B.json", set_key("output", "Q_N"), "output is"),
    (DFRTP, "clear_RESET_B.json", set_key("corner", SS), "corner is"),
    (DFRTP, "clear_RESET_B.json", set_key("netlist", "plain"), "mix netlist kinds"),
    (DFSTP, "preset_SET_B.json", drop_figures("low", "rise_transition"),
     "clock_figures of clock low do not hold"),
    (DFSTP, "preset_SET_B.json", set_key("timing_sense", "positive_unate"), "timing_sense is"),
    (DFSTP, "preset_SET_B.json", set_key("related_pin", "CLK"), "related_pin is"),
    (DFRTP, "delay_Q.json", set_key("side_state", {"RESET_B": 0}), "side_state is"),
    (DFRTP, "delay_Q.json", set_key("side_state", {"RESET_B": True}), "side_state is"),
    (DFRTP, "delay_Q.json", set_key("side_state", {"RESET_B": 1.0}), "side_state is"),
    (DFRTP, "delay_Q.json", set_key("side_state", ["RESET_B"]), "side_state is"),
    (DFRTP, "setup_D_rise.json", set_key("side_state", {"SET_B": 1}), "side_state is"),
    (DFSTP, "hold_D_fall.json", set_key("side_state", {}), "side_state is"),
    (DFRTP, "delay_Q.json", drop_key("sdf_cond"), "when is given without sdf_cond"),
    (DFRTP, "hold_D_rise.json", drop_key("when"), "sdf_cond is given without when"),
    (DFRTP, "hold_D_rise.json", drop_key("side_state"), "without a side_state"),
    (DFRTP, "setup_D_fall.json", set_key("when", "SET_B"), "when 'SET_B' does not name RESET_B"),
    (DFRTP, "setup_D_fall.json", set_key("sdf_cond", 'RESET_B == "1"'), "not a printable"),
    (DFRTP, "setup_D_fall.json", set_key("when", ""), "not a printable"),
    (DFRTP, "setup_D_fall.json", set_key("when", "!RESET_B"), "mixes conditions"),
    (DFSTP, "delay_Q.json", set_key("when", 1), "when 1 is not a printable"),
    (DFXTP, "delay_Q.json", set_key("side_state", {"RESET_B": 1}), "side_state is"),
])
def test_garbled_async(tmp_path, cell, name, change, message):
    results = write_results(tmp_path / "results", cell)
    edit(results, name, change)
    with pytest.raises(CharacterisationError, match=message) as caught:
        liberty.write_fragment("hd", TT, cell, results, tmp_path / "out.lib")
    assert name in str(caught.value)


def test_conditions_on_cell_without_side_state(tmp_path):
    results = write_results(tmp_path / "results")
    edit(results, "delay_Q.json", lambda data: data.update(when="RESET_B", sdf_cond="RESET_B == 1'b1"))
    with pytest.raises(CharacterisationError, match="delay_Q.json: when and sdf_cond are given"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "out.lib")


@pytest.mark.parametrize("cell, name", [(DFRTP, "clear_RESET_B.json"), (DFSTP, "preset_SET_B.json")])
def test_async_bad_json(tmp_path, cell, name):
    results = write_results(tmp_path / "results", cell)
    (results / name).write_text('{"kind": ')
    with pytest.raises(CharacterisationError, match=f"{name}: cannot read results"):
        liberty.write_fragment("hd", TT, cell, results, tmp_path / "out.lib")


# merge

def test_merge(tmp_path):
    reset_cell = "sky130_fd_sc_hd__dfrtp_4"
    second, _ = fragment(tmp_path, SS, reset_cell, inputs=("CLK", "D", "RESET_B"))
    first, _ = fragment(tmp_path, SS, DFXTP)
    merged = tmp_path / "sky130_fd_sc_hd__ss_n55C_1v60.lib"
    liberty.merge([first, second], merged, command="merge --kit hd --corner ss_n55C_1v60")

    text = merged.read_text()
    for line in ("define(violation_delay_degrade_pct", "default_operating_conditions",
                 "operating_conditions (", 'voltage_map("VPWR"', 'lu_table_template ("vio_3_3_1")',
                 "comment :", "time_unit"):
        assert text.count(line) == 1, line
    library = read_back(merged)
    assert kits.plain(library.args[0]) == "sky130_fd_sc_hd__ss_n55C_1v60"
    assert [kits.plain(cell.args[0]) for cell in library.get_groups("cell")] == [reset_cell, DFXTP]
    comment = library["comment"].value
    assert comment.startswith("twin-margin: merge --kit hd --corner ss_n55C_1v60. ")
    assert "extrapolate" in comment
    _, _, rows = table(timing(library, "D", "hold_rising", reset_cell), "fall_constraint")
    assert rows[0][2] == pytest.approx(1.73 * PUSHOUT["hold", "fall"](0.01, 1.5), abs=1e-9)


def test_merge_template_union(tmp_path):
    results = write_results(tmp_path / "results")
    data = constraint_results(DFXTP, TT, "hold", "D", "fall", index_2=[0.01, 0.25, 0.5, 1.5])
    (results / "hold_D_fall.json").write_text(json.dumps(data))
    refined = tmp_path / "refined.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, refined)
    other, _ = fragment(tmp_path, TT, "sky130_fd_sc_hd__dfrtp_4", inputs=("CLK", "D", "RESET_B"))
    merged = tmp_path / "merged.lib"
    liberty.merge([refined, other], merged)
    assert sorted(kits.templates(read_back(merged))) == ["del_1_7_7", "vio_3_3_1", "vio_3_4_1"]


def test_merge_other_corner(tmp_path):
    typical, _ = fragment(tmp_path, TT)
    cold, _ = fragment(tmp_path, SS, "sky130_fd_sc_hd__dfrtp_4", inputs=("CLK", "D", "RESET_B"))
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__dfrtp_4.lib holds library"):
        liberty.merge([typical, cold], tmp_path / "merged.lib")


def test_merge_same_cell(tmp_path):
    path, _ = fragment(tmp_path)
    with pytest.raises(CharacterisationError, match=f"cell {DFXTP} is given twice"):
        liberty.merge([path, path], tmp_path / "merged.lib")


@pytest.mark.parametrize("old, new, message", [
    ("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.7500000000",
     "header differs"),
    ('variable_2 : "constrained_pin_transition"', 'variable_2 : "related_pin_transition"',
     "lu_table_template vio_3_3_1 differs"),
])
def test_merge_headers_differ(tmp_path, old, new, message):
    first, _ = fragment(tmp_path)
    second, _ = fragment(tmp_path, TT, "sky130_fd_sc_hd__dfrtp_4", inputs=("CLK", "D", "RESET_B"))
    second.write_text(second.read_text().replace(old, new))
    with pytest.raises(CharacterisationError, match=f"dfrtp_4.lib: .*{message}"):
        liberty.merge([first, second], tmp_path / "merged.lib")


def test_merge_garbled(tmp_path):
    path, _ = fragment(tmp_path)
    path.write_text(path.read_text()[:-3])
    with pytest.raises(CharacterisationError, match=f"{DFXTP}.lib is not a fragment"):
        liberty.merge([path], tmp_path / "merged.lib")


def test_merge_bad_corner(tmp_path):
    path, _ = fragment(tmp_path)
    path.write_text(path.read_text().replace("__tt_025C_1v80", "__tt_25C_1v80", 1))
    with pytest.raises(CharacterisationError, match="library sky130_fd_sc_hd__tt_25C_1v80: corner"):
        liberty.merge([path], tmp_path / "merged.lib")


def test_merge_missing(tmp_path):
    with pytest.raises(CharacterisationError, match="absent.lib"):
        liberty.merge([tmp_path / "absent.lib"], tmp_path / "merged.lib")


def test_merge_nothing(tmp_path):
    with pytest.raises(CharacterisationError, match="no fragments"):
        liberty.merge([], tmp_path / "merged.lib")


# readers

def libraries(tmp_path, corner):
    first, _ = fragment(tmp_path, corner)
    second, _ = fragment(tmp_path, corner, "sky130_fd_sc_hd__dfrtn_1", clock="CLK_N",
                         inputs=("CLK_N", "D", "RESET_B"))
    merged = tmp_path / f"sky130_fd_sc_hd__{corner}.lib"
    liberty.merge([first, second], merged)
    return [(first, 1), (merged, 2)]


def complaints(output):
    return [line for line in output.splitlines()
            if "warning" in line.lower() or "error" in line.lower()]


@pytest.mark.parametrize("corner", [TT, SS])
def test_opensta_reads(tmp_path, corner):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    for path, count in libraries(tmp_path, corner):
        script = tmp_path / "read.tcl"
        script.write_text(
            f"read_liberty {path}\n"
            f"puts \"cells [llength [get_lib_cells */*]]\"\n"
        )
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert complaints(output) == [], output
        assert f"cells {count}" in output, output


@pytest.mark.parametrize("corner", [TT, SS])
def test_yosys_reads(tmp_path, corner):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    for path, count in libraries(tmp_path, corner):
        run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert complaints(output) == [], output
        assert f"Imported {count} cell types from liberty file." in output, output


def reset_libraries(tmp_path, kit):
    kit_info = kits.kit(kit)
    paths = []
    for cell in ("dfrtp_4", "dfstp_2"):
        path, left_out = fragment(tmp_path, SS, kit_info.cell_name(cell), kit=kit)
        assert left_out == []
        paths.append((path, 1))
    merged = tmp_path / f"{kit_info.library}__{SS}.lib"
    liberty.merge([path for path, _ in paths], merged)
    return paths + [(merged, 2)]


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_opensta_reads_reset_cells(tmp_path, kit):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    for path, count in reset_libraries(tmp_path, kit):
        script = tmp_path / "read.tcl"
        script.write_text(
            f"read_liberty {path}\n"
            f"puts \"cells [llength [get_lib_cells */*]]\"\n"
            "foreach cell [get_lib_cells */*] { report_lib_cell [get_full_name $cell] }\n"
        )
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert complaints(output) == [], output
        assert f"cells {count}" in output, output

        # each cell reports an asynchronous arc per clock state and three arcs under its side state
        reported = 0
        for cell, pin, edges in (("dfrtp_4", "RESET_B", "v -> v"), ("dfstp_2", "SET_B", "v -> ^")):
            heading = f"Cell {kits.kit(kit).cell_name(cell)}\n"
            if heading not in output:
                continue
            report = output.split(heading)[1].split("\nCell ")[0]
            for when in ("!CLK", "CLK"):
                assert f" {pin} -> Q\n  Reg Set/Clr\n  when {when}\n  {edges}" in report, report
            assert report.count(f"  when {pin}\n") == 3, report
            reported += 1
        assert reported == count, output


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_yosys_reads_reset_cells(tmp_path, kit):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    for path, count in reset_libraries(tmp_path, kit):
        run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                             capture_output=True, text=True, timeout=120)
        output = run.stdout + run.stderr
        assert run.returncode == 0, output
        assert complaints(output) == [], output
        assert f"Imported {count} cell types from liberty file." in output, output


@pytest.mark.parametrize("swap", [False, True])
def test_opensta_takes_the_slower_clock_state(tmp_path, swap):
    # the clock low has the slower delay and the clock high the slower transition, then the reverse
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    results = write_results(tmp_path / "results", DFRTP)
    path = results / "clear_RESET_B.json"
    data = json.loads(path.read_text())
    if swap:
        figures = data["clock_figures"]
        figures["low"], figures["high"] = figures["high"], figures["low"]
    path.write_text(json.dumps(data))
    out = tmp_path / "out.lib"
    liberty.write_fragment("hd", TT, DFRTP, results, out)
    (tmp_path / "top.v").write_text(
        "module top(input RST, input CK, input D, output Q);\n"
        f"  {DFRTP} u (.CLK(CK), .D(D), .RESET_B(RST), .Q(Q));\nendmodule\n")
    script = tmp_path / "path.tcl"
    script.write_text(
        f"read_liberty {out}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "set sta_preset_clear_arcs_enabled 1\n"
        "create_clock -name clk -period 10 [get_ports CK]\n"
        "set_input_delay 0 -clock clk [get_ports {RST D}]\n"
        "set_output_delay 0 -clock clk [get_ports Q]\n"
        "set_input_transition 0.1 [get_ports RST]\nset_load 0.01 [get_ports Q]\n"
        "report_checks -from [get_ports RST] -to [get_ports Q] -digits 5 -fields {slew}\n"
        "report_dcalc -from [get_pins u/RESET_B] -to [get_pins u/Q] -digits 5\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and complaints(output) == [], output

    arrival = re.search(r"^\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ v u/Q ", output, re.M)
    delays = [float(value) for value in re.findall(r"^Delay = ([\d.]+)", output, re.M)]
    slews = [float(value) for value in re.findall(r"^Slew = ([\d.]+)", output, re.M)]
    assert arrival and len(delays) == 2 and len(slews) == 2, output
    assert delays[0] != delays[1] and slews[0] != slews[1]
    assert float(arrival.group(2)) == max(delays)
    assert float(arrival.group(1)) == max(slews)
    # the slower delay and the slower transition come from different clock states
    assert delays.index(max(delays)) != slews.index(max(slews))


# device model sets and the kit's own criterion

KIT_SHIFT = -0.0123


def with_kit_criterion(folder, fraction=0.10):
    for name in ("setup_D_rise.json", "setup_D_fall.json", "hold_D_rise.json", "hold_D_fall.json"):
        def add(data):
            data["kit_fraction"] = fraction
            for point in data["points"]:
                point["kit_pushout"] = point["pushout"] + KIT_SHIFT
                point["kit_pushout_clock_to_q"] = point["nominal"] * (1 + fraction)
        edit(folder, name, add)


def test_comment_names_the_netlist_kind_and_model_set(tmp_path):
    path, _ = fragment(tmp_path)
    comment = read_back(path)["comment"].value
    assert "Made with extracted netlists and the combined device models" in comment
    assert "kit's criterion" not in comment


def test_kit_criterion_library(tmp_path):
    results = write_results(tmp_path / "results")
    with_kit_criterion(results)
    out = tmp_path / "kit.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, out, criterion="kit")

    library = read_back(out)
    assert "constraints at the kit's criterion" in library["comment"].value
    group = timing(library, "D", "setup_rising")
    assert float(kits.plain(group["violation_delay_degrade_pct"])) == 10.0
    _, _, rows = table(group, "rise_constraint")
    assert rows[2][1] == pytest.approx(PUSHOUT["setup", "rise"](1.5, 0.5) + KIT_SHIFT, abs=1e-9)
    _, _, rows = table(timing(library, "D", "hold_rising"), "fall_constraint")
    assert rows[0][2] == pytest.approx(PUSHOUT["hold", "fall"](0.01, 1.5) + KIT_SHIFT, abs=1e-9)
    # delays are the same in both criteria
    written = tmp_path / "written.lib"
    liberty.write_fragment("hd", TT, DFXTP, results, written)
    assert table(timing(library, "Q", "rising_edge"), "cell_rise") == \
        table(timing(read_back(written), "Q", "rising_edge"), "cell_rise")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("kit_fraction"), "missing key 'kit_fraction'"),
    (lambda data: data["points"][4].pop("kit_pushout"), "missing key 'kit_pushout'"),
    (lambda data: data["points"][4].update(kit_pushout="late"), "kit_pushout is 'late'"),
])
def test_kit_criterion_missing_or_garbled_fails(tmp_path, change, message):
    results = write_results(tmp_path / "results")
    with_kit_criterion(results)
    edit(results, "hold_D_rise.json", change)
    with pytest.raises(CharacterisationError, match=f"hold_D_rise.json: .*{message}"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "kit.lib", criterion="kit")


@pytest.mark.parametrize("change", [lambda data: data.update(models="discrete"),
                                    lambda data: data.pop("models")])
def test_results_of_two_model_sets_are_not_mixed(tmp_path, change):
    results = write_results(tmp_path / "results")
    edit(results, "hold_D_fall.json", change)
    with pytest.raises(CharacterisationError, match="mix device model sets"):
        liberty.write_fragment("hd", TT, DFXTP, results, tmp_path / "mixed.lib")


def discrete_fragment(tmp_path, cell=DFXTP, **options):
    results = write_results(tmp_path / "discrete" / cell, cell, **options)
    for path in results.glob("*.json"):
        edit(results, path.name, lambda data: data.update(models="discrete"))
    out = tmp_path / "discrete" / f"{cell}.lib"
    liberty.write_fragment("hd", TT, cell, results, out)
    return out


def test_discrete_library_stays_out_of_lib(tmp_path):
    path = discrete_fragment(tmp_path)
    assert "the discrete device models" in read_back(path)["comment"].value

    with pytest.raises(CharacterisationError, match="discrete device models is a study"):
        liberty.merge([path], liberty.ROOT / "lib" / "nokit.lib")
    assert not (liberty.ROOT / "lib" / "nokit.lib").exists()
    merged = tmp_path / "merged.lib"
    liberty.merge([path], merged)
    assert "the discrete device models" in read_back(merged)["comment"].value


def test_merge_of_two_model_sets_fails(tmp_path):
    combined, _ = fragment(tmp_path, TT, "sky130_fd_sc_hd__dfrtp_4", inputs=("CLK", "D", "RESET_B"))
    discrete = discrete_fragment(tmp_path)
    with pytest.raises(CharacterisationError, match="were made differently"):
        liberty.merge([combined, discrete], tmp_path / "merged.lib")


def test_merge_of_a_fragment_naming_no_model_set_fails(tmp_path):
    path, _ = fragment(tmp_path)
    path.write_text(path.read_text().replace(". Made with", ". Made by"))
    with pytest.raises(CharacterisationError, match="names no netlist kind and model set"):
        liberty.merge([path], tmp_path / "merged.lib")


# bias of the nearest shipped corners

def test_target_corner_states_the_bias_of_the_nearest_shipped_corners(tmp_path):
    path, _ = fragment(tmp_path, SS)
    comment = read_back(path)["comment"].value
    assert ("Bias of the combined device models against the kit at the nearest shipped corners, "
            "median signed error of ss_n40C_1v60 / ss_100C_1v60 (test case run): "
            "cell_rise -8.3 / -11.2 %") in comment
    assert "hold -0.5 / -3.4 %" in comment
    assert "125 C. Bias of the combined" in comment and ".." not in comment
    # discrete minus combined of the case, 12.3 ps at every figure
    assert ("Spread of the discrete against the combined device models here for dfxtp_1, at the "
            "smallest and largest slews: setup +12.3 to +12.3 ps, hold +12.3 to +12.3 ps, "
            "clock-to-Q +12.3 to +12.3 ps") in comment

    merged = tmp_path / "merged.lib"
    liberty.merge([path], merged)
    assert comment.split("extrapolate")[1] == \
        read_back(merged)["comment"].value.split("extrapolate")[1]


def test_shipped_corner_states_no_bias(tmp_path):
    path, _ = fragment(tmp_path, TT)
    assert "Bias" not in read_back(path)["comment"].value


@pytest.mark.parametrize("text, message", [(None, "cannot read the bias file"),
                                           ("{", "cannot read the bias file"),
                                           ('{"run": "x", "bias": {}, "error": {}}',
                                            "holds no corner of kit hd")])
def test_target_corner_without_a_bias_fails(tmp_path, monkeypatch, text, message):
    bias = tmp_path / "bias.json"
    if text is not None:
        bias.write_text(text)
    monkeypatch.setattr(liberty, "BIAS_FILE", bias)
    with pytest.raises(CharacterisationError, match=message):
        fragment(tmp_path, SS)


def test_committed_bias_serves_every_released_target_corner():
    for kit in ("hd", "hdll"):
        sentence = liberty.bias_sentence(ROOT / "twin_margin" / "bias.json", kit,
                                                    SS)
        assert sentence.startswith("Bias of the combined device models")


def test_target_corner_without_a_model_spread_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "SPREAD", {"hd": tmp_path / "models.json"})
    with pytest.raises(CharacterisationError, match="cannot read the model spread"):
        fragment(tmp_path, SS)


def test_withheld_arc_is_left_out_and_named(tmp_path):
    results = write_results(tmp_path / "results")
    out = tmp_path / "out.lib"

    left_out = liberty.write_fragment("hd", TT, DFXTP, results, out,
                                      withheld=["setup_D_fall", "delay_Q_N"])

    assert left_out == ["setup_D_fall"]
    library = read_back(out)
    group = timing(library, "D", "setup_rising")
    assert group.get_groups("fall_constraint") == []
    assert len(group.get_groups("rise_constraint")) == 1
    assert len(timing(library, "D", "hold_rising").get_groups("fall_constraint")) == 1
    assert f"Arcs left out: {DFXTP}/setup_D_fall" in library["comment"].value
