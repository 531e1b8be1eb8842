import json

import pytest

from twin_margin import CharacterisationError, seeds, tables, tasks
from twin_margin.search import PUSHOUT

from test_search_logic import BENCH, C0, SETUP_RISE, Model, hyperbola, no_decks  # noqa: F401

SHIPPED = ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
CELL = "sky130_fd_sc_hd__dfxtp_1"


def seed(index_1=(0.01, 0.5, 1.5), index_2=(0.01, 0.25, 0.5, 1.5), skip=None):
    points = [{"clock_transition": x, "data_transition": y, "pass_fail": 0.03 + 0.01 * x,
               "pushout": 0.08 + 0.01 * x + 0.02 * y, "nominal": 0.3}
              for x in index_1 for y in index_2 if (x, y) != skip]
    return {"index_1": list(index_1), "index_2": list(index_2), "points": points}


def test_seed_on_refined_axes_is_taken_in_grid_order():
    found = tables.check_seed(seed(), *SHIPPED)

    assert found["index_2"] == [0.01, 0.25, 0.5, 1.5]
    assert [(point["clock_transition"], point["data_transition"]) for point in found["points"]] == \
        [(x, y) for x in (0.01, 0.5, 1.5) for y in (0.01, 0.25, 0.5, 1.5)]


@pytest.mark.parametrize("given, message", [
    (seed(index_2=(0.01, 0.25, 1.5)), r"lacks the shipped points \[0.5\]"),
    (seed(skip=(0.5, 0.25)), "do not fill its axes"),
    (seed(index_1=(0.01, 1.5, 0.5)), "does not increase"),
    ({"index_1": [0.01], "points": []}, "garbled"),
    ({**seed(), "points": [{"clock_transition": 0.01}]}, "garbled"),
    ({**seed(), "points": [{**point, "pushout": point["pass_fail"] - 0.001}
                           for point in seed()["points"]]}, "failing side of pass-fail"),
    ({**seed(), "points": [{**point, "nominal": 0.0} for point in seed()["points"]]}, "holds"),
    ({**seed(), "points": [{**point, "pushout": float("nan")} for point in seed()["points"]]},
     "holds"),
])
def test_faulty_seed_fails(given, message):
    with pytest.raises(CharacterisationError, match=message):
        tables.check_seed(given, *SHIPPED)


def results(folder, refined=True):
    cell = folder / CELL
    cell.mkdir(parents=True)
    for arc in ("setup_D_rise", "hold_D_fall"):
        data = {"kind": arc.split("_")[0], "seed": seed(), **seed()}
        if refined:
            data["refinement"] = [{"probes": 16}]
        (cell / f"{arc}.json").write_text(json.dumps(data))
    (cell / "delay_Q.json").write_text(json.dumps({"output": "Q"}))


def test_seed_file_round_trip(tmp_path):
    results(tmp_path / "results")

    out = seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds",
                        "make libs at commit 0123456789ab")

    assert out.name == "sky130_fd_sc_hd__tt_025C_1v80.json"
    assert seeds.seed(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "hold_D_fall") == seed()
    assert set(seeds.read(out)["cells"][CELL]) == {"setup_D_rise", "hold_D_fall"}


def test_results_of_a_run_without_refinement_are_refused(tmp_path):
    results(tmp_path / "results", refined=False)

    with pytest.raises(CharacterisationError, match="was not made by a refining run"):
        seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")


def test_missing_or_garbled_seed_fails(tmp_path):
    results(tmp_path / "results")
    out = seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")

    with pytest.raises(CharacterisationError, match="holds no seed of .* setup_D_fall"):
        seeds.seed(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "setup_D_fall")
    with pytest.raises(CharacterisationError, match="cannot read the seeds"):
        seeds.seed(tmp_path / "seeds", "hd", "ss_n55C_1v60", CELL, "setup_D_rise")
    out.write_text(out.read_text()[:-20])
    with pytest.raises(CharacterisationError, match="cannot read the seeds"):
        seeds.seed(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "setup_D_rise")


def test_confirming_pass_reproduces_the_seeded_searches():
    model = hyperbola()
    simulator = Model(model)
    nominals = tables.Nominals(simulator, BENCH, SETUP_RISE, PUSHOUT, 0.5)
    first = tables.steps(simulator, BENCH, SETUP_RISE, PUSHOUT, nominals).search(0.5, 0.5)
    given = {"index_1": [0.5], "index_2": [0.5], "points": [first]}

    again = tables.confirm(Model(model), BENCH, SETUP_RISE, PUSHOUT, given)

    assert again[0]["pushout"] == pytest.approx(first["pushout"], abs=0.6e-3)
    assert again[0]["pass_fail"] == pytest.approx(first["pass_fail"], abs=0.5e-3)
    # the row's nominal is counted apart, so two bracket ends and at most two steps
    assert again[0]["simulations"] <= 4 < first["simulations"]
    assert again[0]["nominal"] == pytest.approx(C0 * 1e9, rel=0.01)


