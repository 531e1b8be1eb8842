import copy
import json

import pytest

from twin_margin import ROOT, CharacterisationError, figures

PNG = b"\x89PNG\r\n\x1a\n"
FULL_RANGE = (-55.0, -40.0, 25.0, 100.0, 150.0)


def point(models, temperature):
    shift = 0.0004 * temperature + (0.01 if models == "discrete" else 0.0)

    def check(value):
        return {"smallest": {"clock_transition": 0.01, "data_transition": 0.01,
                             "pass_fail": value - 0.02, "pushout": value + shift,
                             "nominal": 0.6, "simulations": 30},
                "largest": {"clock_transition": 1.5, "data_transition": 1.5,
                            "pass_fail": 2 * value - 0.02, "pushout": 2 * value + shift,
                            "nominal": 0.9, "simulations": 30}}

    return {"kit": "hd", "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "made", "models": models,
            "process": "ss", "temperature": temperature, "vdd": 1.6, "pin": "D", "clock": "CLK",
            "output": "Q", "fraction": 0.05,
            "constraints": {"setup_rise": check(0.12), "setup_fall": check(0.3),
                            "hold_rise": check(-0.05), "hold_fall": check(-0.1)},
            "clock_to_q": {"smallest": {"clock_transition": 0.01, "load": 0.0005,
                                        "cell_rise": 0.6 + shift, "cell_fall": 0.55 + shift},
                           "largest": {"clock_transition": 1.5, "load": 0.0005,
                                       "cell_rise": 1.2 + shift, "cell_fall": 1.1 + shift}}}


def kit_entry(temperature):
    def check(value):
        return {"smallest": {"clock_transition": 0.01, "data_transition": 0.01,
                             "constraint": value, "read": "grid"},
                "largest": {"clock_transition": 1.5, "data_transition": 1.5,
                            "constraint": 2 * value, "read": "interpolated"}}

    return {"kit": "hd", "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "made", "process": "ss",
            "temperature": temperature, "vdd": 1.6, "degrade_pct": 10.0,
            "constraints": {"setup_rise": check(0.11), "setup_fall": check(0.35),
                            "hold_rise": check(-0.05), "hold_fall": check(-0.1)},
            "clock_to_q": {"smallest": {"clock_transition": 0.01, "load": 0.0005,
                                        "cell_rise": 0.61, "cell_fall": 0.54, "read": "grid"},
                           "largest": {"clock_transition": 1.5, "load": 0.0005,
                                       "cell_rise": 1.21, "cell_fall": 1.12,
                                       "read": "interpolated"}}}


def study(temperatures=FULL_RANGE, kit_temperatures=(-40.0, 100.0)):
    return {"generated_by": "a case of the tests, not a measurement", "model_sets": ["combined", "discrete"],
            "points": [point(models, temperature) for models in ("combined", "discrete")
                       for temperature in temperatures],
            "kit": [kit_entry(temperature) for temperature in kit_temperatures]}


def test_picture_is_png_with_extrapolated_spans(tmp_path):
    out = tmp_path / "picture.png"
    spans = figures.temperature_picture(study(), out)
    assert spans == [(-55.0, -40.0), (125.0, 150.0)]
    assert out.read_bytes().startswith(PNG)

    again = tmp_path / "again.png"
    figures.temperature_picture(study(), again)
    assert again.read_bytes() == out.read_bytes()


@pytest.mark.parametrize("low, high, spans", [
    (-40.0, 125.0, []),
    (-40.5, 125.0, [(-40.5, -40.0)]),
    (-40.0, 125.5, [(125.0, 125.5)]),
    (-55.0, 150.0, [(-55.0, -40.0), (125.0, 150.0)]),
])
def test_shaded_spans_follow_the_model_range(tmp_path, low, high, spans):
    data = study((low, 25.0, high), kit_temperatures=())
    assert figures.temperature_picture(data, tmp_path / "picture.png") == spans


def test_command_writes_the_picture(tmp_path, capsys):
    data, out = tmp_path / "study.json", tmp_path / "doc" / "picture.png"
    data.write_text(json.dumps(study()))
    assert figures.main(["temperature", "--data", str(data), "--out", str(out)]) == 0
    assert out.read_bytes().startswith(PNG)
    assert "-55 to -40 C, 125 to 150 C" in capsys.readouterr().out


def without_figure(data):
    del data["points"][3]["clock_to_q"]["largest"]["cell_fall"]


def with_nan(data):
    data["points"][2]["constraints"]["setup_rise"]["smallest"]["pushout"] = float("nan")


def with_infinity(data):
    data["kit"][0]["clock_to_q"]["smallest"]["cell_rise"] = float("inf")


def without_discrete(data):
    data["points"] = [entry for entry in data["points"] if entry["models"] != "discrete"]


def with_word(data):
    data["points"][0]["temperature"] = "cold"


@pytest.mark.parametrize("garble, message", [
    (without_figure, "has no clock_to_q.largest.cell_fall"),
    (with_nan, "setup_rise.smallest.pushout is not a finite number"),
    (with_infinity, "cell_rise is not a finite number"),
    (without_discrete, "no point of the discrete model set"),
    (with_word, "temperature is 'cold', not a number"),
])
def test_garbled_data_is_refused_before_drawing(tmp_path, garble, message):
    data = copy.deepcopy(study())
    garble(data)
    path, out = tmp_path / "study.json", tmp_path / "picture.png"
    path.write_text(json.dumps(data))
    with pytest.raises(CharacterisationError, match=message):
        figures.temperature_picture(figures.load(path), out)
    assert not out.exists()


def test_missing_and_unreadable_files_are_refused(tmp_path, capsys):
    with pytest.raises(CharacterisationError, match="cannot read"):
        figures.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"points": [')
    with pytest.raises(CharacterisationError, match="is not JSON"):
        figures.load(garbled)
    out = tmp_path / "picture.png"
    assert figures.main(["temperature", "--data", str(garbled), "--out", str(out)]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not out.exists()


# bias map of the shipped-corner study

BIAS_CASE = ROOT / "tests" / "cases" / "bias.json"


def test_bias_picture(tmp_path):
    out = tmp_path / "bias.png"
    cells = figures.bias_picture(BIAS_CASE, out)

    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # six corners and two model sets of hd, three corners of hdll, seven table types each
    assert cells == {"hd": 12 * 7, "hdll": 6 * 7}


def test_bias_rows_in_corner_order_with_a_gap():
    data = json.loads(BIAS_CASE.read_text())
    del data["bias"]["hd"]["ss_n40C_1v60"]["combined"]["hold"]
    rows, kinds, values = figures.bias_cells(data)["hd"]
    assert rows[:2] == [("tt_025C_1v80", "combined"), ("tt_025C_1v80", "discrete")]
    assert rows[4] == ("ss_n40C_1v60", "combined")
    assert values[4][kinds.index("hold")] is None
    assert values[4][kinds.index("setup")] == -1.8


@pytest.mark.parametrize("text, message", [(None, "cannot read the bias file"),
                                           ("[1, 2]", "cannot read the bias file"),
                                           ('{"run": "x", "bias": {}, "error": {}}', "no kit")])
def test_bias_picture_of_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "bias.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        figures.bias_picture(path, tmp_path / "bias.png")
    assert not (tmp_path / "bias.png").exists()
