import json
import inspect
import os
import subprocess
import sys

import pytest

from twin_margin import ROOT, CharacterisationError, cli, decks, kits, pool, tables, tasks
from twin_margin.search import PUSHOUT

CELL = "sky130_fd_sc_hd__dfxtp_1"
PS = 1e-12


@pytest.fixture(autouse=True)
def idle(monkeypatch):
    """Every command's work, replaced so that a check that lets a value through fails at once."""
    from twin_margin import liberty, seeds, study, unseen, validate

    def ran(*arguments, **keywords):
        raise AssertionError("the command ran")
    for module, name in ((study, "step_study"), (study, "constraint_step_study"),
                         (study, "speed_study"), (validate, "prepare"), (validate, "simulate_all"),
                         (unseen, "run_corners"), (seeds, "collect"), (liberty, "merge"),
                         (liberty, "write_fragment"), (tasks, "characterise")):
        monkeypatch.setattr(module, name, ran)


@pytest.fixture
def handed(monkeypatch, tmp_path):
    """The jobs and job count that characterise hands to the pool, which runs nothing."""
    given = {}

    def characterise(found, jobs=2):
        given["jobs"], given["count"] = list(found), jobs
        # every arc ends with its result file, so the run passes
        for job in given["jobs"]:
            folder = tables.results_dir(job[0], job[2], job[1])
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{tables.task_name(job[4])}.json").write_text("{}")
        return []
    monkeypatch.setattr(tasks, "characterise", characterise)
    monkeypatch.setattr(tables, "join_rows", lambda *arguments: None)
    monkeypatch.setattr(tables, "BUILD", tmp_path / "build")
    monkeypatch.setattr(tables, "netlist_path", lambda kit, cell, kind: tmp_path / "none.spice")
    return given


def run(capsys, *arguments):
    try:
        status = cli.main(list(arguments))
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().err


def characterise(capsys, *arguments, corner="tt_025C_1v80", arc="setup_D_rise"):
    return run(capsys, "characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", corner,
               "--arc", arc, *arguments)


def bound(job):
    return inspect.signature(tasks.run_task).bind(*job).arguments


# fraction

@pytest.mark.parametrize("text", ["0", "0.5000001", "10", "-0.1", "nan", "inf", "tenth"])
def test_fraction_refused(capsys, handed, text):
    status, error = characterise(capsys, "--fraction", text)
    assert status == 2
    assert f"fraction {text}" in error or f"fraction {text!r}" in error
    assert "jobs" not in handed


@pytest.mark.parametrize("text, value", [("0.5", 0.5), ("0.0000001", 1e-7)])
def test_fraction_inside(capsys, handed, text, value):
    assert characterise(capsys, "--fraction", text)[0] == 0
    assert [bound(job)["fraction"] for job in handed["jobs"]] == [value]


def test_fraction_default(capsys, handed):
    assert characterise(capsys)[0] == 0
    assert bound(handed["jobs"][0])["fraction"] == PUSHOUT


# job count

@pytest.mark.parametrize("command", ["characterise", "unseen", "validate", "constraint-step-study"])
@pytest.mark.parametrize("text", ["0", "-3", "two", "1.5"])
def test_job_count_refused(capsys, command, text):
    status, error = run(capsys, command, "--kit", "hd", "--cell", "dfxtp_1",
                        "--corner", "tt_025C_1v80", "--jobs", text)
    assert status == 2
    assert f"job count {text}" in error or f"job count {text!r}" in error


def test_one_job(capsys, handed):
    assert characterise(capsys, "--jobs", "1")[0] == 0
    assert handed["count"] == 1


# supply

@pytest.mark.parametrize("kit_name, span", [("hd", (1.28, 1.95)), ("hdll", (1.44, 1.95))])
def test_supply_range_of_the_shipped_corners(kit_name, span):
    assert kits.supply_range(kits.kit(kit_name)) == span


