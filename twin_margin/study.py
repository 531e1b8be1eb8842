import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

from . import CharacterisationError, decks, tables, waveforms
from .cache import Cache
from .ngspice import SETTINGS, RunFailed, Simulator, split_deck
from .search import CONSTRAINT_LOAD, FIRST_ESTIMATE, PUSHOUT, Arc, Search

STEPS = (20e-12, 10e-12, 5e-12, 2.5e-12, 1.25e-12)
AGREEMENT = 0.001


def nominal(simulator, bench, kind, sense, clock_transition, data_transition, step):
    bench.constraint_step, bench.constraint_options = step, decks.OPTIONS
    ramps = bench.full_ramp(clock_transition) + bench.full_ramp(data_transition)
    lead = 3 * (FIRST_ESTIMATE + ramps)
    deck = decks.constraint_deck(bench, kind, bench.data_pin, sense, lead, lead, FIRST_ESTIMATE,
                                 clock_transition, data_transition, CONSTRAINT_LOAD)
    started = time.time()
    data = simulator.run(deck.text, deck.vectors)
    elapsed = time.time() - started
    clock, output = (data[name] for name in deck.vectors)
    direction = 1 if bench.edge == "rising" else -1
    delay, _ = waveforms.delay(data["time"], clock, output, bench.vdd, direction, deck.expect,
                               deck.edge - bench.full_ramp(clock_transition))
    return delay, elapsed, deck.stop


def step_study(kit, cell, corner, transitions=(0.01e-9, 1.5e-9)):
    """Largest step at which clock-to-Q agrees with the result at half that step."""
    bench, _ = tables.bench_for(kit, cell, corner, "extracted")
    simulator = Simulator("study")
    rows = []
    for transition in transitions:
        for kind, sense in (("setup", "rise"), ("setup", "fall")):
            results = [nominal(simulator, bench, kind, sense, transition, transition, step)
                       for step in STEPS]
            for (step, (delay, elapsed, stop)), (_, (finer, _, _)) in zip(
                    zip(STEPS, results), zip(STEPS[1:], results[1:])):
                rows.append({"transition": transition, "sense": sense, "step": step,
                             "clock_to_q": delay, "half_step": finer,
                             "difference": abs(delay - finer) / finer, "seconds": elapsed,
                             "window": stop})
    largest = max((step for step in STEPS[:-1]
                   if all(row["difference"] <= AGREEMENT for row in rows if row["step"] <= step)),
                  default=None)
    return rows, largest


