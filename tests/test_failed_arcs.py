import json

import pytest

from test_liberty import write_results
from twin_margin import CharacterisationError, cli, pending, pool, tables, tasks

TT = "tt_025C_1v80"
SS = "ss_n55C_1v60"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
KEY = f"twin-margin:arc:hd/{TT}/{DFXTP}/setup_D_rise"
CHARACTERISE = ["characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", TT,
                "--arc", "setup_D_rise"]
LIBRARY = ["--kit", "hd", "--cell", "dfxtp_1", "--corner", TT]


@pytest.fixture
def build(monkeypatch, tmp_path):
    folder = tmp_path / "build"
    monkeypatch.setattr(tables, "BUILD", folder)
    monkeypatch.setattr(cli, "BUILD", folder)
    monkeypatch.setattr(tables, "netlist_path", lambda *arguments: None)
    monkeypatch.setenv("TWIN_MARGIN_COMMAND", "twin-margin characterise")
    return folder


def listing(monkeypatch, tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    monkeypatch.setattr(pending, "PENDING", path)


def fake_pool(monkeypatch, passed=True, written=True):
    """A pool that writes each job's result file or failed note instead of simulating."""
    calls = []

    def characterise(job_list, jobs=2):
        calls.append(job_list)
        failures = []
        for kit, cell, corner, _, task, *_ in job_list:
            folder = tables.results_dir(kit, corner, cell)
            folder.mkdir(parents=True, exist_ok=True)
            name = tables.task_name(task)
            if not written:
                continue
            if passed:
                (folder / f"{name}.json").write_text("{}\n")
            else:
                (folder / f"{name}.failed").write_text("every search stopped\n")
                failures.append("every search stopped")
        return failures

    monkeypatch.setattr(tasks, "characterise", characterise)
    return calls


# characterise

def test_passing_task_exits_zero(monkeypatch, tmp_path, build):
    listing(monkeypatch, tmp_path, "")
    fake_pool(monkeypatch)

    assert cli.main(CHARACTERISE) == 0


def test_failed_task_exits_non_zero(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, "")
    fake_pool(monkeypatch, passed=False)

    assert cli.main(CHARACTERISE) == 1
    assert f"failed {KEY}, not on signoff/pending" in capsys.readouterr().out


def test_lost_task_exits_non_zero(monkeypatch, tmp_path, build):
    listing(monkeypatch, tmp_path, "")
    fake_pool(monkeypatch, written=False)

    assert cli.main(CHARACTERISE) == 1


@pytest.mark.parametrize("row", [
    f"twin-margin:arc:hd/{TT}/{DFRTP}/setup_D_rise another cell",
    f"twin-margin:arc:hd/{SS}/{DFXTP}/setup_D_rise another corner",
    f"twin-margin:arc:hdll/{TT}/sky130_fd_sc_hdll__dfxtp_1/setup_D_rise another kit",
    f"twin-margin:arc:hd/{TT}/{DFXTP}/setup_D_fall another arc",
    "twin-margin:setup_D_rise the arc name alone",
])
def test_pending_row_of_another_arc_does_not_excuse(monkeypatch, tmp_path, build, row):
    listing(monkeypatch, tmp_path, row + "\n")
    fake_pool(monkeypatch, passed=False)

    assert cli.main(CHARACTERISE) == 1


def test_exact_pending_row_excuses(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, f"{KEY} the searches stop at this corner\n")
    fake_pool(monkeypatch, passed=False)

    assert cli.main(CHARACTERISE) == 0
    assert f"excused failed arc, pending row: {KEY} the searches stop at this corner" in \
        capsys.readouterr().out


@pytest.mark.parametrize("row, named", [
    (f"twin-margin:arc:hd/{DFXTP}/setup_D_rise no corner in the key",
     f"twin-margin:arc:hd/{DFXTP}/setup_D_rise"),
    (KEY, KEY),
])
def test_garbled_pending_row_fails_before_any_run(monkeypatch, tmp_path, build, capsys, row,
                                                  named):
    listing(monkeypatch, tmp_path, row + "\n")
    calls = fake_pool(monkeypatch, passed=False)

    assert cli.main(CHARACTERISE) == 2
    assert named in capsys.readouterr().err
    assert calls == []


# liberty and merge

def results(build, missing=()):
    folder = write_results(tables.results_dir("hd", TT, DFXTP))
    for name in missing:
        (folder / f"{name}.json").unlink()
    return folder


def comment(path):
    return path.read_text().splitlines()[1]


def test_complete_library_exits_zero(monkeypatch, tmp_path, build):
    listing(monkeypatch, tmp_path, "")
    results(build)

    assert cli.main(["liberty", *LIBRARY]) == 0
    assert cli.main(["merge", *LIBRARY]) == 0
    assert "left out" not in comment(build / "lib" / f"sky130_fd_sc_hd__{TT}.lib")


def test_left_out_arc_fails_liberty_and_merge_and_is_named(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, f"twin-margin:arc:hd/{SS}/{DFXTP}/setup_D_rise another corner\n")
    results(build, ["setup_D_rise", "capacitance"])

    assert cli.main(["liberty", *LIBRARY]) == 1
    assert cli.main(["merge", *LIBRARY]) == 1
    output = capsys.readouterr().out
    expected = f"Arcs left out: {DFXTP}/setup_D_rise, {DFXTP}/capacitance"
    assert expected in comment(build / "lib" / "hd" / TT / f"{DFXTP}.lib")
    assert expected in comment(build / "lib" / f"sky130_fd_sc_hd__{TT}.lib")
    assert output.count(f"left out {KEY}, not on signoff/pending") == 2


def test_pending_left_out_arcs_are_excused(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, f"{KEY} the searches stop at this corner\n"
                                   f"twin-margin:arc:hd/{TT}/{DFXTP}/capacitance not yet run\n")
    results(build, ["setup_D_rise", "capacitance"])

    assert cli.main(["liberty", *LIBRARY]) == 0
    assert cli.main(["merge", *LIBRARY]) == 0
    assert capsys.readouterr().out.count(f"excused left out arc, pending row: {KEY}") == 2
    assert f"{DFXTP}/setup_D_rise" in comment(build / "lib" / f"sky130_fd_sc_hd__{TT}.lib")


def test_pending_arc_with_a_result_is_withheld(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, f"{KEY} unseen points miss by 3.45 ps\n"
                                   f"twin-margin:arc:hd/{SS}/{DFXTP}/hold_D_rise another corner\n")
    results(build)

    assert cli.main(["liberty", *LIBRARY]) == 0
    assert cli.main(["merge", *LIBRARY]) == 0
    assert capsys.readouterr().out.count(f"excused left out arc, pending row: {KEY}") == 2
    library = build / "lib" / f"sky130_fd_sc_hd__{TT}.lib"
    assert f"Arcs left out: {DFXTP}/setup_D_rise\";" in comment(library)
    assert "hold_D_rise" not in comment(library)


def test_merge_reads_the_left_out_arcs_of_each_fragment(monkeypatch, tmp_path, build):
    listing(monkeypatch, tmp_path, "")
    results(build, ["hold_D_fall"])
    assert cli.main(["liberty", *LIBRARY]) == 1
    fragment = build / "lib" / "hd" / TT / f"{DFXTP}.lib"
    fragment.write_text(fragment.read_text().replace(f"{DFXTP}/hold_D_fall",
                                                     f"{DFRTP}/hold_D_fall"))

    assert cli.main(["merge", *LIBRARY]) == 2


def test_garbled_pending_row_fails_liberty(monkeypatch, tmp_path, build, capsys):
    listing(monkeypatch, tmp_path, f"{KEY}\n")
    results(build)

    assert cli.main(["liberty", *LIBRARY]) == 2
    assert KEY in capsys.readouterr().err


# the arcs that CI finds failed

def test_failed_notes_give_full_keys(tmp_path):
    folder = tmp_path / "hd" / TT / DFXTP
    folder.mkdir(parents=True)
    (folder / "setup_D_rise.failed").write_text("stopped\n")
    (folder / "delay_Q.row3.failed").write_text("stopped\n")
    (folder / "hold_D_rise.json").write_text(json.dumps({}))

    assert sorted(pending.failed_arcs(tmp_path)) == [
        f"twin-margin:arc:hd/{TT}/{DFXTP}/delay_Q", KEY]


def test_stale_key_is_checked(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{pending.stale_key('sky130_fd_sc_hd__tt_025C_1v80.lib')} rebuilt next\n")
    assert pending.rows(path)
    path.write_text("twin-margin:stale:lib/sky130_fd_sc_hd__tt_025C_1v80.lib rebuilt next\n")
    with pytest.raises(CharacterisationError, match="is not twin-margin:stale:LIBRARY_FILE"):
        pending.rows(path)
