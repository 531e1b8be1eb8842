import functools
import multiprocessing
import os
import signal
import time
from pathlib import Path

import pytest

from twin_margin import CharacterisationError, cli, pool, tables, tasks

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"


@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    monkeypatch.setattr(pool, "RUN", folder)
    monkeypatch.setattr(pool, "_folder", None)
    # enter_run_folder changes the working directory, which monkeypatch restores
    monkeypatch.chdir(tmp_path)
    return folder


def claim(run, number, pid, started=None):
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"worker-{number}.pid"
    path.write_text(f"{pid} {pool.start_time(pid) if started is None else started}")
    return path


def own_claim(pid):
    return f"{pid} {pool.start_time(pid)}"


def claim_in_child(run, queue):
    pool.RUN = run
    pool._folder = None
    queue.put((pool.enter_run_folder().name, os.getpid()))


def child_claim(run):
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    process = context.Process(target=claim_in_child, args=(run, queue))
    process.start()
    name, pid = queue.get(timeout=60)
    process.join(timeout=60)
    assert process.exitcode == 0
    return name, pid


def dead_pid():
    process = multiprocessing.get_context("spawn").Process(target=os.getpid)
    process.start()
    process.join(timeout=60)
    return process.pid


def test_first_claim_takes_worker_0(run):
    folder = pool.enter_run_folder()

    assert folder == run / "worker-0"
    assert folder.is_dir()
    assert Path.cwd() == folder
    assert (run / "worker-0.pid").read_text() == own_claim(os.getpid())


def test_lowest_free_number_is_claimed(run):
    claim(run, 0, os.getppid())
    claim(run, 2, os.getppid())

    assert pool.enter_run_folder() == run / "worker-1"
    assert (run / "worker-1.pid").read_text() == own_claim(os.getpid())


def test_second_call_keeps_the_claim(run):
    first = pool.enter_run_folder()

    assert pool.enter_run_folder() == first
    assert sorted(path.name for path in run.glob("*.pid")) == ["worker-0.pid"]


def test_other_process_gets_another_number(run):
    assert pool.enter_run_folder().name == "worker-0"

    name, pid = child_claim(run)

    assert name == "worker-1"
    assert (run / "worker-1.pid").read_text().split()[0] == str(pid)
    assert pid != os.getpid()


def test_claims_of_ended_processes_are_released(run):
    pool.enter_run_folder()
    _, pid = child_claim(run)
    stale = claim(run, 5, dead_pid())
    live = claim(run, 3, os.getppid())

    pool.release_run_folders()

    assert not (run / "worker-1.pid").exists()
    assert not stale.exists()
    assert live.exists()
    assert (run / "worker-0.pid").read_text() == own_claim(os.getpid())


def test_released_number_is_claimed_again(run):
    claim(run, 0, dead_pid())
    claim(run, 1, os.getppid())
    pool.release_run_folders()

    assert pool.enter_run_folder() == run / "worker-0"


def test_release_without_a_run_folder_does_nothing(run):
    pool.release_run_folders()

    assert not run.exists()


def test_no_free_number_fails(run):
    for number in range(256):
        claim(run, number, os.getppid())

    with pytest.raises(CharacterisationError, match="no free run folder"):
        pool.enter_run_folder()


# stale claims

def test_start_time_of_an_ended_process_is_none():
    assert pool.start_time(dead_pid()) is None
    assert pool.start_time(os.getpid()) > 0


def test_claim_records_the_start_time(run):
    pool.enter_run_folder()

    pid, started = (run / "worker-0.pid").read_text().split()

    assert int(pid) == os.getpid()
    assert int(started) == pool.start_time(os.getpid())