@pytest.mark.parametrize("kit_name, corner", [
    ("hd", "ss_n40C_1v27"), ("hd", "ff_n40C_1v96"), ("hdll", "ss_n40C_1v43"),
    ("hdll", "ff_100C_1v96"), ("hd", "tt_025C_9v99"),
])
def test_supply_outside_refused(kit_name, corner):
    with pytest.raises(CharacterisationError, match=f"corner {corner}: supply "):
        kits.check_corner(kits.kit(kit_name), corner)


@pytest.mark.parametrize("kit_name, corner", [
    ("hd", "ss_n40C_1v28"), ("hd", "ff_n40C_1v95"), ("hdll", "ss_n40C_1v44"),
    ("hdll", "ff_100C_1v95"), ("hdll", "ss_n55C_1v60"),
])
def test_supply_inside(kit_name, corner):
    assert kits.check_corner(kits.kit(kit_name), corner).name == corner


@pytest.mark.parametrize("command", ["characterise", "liberty", "merge", "seeds", "unseen",
                                     "validate", "step-study", "constraint-step-study",
                                     "speed-study"])
def test_every_command_refuses_the_supply(capsys, handed, command):
    arguments = ["--out-dir", "unused"] if command == "seeds" else []
    status, error = run(capsys, command, "--kit", "hd", "--cell", "dfxtp_1",
                        "--corner", "tt_025C_9v99", *arguments)
    assert status == 2
    assert "tt_025C_9v99" in error and "9.99 V" in error
    assert "jobs" not in handed


def test_supply_at_the_edge_is_characterised(capsys, handed):
    assert characterise(capsys, "--constraint-step", "25", corner="ss_n40C_1v28")[0] == 0
    assert [bound(job)["corner_name"] for job in handed["jobs"]] == ["ss_n40C_1v28"]


# build folder

def test_liberty_into_a_build_folder_outside_the_project(capsys, monkeypatch, tmp_path):
    from twin_margin import liberty
    build = tmp_path / "build"
    assert not build.is_relative_to(ROOT)

    def fragment(kit, corner, cell, results, out, command=None, criterion="written", withheld=()):
        out.write_text("library () {}\n")
        return []
    monkeypatch.setattr(cli, "BUILD", build)
    monkeypatch.setattr(liberty, "write_fragment", fragment)

    status = cli.main(["liberty", "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80"])

    out = build / "lib" / "hd" / "tt_025C_1v80" / f"{CELL}.lib"
    assert status == 0 and out.is_file()
    assert f"wrote {out}" in capsys.readouterr().out


def test_relative_build_folder_is_made_absolute(tmp_path):
    environment = dict(os.environ, TWIN_MARGIN_BUILD="elsewhere", PYTHONPATH=str(ROOT))
    completed = subprocess.run([sys.executable, "-c", "import twin_margin; print(twin_margin.BUILD)"],
                               cwd=tmp_path, env=environment, capture_output=True, text=True,
                               check=True)
    assert completed.stdout.strip() == str(tmp_path / "elsewhere")


# constraint step

def test_studied_steps():
    assert tables.constraint_step_at("tt_025C_1v80") == 100 * PS
    assert tables.constraint_step_at("ss_n55C_1v60") == 25 * PS
    assert tables.constraint_step_at("ss_150C_1v60") == 25 * PS
    assert tables.constraint_step_at("tt_025C_1v80", 40 * PS) == 40 * PS


@pytest.mark.parametrize("corner", ["ff_150C_1v95", "tt_025C_1v79", "ss_n40C_1v60"])
def test_unstudied_corner_refused_by_name(corner):
    with pytest.raises(CharacterisationError, match=f"corner {corner} has no constraint step"):
        tables.constraint_step_at(corner)


@pytest.mark.parametrize("command", ["characterise", "unseen", "validate"])
def test_commands_refuse_an_unstudied_corner(capsys, handed, command):
    status, error = run(capsys, command, "--kit", "hd", "--cell", "dfxtp_1",
                        "--corner", "ff_150C_1v95")
    assert status == 2
    assert "ff_150C_1v95" in error and "--constraint-step" in error
    assert "jobs" not in handed


