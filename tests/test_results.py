import json

import pytest

from twin_margin import CharacterisationError, results

IDENTITY = {"kit": "hd", "cell": "sky130_fd_sc_hd__dfxtp_1", "corner": "tt_025C_1v80",
            "kind": "setup", "pin": "D", "sense": "rise"}
KEYS = ("pushout", "pass_fail")


def table():
    points = [{"clock_transition": clock, "data_transition": data,
               "pushout": 0.1 * clock + data, "pass_fail": 0.05 * clock + data}
              for clock in (0.01, 0.5) for data in (0.01, 0.2, 0.9)]
    return {**IDENTITY, "fraction": 0.1, "index_1": [0.01, 0.5], "index_2": [0.01, 0.2, 0.9],
            "points": points}


def read(tmp_path, data):
    path = tmp_path / "setup_D_rise.json"
    path.write_text(json.dumps(data))
    return results.constraint(path, results.load(path), IDENTITY, KEYS)


def test_table_is_placed_on_its_axes_whatever_the_point_order(tmp_path):
    data = table()
    data["points"].reverse()
    fraction, index_1, index_2, grid = read(tmp_path, data)

    assert fraction == 0.1
    assert (index_1, index_2) == ([0.01, 0.5], [0.01, 0.2, 0.9])
    assert grid[1][2] == {"clock_transition": 0.5, "data_transition": 0.9,
                          "pushout": pytest.approx(0.95), "pass_fail": pytest.approx(0.925)}
    assert grid[0][1]["pushout"] == pytest.approx(0.201)


@pytest.mark.parametrize("fraction", [1e-9, 0.999999])
def test_fraction_just_inside_is_read(tmp_path, fraction):
    assert read(tmp_path, table() | {"fraction": fraction})[0] == fraction


def drop(key):
    return lambda data: data.pop(key)


def drop_point_key(key):
    return lambda data: data["points"][2].pop(key)


def set_key(key, value):
    return lambda data: data.update({key: value})


def set_point(key, value):
    return lambda data: data["points"][2].update({key: value})


@pytest.mark.parametrize("change, message", [
    (drop("points"), "missing key 'points'"),
    (drop("fraction"), "missing key 'fraction'"),
    (drop("cell"), "missing key 'cell'"),
    (drop_point_key("pass_fail"), "point 2 missing key 'pass_fail'"),
    (set_point("pushout", float("nan")), "point 2 pushout is nan, not a finite number"),
    (set_point("pass_fail", float("inf")), "point 2 pass_fail is inf"),
    (set_point("pushout", "0.3"), "not a finite number"),
    (set_point("clock_transition", True), "not a finite number"),
    (set_key("index_2", [0.01, float("nan"), 0.9]), "index_2 entry is nan"),
    (set_key("index_2", [0.01, 0.9, 0.2]), "not strictly increasing"),
    (set_key("index_1", []), "index_1 is not a list"),
    (set_key("points", {}), "points is not a list"),
    (set_point("data_transition", 0.3), "data_transition 0.3 is not on the axis"),
    (lambda data: data["points"].__setitem__(1, dict(data["points"][0])), "given twice"),
    (lambda data: data["points"].pop(), r"grid points \[\(0.5, 0.9\)\] are missing"),
    (lambda data: data["points"].__setitem__(0, 3), "point 0 is not an object"),
    (set_key("fraction", 0.0), "fraction 0.0 lies outside"),
    (set_key("fraction", 1.0), "fraction 1.0 lies outside"),
    (set_key("corner", "ss_n55C_1v60"), "corner is 'ss_n55C_1v60', expected 'tt_025C_1v80'"),
    (set_key("sense", "fall"), "sense is 'fall', expected 'rise'"),
    (set_key("kit", "nokit"), "kit is 'nokit'"),
])
def test_garbled_table_fails_naming_the_file(tmp_path, change, message):
    data = table()
    change(data)
    with pytest.raises(CharacterisationError, match=message) as caught:
        read(tmp_path, data)
    assert "setup_D_rise.json" in str(caught.value)


@pytest.mark.parametrize("text, message", [
    ('{"kit": "hd", ', "cannot read results"),
    ("[1, 2]", "results are not a JSON object"),
    ("", "cannot read results"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "delay_Q.json"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=f"delay_Q.json: {message}"):
        results.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="capacitance.json: cannot read results"):
        results.load(tmp_path / "capacitance.json")


def test_matrix_must_match_its_axes(tmp_path):
    data = {"cell_rise": [[1.0, 2.0], [3.0, 4.0]]}
    assert results.matrix(data, "cell_rise", ([0.1, 0.2], [1.0, 2.0]), tmp_path) == data["cell_rise"]
    with pytest.raises(CharacterisationError, match="cell_rise is not 2 rows of 3 values"):
        results.matrix(data, "cell_rise", ([0.1, 0.2], [1.0, 2.0, 3.0]), tmp_path)
    with pytest.raises(CharacterisationError, match="cell_rise entry is nan"):
        results.matrix({"cell_rise": [[1.0, float("nan")], [3.0, 4.0]]}, "cell_rise",
                       ([0.1, 0.2], [1.0, 2.0]), tmp_path)


@pytest.mark.parametrize("change", [
    set_key("index_1", [0.01, float("nan")]),
    drop_point_key("pushout"),
    set_point("pushout", None),
    set_point("clock_transition", 0.7),
    set_key("fraction", 1.0),
])
def test_report_and_library_fail_alike(tmp_path, change):
    from twin_margin import liberty, report
    data = table()
    for point in data["points"]:
        point.update(nominal=0.3, pushout_clock_to_q=0.33)
    change(data)
    path = tmp_path / "setup_D_rise.json"
    path.write_text(json.dumps(data))
    messages = []
    for read_table in (lambda: liberty._constraint(path, results.load(path), IDENTITY),
                       lambda: report.read_arc(path, IDENTITY)):
        with pytest.raises(CharacterisationError) as caught:
            read_table()
        messages.append(str(caught.value))
    assert messages[0] == messages[1]