def test_stale_claims_are_cleared_and_live_ones_kept(run):
    parent = os.getppid()
    dead = claim(run, 0, dead_pid(), started=1)
    reused_later = claim(run, 1, parent, started=pool.start_time(parent) + 1)
    reused_earlier = claim(run, 2, parent, started=pool.start_time(parent) - 1)
    live = claim(run, 3, parent)
    unstamped = run / "worker-4.pid"
    unstamped.write_text(str(parent))
    garbled = run / "worker-5.pid"
    garbled.write_text("12x 34")
    for path in (dead, reused_later, live):
        path.with_suffix(".task").write_text("hd/tt/cell/capacitance")

    pool.release_run_folders()

    assert sorted(path.name for path in run.iterdir()) == ["worker-3.pid", "worker-3.task"]
    assert live.read_text() == own_claim(parent)


def test_reused_number_is_claimed_again(run):
    parent = os.getppid()
    claim(run, 0, parent, started=pool.start_time(parent) + 1)
    pool.release_run_folders()

    assert pool.enter_run_folder() == run / "worker-0"


# a lost worker

def ending_task(folder, kit, cell, corner_name, kind, task, fraction=None, points=None,
                use_cache=True, mode=None, seeds=None, constraint_step=None, models=None,
                kit_criterion=False, row=None, run=None):
    """A stand-in for run_task whose setup task kills its own worker once capacitance is written."""
    folder = Path(folder)
    name = tables.task_name(task)
    if name == "setup_D_rise":
        for _ in range(600):
            if (folder / "capacitance.json").exists():
                break
            time.sleep(0.1)
        # time for the finished task's result to reach the main process
        time.sleep(2)
        os.kill(os.getpid(), signal.SIGKILL)
    (folder / f"{name}.json").write_text("{}")
    return tables.task_label(kit, cell, corner_name, task, row), True, f"wrote {name}.json"


def ending_call(folder, name):
    return ending_task(folder, "hd", CELL, CORNER, "extracted", ("capacitance",) if
                       name == "capacitance" else ("constraint", "setup", "D", "rise"))[0]


def test_lost_worker_names_its_task_and_keeps_finished_results(run, tmp_path, monkeypatch,
                                                                capsys):
    monkeypatch.setattr(tables, "BUILD", tmp_path / "build")
    monkeypatch.setattr(tasks, "run_task", functools.partial(ending_task, str(tmp_path)))
    monkeypatch.delenv("TWIN_MARGIN_COMMAND", raising=False)

    status = cli.main(["characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", CORNER,
                       "--arc", "setup_D_rise", "--arc", "capacitance", "--jobs", "2"])

    output = capsys.readouterr()
    assert status != 0
    assert f"hd/{CORNER}/{CELL}/setup_D_rise (was running)" in output.err
    assert "1 of 2 tasks did not finish" in output.err
    assert "Traceback" not in output.err
    assert f"done hd/{CORNER}/{CELL}/capacitance" in output.out
    assert (tmp_path / "capacitance.json").exists()
    assert not (tmp_path / "setup_D_rise.json").exists()
    assert not list(run.glob("worker-*.pid"))


def test_lost_worker_in_run_all_is_named(run, tmp_path):
    with pytest.raises(pool.WorkerLost) as error:
        pool.run_all(ending_call, [(str(tmp_path), "setup"), (str(tmp_path), "capacitance")],
                     ["setup table", "capacitance table"], jobs=2)

    assert "setup table (was running)" in str(error.value)
    assert "capacitance table" not in str(error.value)
    assert (tmp_path / "capacitance.json").exists()


def test_tables_whose_rows_all_ended_are_joined_after_a_lost_worker(tmp_path, monkeypatch,
                                                                     capsys):
    monkeypatch.setattr(tables, "BUILD", tmp_path / "build")
    monkeypatch.delenv("TWIN_MARGIN_COMMAND", raising=False)

    def lose(found, jobs=2):
        for job in found:
            kit, cell, corner, _, task, *_, row, run = job
            folder = tables.results_dir(kit, corner, cell)
            folder.mkdir(parents=True, exist_ok=True)
            result, _ = tables.row_files(folder, tables.task_name(task), row)
            tables.write_json(result, {"rows": [row], "run": run, "cell_rise": [[1.0]]})
        raise pool.WorkerLost("a worker ended during the run", failures=["an earlier failure"])

    monkeypatch.setattr(tasks, "characterise", lose)
    status = cli.main(["characterise", "--kit", "hd", "--cell", "dfxtp_1", "--corner", CORNER,
                       "--arc", "delay_Q"])

    output = capsys.readouterr()
    assert status != 0
    assert "a worker ended during the run" in output.err
    assert "FAILED an earlier failure" in output.out
    assert (tables.results_dir("hd", CORNER, CELL) / "delay_Q.json").exists()


