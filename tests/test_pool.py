import multiprocessing
import os
from pathlib import Path

import pytest

from twin_margin import CharacterisationError, pool


@pytest.fixture
def run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    monkeypatch.setattr(pool, "RUN", folder)
    monkeypatch.setattr(pool, "_folder", None)
    # enter_run_folder changes the working directory, which monkeypatch restores
    monkeypatch.chdir(tmp_path)
    return folder


def claim(run, number, pid):
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"worker-{number}.pid"
    path.write_text(str(pid))
    return path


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
    assert (run / "worker-0.pid").read_text() == str(os.getpid())


def test_lowest_free_number_is_claimed(run):
    claim(run, 0, os.getppid())
    claim(run, 2, os.getppid())

    assert pool.enter_run_folder() == run / "worker-1"
    assert (run / "worker-1.pid").read_text() == str(os.getpid())


def test_second_call_keeps_the_claim(run):
    first = pool.enter_run_folder()

    assert pool.enter_run_folder() == first
    assert sorted(path.name for path in run.glob("*.pid")) == ["worker-0.pid"]


def test_other_process_gets_another_number(run):
    assert pool.enter_run_folder().name == "worker-0"

    name, pid = child_claim(run)

    assert name == "worker-1"
    assert (run / "worker-1.pid").read_text() == str(pid)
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
    assert (run / "worker-0.pid").read_text() == str(os.getpid())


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
