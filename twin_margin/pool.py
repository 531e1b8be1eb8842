import logging
import os
import re
import time
from pathlib import Path

from joblib import Parallel, delayed
from joblib.externals.loky.process_executor import BrokenProcessPool

from . import BUILD, CharacterisationError
from .cache import Cache
from .ngspice import Simulator

log = logging.getLogger(__name__)

RUN = BUILD / "run"
_simulator = None
_folder = None


class WorkerLost(CharacterisationError):
    """A worker ended during a run, with the failures of the tasks that did finish."""

    def __init__(self, message, failures=()):
        super().__init__(message)
        self.failures = list(failures)


def start_time(pid):
    """Start of a process in clock ticks after boot, or None when it has ended."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None

    # the command name in parentheses may hold spaces
    fields = text[text.rindex(")") + 2:].split()
    return None if fields[0] in ("Z", "X") else int(fields[19])


def enter_run_folder():
    """Claim build/run/worker-N for this process, N the lowest free number."""
    global _folder
    if _folder is not None:
        os.chdir(_folder)
        return _folder
    RUN.mkdir(parents=True, exist_ok=True)
    for number in range(256):
        folder = RUN / f"worker-{number}"
        claim = RUN / f"worker-{number}.pid"
        # the claim is written whole under another name and linked, so it is never seen empty
        draft = RUN / f".claim-{os.getpid()}"
        draft.write_text(f"{os.getpid()} {start_time(os.getpid())}")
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


def stale(claim):
    """True when the claim's process has ended or its number now belongs to another process."""
    try:
        pid, started = (int(value) for value in claim.read_text().split())
    except ValueError:
        return True
    return start_time(pid) != started


def release_run_folders():
    """Drop the claims of processes that have ended, with the task each was running."""
    if not RUN.is_dir():
        return
    for claim in RUN.glob("worker-*.pid"):
        try:
            if not stale(claim):
                continue
        except FileNotFoundError:
            continue
        claim.unlink(missing_ok=True)
        claim.with_suffix(".task").unlink(missing_ok=True)


def simulator(use_cache=True):
    global _simulator
    if _simulator is None:
        _simulator = Simulator(name=_folder.name if _folder else "main")
    _simulator.cache = Cache() if use_cache else None
    return _simulator


def tally():
    """Runs, retries, cache hits and garbled entries of this process's simulator."""
    if _simulator is None:
        return 0, 0, 0, 0
    store = _simulator.cache
    return (_simulator.runs, _simulator.retries, store.hits if store else 0,
            store.garbled if store else 0)


def counts(simulated, retries, served, garbled):
    parts = [f"{simulated} runs simulated", f"{served} served by the cache",
             f"{retries} {'retry' if retries == 1 else 'retries'}"]
    if garbled:
        parts.append(f"{garbled} garbled cache {'entry' if garbled == 1 else 'entries'} "
                     "simulated again")
    return ", ".join(parts)


def stamp(started, done=None, total=None):
    elapsed = f"{time.time() - started:6.0f} s"
    return f"[{elapsed}]" if done is None else f"[{done}/{total} {elapsed}]"


def task(function, call, index, label, started, run):
    """One call in a worker, between a start line and the counts of its own runs."""
    global RUN, _folder
    if Path(run) != RUN:
        RUN, _folder = Path(run), None
    folder = enter_run_folder()
    marker = RUN / f"{folder.name}.task"
    marker.write_text(label)
    print(f"{stamp(started)} start {label}", flush=True)

    # a task's cache is the one it asks for, so an earlier task's hits are not counted
    if _simulator is not None:
        _simulator.cache = None
    before = tally()
    try:
        result = function(*call)
    finally:
        marker.unlink(missing_ok=True)
    after = tally()
    return index, result, counts(*(end - start for start, end in zip(before, after)))


def lost(error, unfinished, total):
    """Message naming every task that did not finish after a worker ended."""
    running = set()
    for marker in RUN.glob("worker-*.task"):
        try:
            running.add(marker.read_text())
        except FileNotFoundError:
            continue
    codes = re.search(r"exit codes of the workers are (\{.*?\})", str(error))
    lines = [f"a worker ended during the run{f' (exit codes {codes.group(1)})' if codes else ''}, "
             f"so {len(unfinished)} of {total} tasks did not finish"]
    lines += [f"  {label} (was running)" for label in unfinished if label in running]
    lines += [f"  {label}" for label in unfinished if label not in running]
    lines.append("the results of the finished tasks are kept, and a rerun takes their runs "
                 "from the cache")
    return "\n".join(lines)


def outcomes(function, calls, labels, jobs):
    """(index, result, counts, line stamp) of each call as it ends, or WorkerLost."""
    release_run_folders()
    # one job runs in this process, whose folder the caller's relative paths need back
    here = os.getcwd()
    started = time.time()
    print(f"{stamp(started)} {len(calls)} tasks on {jobs} workers", flush=True)
    unfinished = dict(enumerate(labels))
    runner = Parallel(n_jobs=jobs, backend="loky", return_as="generator_unordered")
    try:
        for done, (index, result, text) in enumerate(runner(
                delayed(task)(function, call, index, labels[index], started, RUN)
                for index, call in enumerate(calls)), 1):
            del unfinished[index]
            yield index, result, text, stamp(started, done, len(calls))
    except BrokenProcessPool as error:
        raise WorkerLost(lost(error, list(unfinished.values()), len(calls))) from None
    finally:
        os.chdir(here)
        release_run_folders()


def run_all(function, calls, names, jobs=2):
    """Results of function over the argument tuples, in order, with a progress line each."""
    results = {}
    for index, result, text, line in outcomes(function, calls, names, jobs):
        print(f"{line} done {names[index]}: {text}", flush=True)
        results[index] = result
    return [results[index] for index in range(len(calls))]