# progress

class CountingSimulator:
    def __init__(self, name="worker", cache=None):
        self.name = name
        self.cache = cache
        self.runs = 0
        self.retries = 0


def busy(runs, served, retries, garbled=0):
    simulator = pool.simulator(True)
    simulator.runs += runs
    simulator.retries += retries
    simulator.cache.hits += served
    simulator.cache.garbled += garbled
    return runs


@pytest.fixture
def counting(run, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "Simulator", CountingSimulator)
    monkeypatch.setattr(pool, "_simulator", None)
    monkeypatch.setenv("TWIN_MARGIN_CACHE", str(tmp_path / "cache"))


def test_first_line_names_tasks_and_workers(counting, capsys):
    pool.run_all(busy, [(1, 0, 0)], ["only"], jobs=1)

    first = capsys.readouterr().out.splitlines()[0]
    assert first.endswith("s] 1 tasks on 1 workers")


def test_each_task_has_its_own_counts(counting, capsys):
    results = pool.run_all(busy, [(3, 0, 0), (2, 5, 1), (0, 4, 0), (1, 0, 2, 1)],
                           ["first", "second", "warm", "garbled"], jobs=1)

    lines = capsys.readouterr().out.splitlines()
    assert results == [3, 2, 0, 1]
    assert [line.split("] ", 1)[1] for line in lines[1:]] == [
        "start first",
        "done first: 3 runs simulated, 0 served by the cache, 0 retries",
        "start second",
        "done second: 2 runs simulated, 5 served by the cache, 1 retry",
        "start warm",
        "done warm: 0 runs simulated, 4 served by the cache, 0 retries",
        "start garbled",
        "done garbled: 1 runs simulated, 0 served by the cache, 2 retries, "
        "1 garbled cache entry simulated again"]
    assert lines[2].startswith("[1/4 ")


def counted_task(kit, cell, corner_name, kind, task, row=None):
    busy(*{"setup_D_rise": (7, 1, 1), "capacitance": (0, 3, 0)}[tables.task_name(task)])
    label = tables.task_label(kit, cell, corner_name, task, row)
    if task[0] == "capacitance":
        return label, False, "charge of the wrong sign"
    return label, True, "wrote setup_D_rise.json"


def test_characterise_lines_give_each_task_its_counts(counting, monkeypatch, capsys):
    monkeypatch.setattr(tasks, "run_task", counted_task)
    label = f"hd/{CORNER}/{CELL}"

    failures = tasks.characterise([("hd", CELL, CORNER, "extracted", ("constraint", "setup", "D",
                                                                    "rise")),
                                  ("hd", CELL, CORNER, "extracted", ("capacitance",))], jobs=1)

    lines = capsys.readouterr().out.splitlines()
    assert failures == ["charge of the wrong sign"]
    assert lines[1].endswith(f"start {label}/setup_D_rise")
    assert lines[2].endswith(f"done {label}/setup_D_rise: 7 runs simulated, "
                             "1 served by the cache, 1 retry")
    assert lines[4].endswith(f"FAILED {label}/capacitance: charge of the wrong sign "
                             "(0 runs simulated, 3 served by the cache, 0 retries)")


def run_folder_name():
    return pool.enter_run_folder().name


def test_run_in_this_process_gives_back_the_callers_folder(run, tmp_path):
    assert pool.run_all(run_folder_name, [(), ()], ["first", "second"], jobs=1) == \
        ["worker-0", "worker-0"]
    assert Path.cwd() == tmp_path

    # a second run enters its claimed folder again
    assert pool.run_all(run_folder_name, [()], ["third"], jobs=1) == ["worker-0"]
    assert Path.cwd() == tmp_path
