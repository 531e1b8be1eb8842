import json
from types import SimpleNamespace

import pytest

from twin_margin import CharacterisationError, pool, tables, temperature

CELL = "sky130_fd_sc_hd__dfxtp_1"


# grid values of the kit's sky130_fd_sc_hd__ss_n40C_1v60.lib, cell dfxtp_1, copied from its tables

def test_kit_points_of_hd_dfxtp_1_at_ss_n40C_1v60():
    found = temperature.kit_points("hd", "dfxtp_1", "ss_n40C_1v60")
    assert (found["cell"], found["temperature"], found["vdd"]) == (CELL, -40.0, 1.6)
    assert found["degrade_pct"] == 10.0
    smallest = {arc: found["constraints"][arc]["smallest"]["constraint"]
                for arc in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    assert smallest == pytest.approx({"setup_rise": 0.1155254, "setup_fall": 0.3462383,
                                      "hold_rise": -0.0547627, "hold_fall": -0.1060322},
                                     abs=1e-9)
    assert found["constraints"]["setup_rise"]["smallest"]["read"] == "grid"
    delay = found["clock_to_q"]["smallest"]
    assert (delay["clock_transition"], delay["load"]) == (0.01, 0.0005)
    assert delay["cell_rise"] == pytest.approx(0.6110987, abs=1e-9)
    assert delay["cell_fall"] == pytest.approx(0.5375306, abs=1e-9)

    # 1.5 ns lies between the rows at 0.629961 and 1.77477 ns of the kit's clock axis
    largest = found["clock_to_q"]["largest"]
    share = (1.5 - 0.629961) / (1.77477 - 0.629961)
    assert largest["cell_rise"] == pytest.approx(0.9103984 + share * (1.3124303 - 0.9103984),
                                                 abs=1e-9)
    assert largest["read"] == "interpolated"


@pytest.mark.parametrize("kit, corner, message", [
    ("hd", "ss_n40C_1v99", "ships no Liberty for corner ss_n40C_1v99"),
    ("nokit", "ss_n40C_1v60", "unknown kit 'nokit'"),
])
def test_missing_kit_corner_is_refused(kit, corner, message):
    with pytest.raises(CharacterisationError, match=message):
        temperature.kit_points(kit, "dfxtp_1", corner)


class StubbedSearch:
    def __init__(self, simulator, bench, arc, clock_transition, data_transition):
        self.arc, self.clock_transition = arc, clock_transition

    def run(self):
        offset = {"setup": 100e-12, "hold": -50e-12}[self.arc.kind] + self.clock_transition / 10
        return SimpleNamespace(pass_fail=offset - 20e-12, pushout=offset, nominal=600e-12,
                               simulations=31)


def test_points_assembly_with_stubbed_search(monkeypatch):
    delays = []

    def delay_point(simulator, bench, output, clock_transition, load, thresholds):
        delays.append((output, clock_transition, load, thresholds["rise"]))
        return {"cell_rise": 700e-12 + clock_transition / 2, "cell_fall": 650e-12}

    monkeypatch.setattr(temperature, "Search", StubbedSearch)
    monkeypatch.setattr(tables, "delay_point", delay_point)
    monkeypatch.setattr(pool, "enter_run_folder", lambda: None)
    monkeypatch.setattr(pool, "simulator", lambda use_cache=True: None)

    found = temperature.points("hd", "dfxtp_1", "ss_n55C_1v60", "discrete", 25e-12)
    assert (found["cell"], found["models"], found["temperature"], found["vdd"]) == \
        (CELL, "discrete", -55.0, 1.6)
    assert found["constraint_step"] == pytest.approx(25)
    assert found["points"]["constraint"]["setup"] == {"smallest": [0.01, 0.01],
                                                      "largest": [1.5, 1.5]}
    assert found["points"]["delay"] == {"smallest": [0.01, 0.0005], "largest": [1.5, 0.0005]}
    assert sorted(found["constraints"]) == ["hold_fall", "hold_rise", "setup_fall", "setup_rise"]
    largest = found["constraints"]["setup_rise"]["largest"]
    assert largest["pushout"] == pytest.approx(0.25)
    assert largest["pass_fail"] == pytest.approx(0.23)
    assert (largest["nominal"], largest["simulations"]) == (pytest.approx(0.6), 31)
    assert found["constraints"]["hold_fall"]["smallest"]["pushout"] == pytest.approx(-0.049)
    assert found["clock_to_q"]["largest"]["cell_rise"] == pytest.approx(1.45)
    assert found["clock_to_q"]["smallest"]["cell_fall"] == pytest.approx(0.65)
    assert delays == [("Q", pytest.approx(0.01e-9), pytest.approx(0.0005e-12), (0.2, 0.8)),
                      ("Q", pytest.approx(1.5e-9), pytest.approx(0.0005e-12), (0.2, 0.8))]
    json.dumps(found, allow_nan=False)


def test_failed_search_raises(monkeypatch):
    class Failing(StubbedSearch):
        def run(self):
            raise CharacterisationError("no result within 64 simulations")

    monkeypatch.setattr(temperature, "Search", Failing)
    monkeypatch.setattr(pool, "enter_run_folder", lambda: None)
    monkeypatch.setattr(pool, "simulator", lambda use_cache=True: None)
    with pytest.raises(CharacterisationError, match="within 64 simulations"):
        temperature.points("hd", "dfxtp_1", "ss_n55C_1v60", "combined", 25e-12)


def test_run_sorts_by_model_set_and_temperature(monkeypatch):
    def points(kit, cell, corner, models, constraint_step):
        return {"corner": corner, "models": models,
                "temperature": {"ss_150C_1v60": 150.0, "ss_n55C_1v60": -55.0}[corner]}

    monkeypatch.setattr(temperature, "points", points)
    found = temperature.run("hd", "dfxtp_1", ["ss_150C_1v60", "ss_n55C_1v60"],
                            ["discrete", "combined"], jobs=1)
    assert [(entry["models"], entry["temperature"]) for entry in found] == [
        ("combined", -55.0), ("combined", 150.0), ("discrete", -55.0), ("discrete", 150.0)]


def test_command_refuses_a_kit_corner_the_kit_lacks(tmp_path, capsys):
    out = tmp_path / "temperature.json"
    code = temperature.main(["--kit", "hd", "--cell", "dfxtp_1", "--corner", "ss_n55C_1v60",
                             "--kit-corner", "ss_n40C_1v99", "--constraint-step", "25",
                             "--out", str(out)])
    assert code == 2
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "ss_n40C_1v99" in error
    assert not out.exists()
