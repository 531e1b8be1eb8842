import inspect
import logging
import os

from . import CharacterisationError, corners, decks, kits, pool, provenance, tables
from . import seeds as seeds_file
from .search import PUSHOUT

log = logging.getLogger(__name__)


# the command line names the commit once for the whole run, so that a commit made while the run
# goes on neither marks its rows apart nor names sources the workers never loaded
COMMIT_VARIABLE = "TWIN_MARGIN_COMMIT"


def run_commit():
    return os.environ.get(COMMIT_VARIABLE) or provenance()


def run_task(kit, cell, corner_name, kind, task, fraction=PUSHOUT, points=None, use_cache=True,
             mode="shipped", seeds=None, constraint_step=None, models=decks.RELEASED_MODELS,
             kit_criterion=False, row=None, run=None):
    """Characterise one arc or row of a table into its result file, or a .failed note."""
    pool.enter_run_folder()
    simulator = pool.simulator(use_cache)
    bench, description = tables.bench_for(kit, cell, corner_name, kind,
                                          constraint_step=constraint_step, models=models)
    header = kits.header_attributes(kits.read_library(kits.kit(kit), corners.REFERENCE, bench.cell))
    folder = tables.results_dir(kit, corner_name, bench.cell)
    name = tables.task_name(task)
    label = tables.task_label(kit, bench.cell, corner_name, task, row)
    if row is None:
        target, failed = folder / f"{name}.json", folder / f"{name}.failed"
    else:
        target, failed = tables.row_files(folder, name, row)
    for path in (target, failed):
        path.unlink(missing_ok=True)
    only = None if row is None else [row]
    common = {"kit": kit, "cell": bench.cell, "corner": corner_name, "netlist": kind,
              "models": models,
              "ngspice": simulator.session.version, "commit": run_commit(),
              "command": os.environ.get("TWIN_MARGIN_COMMAND", "twin-margin characterise")}
    try:
        if task[0] == "constraint":
            seed = None
            # a refining run with a seed folder refines again from the seeds it finds
            if mode == "seeded" or (mode == "refine" and seeds is not None
                                    and seeds_file.holds(seeds, kit, corner_name, bench.cell, name)):
                seed = seeds_file.seed(seeds, kit, corner_name, bench.cell, name)
            data = tables.constraint_table(simulator, bench, description, kit, task, fraction,
                                           points, mode, seed, kit_criterion)
            if mode == "seeded":
                data["seeded_from"] = seeds_file.origin(seeds, kit, corner_name)
            elif seed is not None:
                data["refined_from"] = {**data.get("refined_from", {}),
                                        **seeds_file.origin(seeds, kit, corner_name)}
            data.update(tables.side_state_fields(description, task[2]))
        elif task[0] == "delay":
            data = tables.delay_table(simulator, bench, description, header, task, only)
            data.update(tables.side_state_fields(description))
        elif task[0] == "async":
            data = tables.async_table(simulator, bench, description, header, task, only)
        else:
            data = tables.capacitance(simulator, bench, description)
    except CharacterisationError as error:
        failed.parent.mkdir(parents=True, exist_ok=True)
        failed.write_text(f"{error}\n")
        log.error("%s", error)
        return label, False, str(error)
    tables.write_json(target, {**common, **data, **({"run": run} if row is not None else {})})
    return label, True, f"wrote {target.name}"


def characterise(jobs_list, jobs=2):
    """Run (kit, cell, corner, netlist kind, task) jobs, one arc each, printing progress per arc."""
    labels = []
    for job in jobs_list:
        bound = inspect.signature(run_task).bind(*job).arguments
        labels.append(tables.task_label(bound["kit"], bound["cell"], bound["corner_name"],
                                        bound["task"], bound.get("row")))
    failures = []
    try:
        for _, (name, passed, note), text, line in pool.outcomes(run_task, jobs_list, labels, jobs):
            if passed:
                print(f"{line} done {name}: {text}", flush=True)
            else:
                print(f"{line} FAILED {name}: {note} ({text})", flush=True)
                failures.append(note)
    except pool.WorkerLost as error:
        error.failures = failures
        raise
    return failures
