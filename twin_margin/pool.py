import logging
import os
import sys
import time

from joblib import Parallel, delayed

from . import BUILD, CharacterisationError
from .cache import Cache
from .ngspice import Simulator

log = logging.getLogger(__name__)

RUN = BUILD / "run"
_simulator = None
_folder = None


def enter_run_folder():
    """Claim build/run/worker-N for this process, N the lowest free number."""
    global _folder
    if _folder is not None:
        return _folder
    RUN.mkdir(parents=True, exist_ok=True)
    for number in range(256):
        folder = RUN / f"worker-{number}"
        claim = RUN / f"worker-{number}.pid"
        # the claim is written whole under another name and linked, so it is never seen empty
        draft = RUN / f".claim-{os.getpid()}"
        draft.write_text(str(os.getpid()))
        try:
            os.link(draft, claim)
        except FileExistsError:
            continue
        finally:
            draft.unlink()
        folder.mkdir(exist_ok=True)
        os.chdir(folder)
        _folder = folder
        return folder
    raise CharacterisationError("no free run folder under build/run")


def release_run_folders():
    """Drop the claims of processes that have ended."""
    if not RUN.is_dir():
        return
    for claim in RUN.glob("worker-*.pid"):
        try:
            pid = int(claim.read_text())
            os.kill(pid, 0)
        except (ValueError, ProcessLookupError, FileNotFoundError):
            claim.unlink(missing_ok=True)
        except PermissionError:
            continue


def simulator(use_cache=True):
    global _simulator
    if _simulator is None:
        _simulator = Simulator(name=_folder.name if _folder else "main")
    _simulator.cache = Cache() if use_cache else None
    return _simulator


def characterise(jobs_list, jobs=2):
    """Run (kit, cell, corner, netlist kind, task) jobs, one arc each, printing progress per arc."""
    from .tables import run_task, task_name
    release_run_folders()
    started = time.time()
    failures = []
    calls = [delayed(run_task)(*job) for job in jobs_list]
    runner = Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")
    done = 0
    for name, passed, note in runner(calls):
        done += 1
        state = "done" if passed else "FAILED"
        print(f"[{done}/{len(calls)} {time.time() - started:6.0f} s] {state} {name}: {note}",
              flush=True)
        if not passed:
            failures.append(note)
    release_run_folders()
    return failures


def run_all(function, calls, names, jobs=2):
    """Results of function over the argument tuples, in order, with a progress line each."""
    release_run_folders()
    started = time.time()
    runner = Parallel(n_jobs=jobs, backend="loky", return_as="generator")
    results = []
    for done, result in enumerate(runner(delayed(function)(*call) for call in calls), 1):
        print(f"[{done}/{len(calls)} {time.time() - started:6.0f} s] done {names[done - 1]}",
              flush=True)
        results.append(result)
    release_run_folders()
    return results