def test_seed_holds_tells_an_absent_table_from_a_garbled_file(tmp_path):
    results(tmp_path / "results")
    out = seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")

    assert seeds.holds(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "hold_D_fall")
    assert not seeds.holds(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "setup_D_fall")
    assert not seeds.holds(tmp_path / "seeds", "hd", "ss_n55C_1v60", CELL, "hold_D_fall")
    assert not seeds.holds(tmp_path / "seeds", "hd", "tt_025C_1v80", "nokit_cell", "hold_D_fall")
    out.write_text(out.read_text()[:-20])
    with pytest.raises(CharacterisationError, match="cannot read the seeds"):
        seeds.holds(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "hold_D_fall")


def test_results_searched_from_a_seed_give_the_same_seed_back(tmp_path):
    cell = tmp_path / "results" / CELL
    cell.mkdir(parents=True)
    (cell / "setup_D_rise.json").write_text(json.dumps(
        {"kind": "setup", "seed": seed(), **seed(), "seeded_from": {"commit": "0123456789ab"}}))

    seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")

    assert seeds.seed(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "setup_D_rise") == seed()


@pytest.mark.parametrize("arc, seeded", [("setup_D_rise", True), ("setup_D_fall", False)])
def test_refining_run_refines_seeded_tables_from_their_seeds(tmp_path, monkeypatch, arc, seeded):
    results(tmp_path / "results")
    seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds",
                  "make libs at commit 0123456789ab")
    monkeypatch.setattr(tables, "BUILD", tmp_path / "build")
    monkeypatch.setenv("TWIN_MARGIN_CACHE", str(tmp_path / "cache"))
    given = []

    def table(simulator, bench, description, kit, task, fraction, points, mode, seed,
              kit_criterion=False):
        given.append((mode, seed))
        return {"kind": task[1]}
    monkeypatch.setattr(tables, "constraint_table", table)
    monkeypatch.chdir(tmp_path)

    name, passed, note = tasks.run_task("hd", CELL, "tt_025C_1v80", "extracted",
                                         ("constraint", *arc.split("_")), mode="refine",
                                         seeds=str(tmp_path / "seeds"))

    assert passed, note
    assert given[0][0] == "refine"
    written = json.loads((tmp_path / "build" / "results" / "hd" / "tt_025C_1v80" / CELL /
                          f"{arc}.json").read_text())
    assert "seeded_from" not in written
    if seeded:
        assert given[0][1] == seed()
        assert written["refined_from"]["command"] == "make libs at commit 0123456789ab"
    else:
        assert given[0][1] is None and "refined_from" not in written


@pytest.mark.parametrize("text", ["[1, 2]", "7", '{"kind": "setup"', ""])
def test_result_that_is_not_an_object_fails(tmp_path, text):
    results(tmp_path / "results")
    (tmp_path / "results" / CELL / "setup_D_fall.json").write_text(text)

    with pytest.raises(CharacterisationError, match="setup_D_fall.json"):
        seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")


def test_seed_of_a_table_of_two_states_holds_each_point_in_its_own_state(tmp_path):
    # the refinement followed one state, and the other holds the point (0.5, 0.25) with
    # offsets 80 ps later, which the seed must give, not the followed state's
    table = seed()
    points = [{**point, "state": "D&!SCD"} for point in table["points"]]
    held = next(point for point in points
                if (point["clock_transition"], point["data_transition"]) == (0.5, 0.25))
    held.update(pass_fail=held["pass_fail"] + 0.08, pushout=held["pushout"] + 0.08,
                state="!D&SCD")
    cell = tmp_path / "results" / CELL
    cell.mkdir(parents=True)
    (cell / "setup_SCE_rise.json").write_text(json.dumps(
        {"kind": "setup", "seed": {**table, "points": [{**point, "state": "D&!SCD"}
                                                        for point in table["points"]]},
         "index_1": table["index_1"], "index_2": table["index_2"], "points": points,
         "refinement": [{}]}))

    seeds.collect("hd", [CELL], "tt_025C_1v80", tmp_path / "results", tmp_path / "seeds", "x")

    found = seeds.seed(tmp_path / "seeds", "hd", "tt_025C_1v80", CELL, "setup_SCE_rise")
    assert held in found["points"]
    assert sum(point["state"] == "!D&SCD" for point in found["points"]) == 1