class ProcessPerRun:
    """Runs every deck in a fresh batch ngspice process, loading the models each time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
        self.runs = 0
        self.cache = None

    def run(self, deck_text, vectors):
        circuit, step, stop, max_step = split_deck(deck_text)
        names = " ".join(vectors)
        control = [".control", f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}",
                   f"wrdata vectors.txt {names}", "quit", ".endc", ".end"]
        (self.folder / "deck.sp").write_text("\n".join(circuit + control) + "\n")
        (self.folder / "vectors.txt").unlink(missing_ok=True)
        completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=self.folder,
                                   capture_output=True, text=True)
        self.runs += 1
        if completed.returncode != 0 or not (self.folder / "vectors.txt").is_file():
            raise RunFailed(f"batch run of '{circuit[0]}' failed: {completed.stderr[-300:]}")
        table = np.loadtxt(self.folder / "vectors.txt", ndmin=2)
        data = {"time": table[:, 0]}
        for index, name in enumerate(vectors):
            data[name] = table[:, 2 * index + 1]
        return data


def speed_study(kit, cell, corners, point=(0.5e-9, 0.5e-9), arcs=(("setup", "rise"),),
                folder=None):
    """One search per corner and arc in three engines, side by side."""
    folder = Path(folder or tempfile.mkdtemp(prefix="speed-"))
    session = Simulator("study")
    rows = []
    for corner in corners:
        bench, description = tables.bench_for(kit, cell, corner, "extracted")
        for kind, sense in arcs:
            arc = Arc(kind, bench.data_pin, sense)
            engines = (("one ngspice process per run", ProcessPerRun(folder / corner), None),
                       ("libngspice session, cache cold", session, Cache(folder / "cache" / corner)),
                       ("libngspice session, cache warm", session, Cache(folder / "cache" / corner)))
            for name, simulator, cache in engines:
                simulator.cache = cache
                started = time.time()
                result = Search(simulator, bench, arc, *point).run()
                rows.append({"corner": corner, "arc": arc.name, "engine": name,
                             "seconds": time.time() - started, "simulations": result.simulations,
                             "pushout": result.pushout, "pass_fail": result.pass_fail})
    return rows


SLEW_STEPS = (10e-12, 5e-12, 2e-12, 1e-12, 0.5e-12)
SLEW_AGREEMENT = 0.005


def slew_study(kit, cell, corner, clock_transition=0.0230506e-9, loads=(0.0005e-12, 0.0034345e-12)):
    """Largest step at which output transitions agree with the result at the next finer step."""
    bench, _ = tables.bench_for(kit, cell, corner, "extracted")
    simulator = Simulator("study")
    thresholds = {sense: (0.2, 0.8) for sense in ("rise", "fall")}
    rows = []
    for load in loads:
        results = []
        for step in SLEW_STEPS:
            bench.max_step = step
            started = time.time()
            figures = tables.delay_point(simulator, bench, bench.output, clock_transition, load,
                                         thresholds)
            results.append((step, figures, time.time() - started))
        for (step, figures, seconds), (_, finer, _) in zip(results, results[1:]):
            for sense in ("rise", "fall"):
                name = f"{sense}_transition"
                rows.append({"load": load, "sense": sense, "step": step, "transition": figures[name],
                             "finer": finer[name],
                             "difference": abs(figures[name] - finer[name]) / finer[name],
                             "seconds": seconds})
    largest = max((step for step in SLEW_STEPS[:-1]
                   if all(row["difference"] <= SLEW_AGREEMENT for row in rows if row["step"] <= step)),
                  default=None)
    return rows, largest


CONSTRAINT_STEPS = (100e-12, 50e-12, 25e-12, 12.5e-12)
# the reference starts at the finest step of the earlier study, at ngspice's default tolerances
REFERENCE_STEP = 1.25e-12
REFERENCE_OPTIONS = decks.OPTIONS
# halved until both offsets move less than 0.1 ps, at most four times (down to 0.078 ps)
REFERENCE_CONVERGENCE = 0.1e-12
REFERENCE_HALVINGS = 4
CONSTRAINT_POINTS = ((0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5))
CONSTRAINT_ARCS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
HALF_STEP_AGREEMENT = 0.25e-12
REFERENCE_AGREEMENT = 0.5e-12
# searches of the study resolve offsets far below the written ones, so that a difference
# between settings is the setting's and not the bisection's
STUDY_RESOLUTION = 0.02e-12
STUDY_PUSHOUT_TOLERANCE = 0.00002


def difference(first, second):
    return max(abs(first["pass_fail"] - second["pass_fail"]),
               abs(first["pushout"] - second["pushout"]))


def converged_reference(search, name, step=REFERENCE_STEP, halvings=REFERENCE_HALVINGS):
    """The reference search, its step halved until both offsets move less than
    REFERENCE_CONVERGENCE, with the steps it took and its movement at each finer one."""
    found = [search(step)]
    movements = []
    for _ in range(halvings):
        step /= 2
        found.append(search(step))
        movements.append(difference(found[-2], found[-1]))
        if movements[-1] < REFERENCE_CONVERGENCE:
            return {**found[-1], "reference_steps": [row["step"] for row in found],
                    "reference_movements": movements}
    raise CharacterisationError(
        f"{name}: the reference has not converged, it moved by {movements[-1] * 1e12:.3f} ps "
        f"from {step * 2e12:g} ps to {step * 1e12:g} ps after {halvings} halvings, against "
        f"{REFERENCE_CONVERGENCE * 1e12:g} ps")


def study_search(simulator, bench, corner, kind, sense, clock, data, step, options):
    bench.constraint_step, bench.constraint_options = step, options
    started, retries = time.time(), simulator.retries
    search = Search(simulator, bench, Arc(kind, bench.data_pin, sense), clock * 1e-9,
                    data * 1e-9, resolution=STUDY_RESOLUTION, pushout_step=STUDY_RESOLUTION,
                    pushout_tolerance=STUDY_PUSHOUT_TOLERANCE)
    result = search.run()
    return {"corner": corner, "arc": f"{kind}_{sense}", "clock": clock, "data": data,
            "step": step, "options": options, "pass_fail": result.pass_fail,
            "pushout": result.pushout, "nominal": result.nominal,
            "simulations": result.simulations, "seconds": time.time() - started,
            "retries": simulator.retries - retries}


def constraint_step_job(kit, cell, corner, kind, sense, clock, data, settings, reference=False):
    """One constraint search with each step and set of options, in one session, and then the
    converged reference when asked."""
    from . import pool
    pool.enter_run_folder()
    bench, _ = tables.bench_for(kit, cell, corner, "extracted")
    simulator = Simulator("study")
    rows = [study_search(simulator, bench, corner, kind, sense, clock, data, step, options)
            for step, options in settings]
    if reference:
        name = f"{cell} {kind}_{sense} at {corner}, clock {clock:g} ns, D {data:g} ns"
        rows.append(converged_reference(
            lambda step: study_search(simulator, bench, corner, kind, sense, clock, data, step,
                                      REFERENCE_OPTIONS), name))
    return rows


def constraint_step_study(kit, cell, corner, points=CONSTRAINT_POINTS, arcs=CONSTRAINT_ARCS,
                          steps=CONSTRAINT_STEPS, jobs=2):
    """Largest step of constraint decks at which both offsets agree with those at half the
    step, and with the converged reference, at that step and every smaller one."""
    from joblib import Parallel, delayed
    from . import pool
    pool.release_run_folders()
    settings = [(step, decks.CONSTRAINT_OPTIONS) for step in steps]
    calls = [delayed(constraint_step_job)(kit, cell, corner, kind, sense, clock, data, settings,
                                          reference=True)
             for kind, sense in arcs for clock, data in points]
    rows = []
    for found in Parallel(n_jobs=jobs, backend="loky")(calls):
        reference = found[-1]
        for coarse, fine in zip(found[:-2], found[1:-1]):
            rows.append({**coarse, "half_step": difference(coarse, fine),
                         "reference": difference(coarse, reference),
                         "reference_pass_fail": reference["pass_fail"],
                         "reference_pushout": reference["pushout"],
                         "reference_step": reference["step"],
                         "reference_steps": reference["reference_steps"],
                         "reference_movements": reference["reference_movements"],
                         "reference_simulations": reference["simulations"],
                         "reference_seconds": reference["seconds"]})
    pool.release_run_folders()
    largest = max((step for step in steps[:-1]
                   if all(row["half_step"] <= HALF_STEP_AGREEMENT
                          and row["reference"] <= REFERENCE_AGREEMENT
                          for row in rows if row["step"] <= step)),
                  default=None)
    return rows, largest


def nominal_job(kit, cell, corner, arc_name, seed_folder):
    """Each point's own nominal against the shared one of its row, on a seeded table, and the
    pushout at the point of the largest difference from either nominal."""
    from . import pool, seeds
    pool.enter_run_folder()
    simulator = pool.simulator(True)
    bench, _ = tables.bench_for(kit, cell, corner, "extracted")
    seed = tables.check_seed(seeds.seed(seed_folder, kit, corner, bench.cell, arc_name),
                             [], [])
    kind, pin, sense = arc_name.split("_")
    arc = Arc(kind, pin, sense)
    nominals = tables.Nominals(simulator, bench, arc, PUSHOUT, max(seed["index_2"]))
    rows = []
    for point in seed["points"]:
        x, y = point["clock_transition"], point["data_transition"]
        shared = nominals(x)
        if shared is None:
            raise CharacterisationError(f"{cell} {arc_name}: the row at {x:g} ns has no shared "
                                        f"nominal")
        own = Search(simulator, bench, arc, x * 1e-9, y * 1e-9, estimate=shared.estimate)
        rows.append({"clock": x, "data": y, "shared": shared.clock_to_q, "own": own.nominal(),
                     "shared_lead": shared.lead, "own_lead": own.lead})
    worst = max(rows, key=lambda row: abs(row["own"] - row["shared"]))
    point = next(point for point in seed["points"]
                 if (point["clock_transition"], point["data_transition"]) ==
                 (worst["clock"], worst["data"]))
    pushouts = {}
    for name, shared in (("shared", nominals(worst["clock"])), ("own", None)):
        search = Search(simulator, bench, arc, worst["clock"] * 1e-9, worst["data"] * 1e-9,
                        estimate=nominals(worst["clock"]).estimate)
        search.start(shared)
        found = search.confirm(point["pass_fail"] * 1e-9, point["pushout"] * 1e-9,
                               tables.CONFIRM_WIDTH)
        pushouts[name] = found.pushout
    return {"kit": kit, "cell": bench.cell, "corner": corner, "arc": arc_name, "rows": rows,
            "worst": worst, "pushouts": pushouts}


def nominal_study(jobs_list, jobs=2):
    from . import pool
    return pool.run_all(nominal_job, jobs_list,
                        [f"{kit}/{corner}/{cell}/{arc}" for kit, cell, corner, arc, _ in jobs_list],
                        jobs)


# one point searched at finer steps at the tight tolerances, and at the reference's tolerances
# at the reference step and half of it, to tell a step error from a tolerance error
REFERENCE_SETTINGS = ((12.5e-12, decks.CONSTRAINT_OPTIONS), (6.25e-12, decks.CONSTRAINT_OPTIONS),
                      (3.125e-12, decks.CONSTRAINT_OPTIONS), (1.25e-12, decks.CONSTRAINT_OPTIONS),
                      (REFERENCE_STEP, REFERENCE_OPTIONS), (REFERENCE_STEP / 2, REFERENCE_OPTIONS))


def reference_study(kit, cell, corner, arc, clock, data, settings=REFERENCE_SETTINGS, jobs=2):
    """Offsets of one point at each step and set of options, a search each."""
    from joblib import Parallel, delayed
    from . import pool
    kind, _, sense = arc.partition("_")
    if kind not in ("setup", "hold") or sense not in ("rise", "fall"):
        raise CharacterisationError(f"arc {arc!r} is not setup_rise, setup_fall, hold_rise or "
                                    f"hold_fall")
    pool.release_run_folders()
    found = Parallel(n_jobs=jobs, backend="loky")(
        delayed(constraint_step_job)(kit, cell, corner, kind, sense, clock, data, [setting])
        for setting in settings)
    pool.release_run_folders()
    return [row for rows in found for row in rows]


def main(argv=None):
    import argparse
    import sys
    from . import kits
    parser = argparse.ArgumentParser(prog="python3 -m twin_margin.study")
    commands = parser.add_subparsers(dest="command", required=True)
    reference = commands.add_parser("reference", help="one point at finer steps and both "
                                                      "sets of options")
    reference.add_argument("--kit", required=True)
    reference.add_argument("--cell", required=True)
    reference.add_argument("--corner", required=True)
    reference.add_argument("--arc", required=True)
    reference.add_argument("--clock", type=float, required=True, help="ns")
    reference.add_argument("--data", type=float, required=True, help="ns")
    reference.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        cell = kits.kit(args.kit).cell_name(args.cell)
        rows = reference_study(args.kit, cell, args.corner, args.arc, args.clock, args.data,
                               jobs=args.jobs)
    except CharacterisationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"reference study of {cell} {args.arc} at {args.corner}, clock {args.clock:g} ns, "
          f"data {args.data:g} ns")
    print("step_ps options pass_fail_ps pushout_ps runs seconds retries")
    for row in rows:
        print(f"{row['step'] * 1e12:g} '{row['options']}' {row['pass_fail'] * 1e12:.3f} "
              f"{row['pushout'] * 1e12:.3f} {row['simulations']} {row['seconds']:.1f} "
              f"{row['retries']}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
