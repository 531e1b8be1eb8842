import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from twin_margin import ROOT, cache, pool, search, tables, tasks

PDK_ROOT = Path(os.environ["PDK_ROOT"])
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    entry = cache.Cache(folder / "cache")
    entry.store("0" * 64, {"clock_to_q": 2.5e-10})
    return folder


def characterise(build, *arguments, pdk_root=PDK_ROOT):
    environment = dict(os.environ, TWIN_MARGIN_BUILD=str(build), PDK_ROOT=str(pdk_root),
                       TWIN_MARGIN_CACHE=str(build / "cache"))
    return subprocess.run([sys.executable, "-m", "twin_margin.cli", "characterise", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def untouched(build):
    assert not (build / "results").exists()
    assert cache.Cache(build / "cache").lookup("0" * 64) == {"clock_to_q": 2.5e-10}


def partial_pdk(tmp_path, leave_out):
    """A PDK_ROOT of links to the real kit, less one file or folder."""
    root = tmp_path / "pdk"
    for relative in ("sky130A/libs.ref/sky130_fd_sc_hd/lib", "sky130A/libs.ref/sky130_fd_sc_hd/lef",
                     "sky130A/libs.ref/sky130_fd_sc_hd/gds", "sky130A/libs.ref/sky130_fd_sc_hd/spice",
                     "sky130A/libs.tech/magic", "sky130A/libs.tech/combined"):
        if relative == leave_out:
            continue
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        (root / relative).symlink_to(PDK_ROOT / relative)
    return root


def test_unknown_cell_is_named(build):
    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_9", "--corner", "tt_025C_1v80")
    assert completed.returncode == 2
    assert "dfxtp_9" in completed.stderr
    untouched(build)


def test_garbled_corner_is_named(build):
    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_25C_1v8")
    assert completed.returncode == 2
    assert "tt_25C_1v8" in completed.stderr
    untouched(build)


def test_wrong_kit_is_named(build):
    completed = characterise(build, "--kit", "nokit", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80")
    assert completed.returncode == 2
    assert "nokit" in completed.stderr
    untouched(build)


def test_missing_model_file_is_named(build, tmp_path):
    root = partial_pdk(tmp_path, "sky130A/libs.tech/combined")
    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
                             pdk_root=root)
    assert completed.returncode == 2
    assert "sky130.lib.spice" in completed.stderr
    untouched(build)


def test_missing_netlist_is_named(build, tmp_path):
    root = partial_pdk(tmp_path, "sky130A/libs.ref/sky130_fd_sc_hd/gds")
    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
                             pdk_root=root)
    assert completed.returncode == 2
    assert "sky130_fd_sc_hd.gds" in completed.stderr
    untouched(build)


def test_kit_without_plain_netlist_is_named(build):
    completed = characterise(build, "--kit", "hdll", "--cell", "dfrtp_4", "--corner", "tt_025C_1v80",
                             "--netlist", "plain")
    assert completed.returncode == 2
    assert "sky130_fd_sc_hdll__dfrtp_4" in completed.stderr and "CDL" in completed.stderr
    untouched(build)


def test_search_that_does_not_converge_writes_no_result(build, monkeypatch):
    monkeypatch.setattr(search, "LIMIT", 6)
    monkeypatch.setattr(tables, "BUILD", build)
    monkeypatch.setattr(pool, "RUN", build / "run")
    monkeypatch.setattr(pool, "_folder", None)
    monkeypatch.setenv("TWIN_MARGIN_CACHE", str(build / "cache"))
    home = Path.cwd()
    try:
        name, passed, note = tasks.run_task("hd", CELL, "tt_025C_1v80", "extracted",
                                             ("constraint", "setup", "D", "rise"),
                                             points=[(0.01, 0.01)])
    finally:
        os.chdir(home)
    assert not passed
    assert "setup_D_rise" in note and "no result within 6 simulations" in note
    folder = build / "results" / "hd" / "tt_025C_1v80" / CELL
    assert not (folder / "setup_D_rise.json").exists()
    assert "offsets tried" in (folder / "setup_D_rise.failed").read_text()
    assert cache.Cache(build / "cache").lookup("0" * 64) == {"clock_to_q": 2.5e-10}
    stored = [json.loads(path.read_text()) for path in (build / "cache").glob("*/*.json")]
    assert len(stored) > 1


def test_seed_folder_reaches_the_workers_as_an_absolute_path(monkeypatch, tmp_path):
    from twin_margin import cli
    given = []
    monkeypatch.setattr(tasks, "characterise", lambda found, jobs=2: given.extend(found) or [])
    monkeypatch.chdir(ROOT)

    cli.main(["characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
              "--arc", "setup_D_rise", "--seeds", "lib/seeds"])

    assert [job[-7:] for job in given] == [("seeded", str(ROOT / "lib" / "seeds"), None,
                                            "combined", False, None, None)]


def test_a_run_names_the_commit_it_started_at(monkeypatch):
    from twin_margin import cli
    seen = []

    def characterise(found, jobs=2):
        # a commit made while the run goes on does not reach its tasks
        monkeypatch.setattr(tasks, "provenance", lambda: "later")
        seen.append(tasks.run_commit())
        return []
    monkeypatch.setattr(tasks, "characterise", characterise)
    monkeypatch.setattr(cli, "provenance", lambda: "started")
    monkeypatch.delenv(tasks.COMMIT_VARIABLE, raising=False)

    cli.main(["characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
              "--arc", "setup_D_rise"])

    assert seen == ["started"]
    monkeypatch.delenv(tasks.COMMIT_VARIABLE)
    assert tasks.run_commit() == "later"


def test_seeded_run_that_finds_no_seed_fails_by_name(build, tmp_path):
    (tmp_path / "seeds").mkdir()

    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
                             "--arc", "setup_D_rise", "--jobs", "1",
                             "--seeds", str(tmp_path / "seeds"))

    assert "cannot read the seeds" in completed.stdout
    assert (build / "results" / "hd" / "tt_025C_1v80" / CELL / "setup_D_rise.failed").is_file()