def test_unstudied_corner_with_a_step(capsys, handed):
    assert characterise(capsys, "--constraint-step", "12.5", corner="ff_150C_1v95")[0] == 0
    assert [bound(job)["constraint_step"] for job in handed["jobs"]] == [12.5 * PS]


def test_unstudied_corner_without_constraint_arcs(capsys, handed):
    assert characterise(capsys, corner="ff_150C_1v95", arc="delay_Q")[0] == 0
    assert {bound(job)["constraint_step"] for job in handed["jobs"]} == {None}


def test_studied_corner_takes_its_own_step(capsys, handed):
    status, _ = run(capsys, "characterise", "--kit", "hd", "--cell", "dfxtp_1",
                    "--corner", "tt_025C_1v80", "--corner", "ss_n55C_1v60")
    assert status == 0
    assert {bound(job)["constraint_step"] for job in handed["jobs"]} == {None}


@pytest.mark.parametrize("text", ["0", "-25", "nan", "inf", "fine"])
def test_step_refused(capsys, handed, text):
    status, error = characterise(capsys, "--constraint-step", text, corner="ff_150C_1v95")
    assert status == 2
    assert f"argument --constraint-step: step {text}" in error or f"step {text!r}" in error


def test_benches_of_studied_and_unstudied_corners():
    assert tables.bench_for("hd", CELL, "tt_025C_1v80", "extracted")[0].constraint_step == 100 * PS
    assert tables.bench_for("hd", CELL, "ss_n55C_1v60", "extracted")[0].constraint_step == 25 * PS
    given = tables.bench_for("hd", CELL, "ff_150C_1v95", "extracted", constraint_step=40 * PS)[0]
    assert given.constraint_step == 40 * PS
    assert "40.0000p" in decks.constraint_deck(given, "setup", "D", "rise", 1e-9, 1e-9, 1e-10,
                                               1e-11, 1e-11, 1e-15).text

    bare = tables.bench_for("hd", CELL, "ff_150C_1v95", "extracted")[0]
    with pytest.raises(CharacterisationError, match="ff_150C_1v95: the corner has no constraint step"):
        decks.constraint_deck(bare, "setup", "D", "rise", 1e-9, 1e-9, 1e-10, 1e-11, 1e-11, 1e-15)


def test_unseen_bench_halves_the_given_step():
    from twin_margin import unseen
    assert unseen.direct_bench("hd", CELL, "ss_n55C_1v60").constraint_step == 12.5 * PS
    assert unseen.direct_bench("hd", CELL, "ff_150C_1v95", 30 * PS).constraint_step == 15 * PS
    with pytest.raises(CharacterisationError, match="corner ff_150C_1v95 has no constraint step"):
        unseen.direct_bench("hd", CELL, "ff_150C_1v95")


def test_tables_to_refine_are_handed_out_first(capsys, handed, tmp_path):
    from twin_margin import seeds
    folder = tmp_path / "seeds"
    folder.mkdir()
    seed = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5],
            "points": [{"clock_transition": x, "data_transition": y, "pass_fail": 0.01,
                        "pushout": 0.02, "nominal": 0.3}
                       for x in (0.01, 0.5, 1.5) for y in (0.01, 0.5, 1.5)]}
    (folder / "sky130_fd_sc_hd__tt_025C_1v80.json").write_text(json.dumps(
        {"generator": seeds.GENERATOR, "cells": {CELL: {"setup_D_rise": seed}}}))
    assert seeds.holds(folder, "hd", "tt_025C_1v80", CELL, "setup_D_rise")

    status, _ = run(capsys, "characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner",
                    "tt_025C_1v80", "--arc", "setup_D_rise", "--arc", "hold_D_fall",
                    "--arc", "delay_Q", "--refine", "--seeds", str(folder))

    assert status == 0
    names = [tables.task_name(job[4]) for job in handed["jobs"]]
    assert names[:2] == ["hold_D_fall", "setup_D_rise"]
    assert set(names[2:]) == {"delay_Q"}