def test_characterise_hands_out_whole_constraint_tables_then_rows(monkeypatch, tmp_path):
    from twin_margin import cli
    given = []
    monkeypatch.setattr(tasks, "characterise", lambda found, jobs=2: given.extend(found) or [])
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    monkeypatch.chdir(ROOT)

    cli.main(["characterise", "--kit", "hd", "--cell", "dfrtp_4", "--corner", "tt_025C_1v80",
              "--corner", "ss_n55C_1v60"])

    kinds = [job[4][0] for job in given]
    assert kinds == sorted(kinds, key=cli.HANDED_OUT.index)
    assert kinds[0] == "constraint" and kinds[-1] == "capacitance"
    delay_rows = [job[-2] for job in given if job[4][0] == "delay" and job[2] == "tt_025C_1v80"]
    async_rows = [job[-2] for job in given if job[4][0] == "async" and job[2] == "tt_025C_1v80"]
    # the last rows, at the slowest transitions, first
    assert delay_rows == list(reversed(range(len(delay_rows)))) and len(delay_rows) > 1
    assert async_rows == list(reversed(range(len(async_rows)))) and len(async_rows) > 1
    assert all(job[-2:] == (None, None) for job in given
               if job[4][0] in ("constraint", "capacitance"))
    assert len({job[-1] for job in given if job[-2] is not None}) == 1
    assert len(given) == 2 * (4 + len(delay_rows) + len(async_rows) + 1)


def test_seeds_of_extracted_netlists_are_refused_for_plain_ones(build):
    completed = characterise(build, "--kit", "hd", "--cell", "dfxtp_1", "--corner", "tt_025C_1v80",
                             "--netlist", "plain", "--seeds", "lib/seeds")

    assert completed.returncode == 2
    assert "not of plain ones" in completed.stderr
    untouched(build)
