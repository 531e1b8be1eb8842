import argparse
import logging
import math
import os
import sys
import time

from pathlib import Path

from . import BUILD, CharacterisationError, provenance
from . import cells, corners, decks, kits, netlists, pending, pool, tables, tasks
from .search import PUSHOUT


# whole constraint tables go first (a seeded one is some 200 runs of 0.5 s), then the rows of
# delay and asynchronous tables (7 or 14 runs of 3 to 11 s) to even out the workers' ends
HANDED_OUT = ("constraint", "delay", "async", "capacitance")


def judge(kit, arcs, listed, verb):
    """1 when an arc failed or was left out and its full key is not on the pending list."""
    unexcused = 0
    for corner, cell, arc in arcs:
        key = pending.arc_key(kit, corner, cell, arc)
        if key in listed:
            print(f"excused {verb} arc, pending row: {key} {listed[key]}")
        else:
            print(f"{verb} {key}, not on signoff/pending")
            unexcused += 1
    if unexcused:
        print(f"{unexcused} arcs {verb} and not pending")
    return 1 if unexcused else 0


def refining(job, seeds):
    """True for a constraint task of a refining run whose table has no seed."""
    kit, cell, corner, _, task, *_ = job
    mode = job[8]
    if task[0] != "constraint" or mode != "refine":
        return False
    from . import seeds as seeds_file
    return seeds is None or not seeds_file.holds(seeds, kit, corner, cell, tables.task_name(task))


def characterise(args):
    kit = kits.kit(args.kit)
    for corner in args.corner:
        corners.parse(corner)
    decks.models_path(args.models)
    if args.models != decks.RELEASED_MODELS and args.seeds:
        raise CharacterisationError(f"the seeds are searches with the {decks.RELEASED_MODELS} "
                                    f"device models, not the {args.models} ones")
    listed = pending.rows(pending.PENDING)
    mode = "refine" if args.refine else "seeded" if args.seeds else "shipped"
    # workers run in folders of their own, so the seed folder is passed as an absolute path
    seeds = str(Path(args.seeds).resolve()) if args.seeds else None
    if mode != "shipped" and args.points:
        raise CharacterisationError("--points gives the grid of a run on the shipped axes only")
    if args.seeds and args.netlist != "extracted":
        raise CharacterisationError(f"the seeds are searches of extracted netlists, not of "
                                    f"{args.netlist} ones")
    jobs, joins, arcs = [], [], []
    # rows carry this run's name, so that a row left by another run is never joined
    run = f"{os.getpid()}-{time.time_ns()}"
    for cell in args.cell:
        full = kit.cell_name(cell)
        description = cells.read(kit, corners.REFERENCE, full)
        tables.netlist_path(args.kit, full, args.netlist)
        selected = tables.tasks(description)
        if args.arc:
            names = {tables.task_name(task) for task in selected}
            unknown = set(args.arc) - names
            if unknown:
                raise CharacterisationError(f"{full} has no arc {', '.join(sorted(unknown))}")
            selected = [task for task in selected if tables.task_name(task) in args.arc]
        for corner in args.corner:
            if any(task[0] == "constraint" for task in selected):
                tables.constraint_step_at(corner, args.constraint_step)
            for task in selected:
                arcs.append((corner, full, tables.task_name(task)))
                common = (args.kit, full, corner, args.netlist, task, args.fraction,
                          args.points, not args.no_cache, mode, seeds, args.constraint_step,
                          args.models, args.kit_criterion)
                count = tables.row_count(description, task)
                if count is None:
                    jobs.append(common + (None, None))
                    continue
                # a delay or asynchronous table runs a row a task, joined when all have run
                tables.clear_rows(args.kit, full, corner, tables.task_name(task))
                joins.append((args.kit, full, corner, tables.task_name(task), count))
                # the last rows, at the slowest transitions, go first
                jobs += [common + (row, run) for row in reversed(range(count))]
    # tables to refine take longest, so they go first
    jobs.sort(key=lambda job: (HANDED_OUT.index(job[4][0]), not refining(job, seeds)))
    os.environ["TWIN_MARGIN_COMMAND"] = "twin-margin " + " ".join(sys.argv[1:])
    os.environ[tasks.COMMIT_VARIABLE] = provenance()
    lost = None
    try:
        failures = tasks.characterise(jobs, jobs=args.jobs)
    except pool.WorkerLost as error:
        # the tables whose rows all ended are still joined
        failures, lost = error.failures, error
    for join in joins:
        failure = tables.join_rows(*join, run)
        if failure:
            failures.append(failure)
    for failure in failures:
        print(f"FAILED {failure}")
    if lost:
        raise lost

    # an arc fails by its files, so a lost task counts too
    failed = []
    for corner, cell, name in arcs:
        folder = tables.results_dir(args.kit, corner, cell)
        if (folder / f"{name}.failed").exists() or not (folder / f"{name}.json").exists():
            failed.append((corner, cell, name))
    if failures and not failed:
        print("the run reported failures, yet every arc has its result file")
        return 1
    return judge(args.kit, failed, listed, "failed")


def libraries(criterion):
    """Folder of the fragments and merged libraries of a constraint criterion."""
    return BUILD / "lib" if criterion == "written" else BUILD / "lib" / "kit-criterion"


def write_liberty(args):
    from . import liberty
    kit = kits.kit(args.kit)
    listed = pending.rows(pending.PENDING)
    left_out = []
    for corner in args.corner:
        for cell in args.cell:
            full = kit.cell_name(cell)
            out = libraries(args.criterion) / args.kit / corner / f"{full}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            missing = liberty.write_fragment(args.kit, corner, full,
                                             tables.results_dir(args.kit, corner, full), out,
                                             command=args.made_by, criterion=args.criterion,
                                             withheld=pending.withheld(listed, args.kit, corner,
                                                                       full))
            left_out += [(corner, full, arc) for arc in missing]
            print(f"wrote {out}")
    return judge(args.kit, left_out, listed, "left out")


def merge(args):
    from . import liberty
    kit = kits.kit(args.kit)
    listed = pending.rows(pending.PENDING)
    left_out = []
    for corner in args.corner:
        folder = libraries(args.criterion) / args.kit / corner
        fragments = [folder / f"{kit.cell_name(cell)}.lib" for cell in args.cell]
        missing = [path.name for path in fragments if not path.is_file()]
        if missing:
            raise CharacterisationError(f"no fragment of {', '.join(missing)} at {corner}")
        out_dir = Path(args.out_dir) if args.out_dir else libraries(args.criterion)
        out_dir.mkdir(parents=True, exist_ok=True)
        out = out_dir / f"{kit.library}__{corner}.lib"
        missing = liberty.merge(fragments, out, command=args.made_by)
        left_out += [(corner, cell, arc) for cell, arc in missing]
        print(f"wrote {out} from {len(fragments)} fragments")
    return judge(args.kit, left_out, listed, "left out")


def write_seeds(args):
    from . import seeds
    kit = kits.kit(args.kit)
    for corner in args.corner:
        out = seeds.collect(args.kit, [kit.cell_name(cell) for cell in args.cell], corner,
                            BUILD / "results" / args.kit / corner, args.out_dir, args.made_by)
        print(f"wrote {out}")
    return 0


def validate_pushout(args):
    from . import validate
    kit = kits.kit(args.kit)
    passed = True
    full = [kit.cell_name(cell) for cell in args.cell]
    libraries = {corner: Path(args.library.replace("CORNER", corner)) if args.library else
                 BUILD / "lib" / f"{kit.library}__{corner}.lib" for corner in args.corner}
    for corner in args.corner:
        tables.constraint_step_at(corner, args.constraint_step)
    found = validate.check_corners(args.kit, libraries, full, args.jobs, arcs=args.arc,
                                   constraint_step=args.constraint_step)
    for corner, library in libraries.items():
        rows, missing, skipped = found[corner]
        lines, ok = validate.report(rows, missing, skipped)
        print(f"pushout re-simulation of {Path(library).name}")
        for line in lines:
            print(f"  {line}")
        if args.report:
            out = Path(args.report.replace("CORNER", corner))
            validate.write_summary(out, library, corner, rows, missing, skipped, ok)
            print(f"wrote {out}")
        passed = passed and ok
    print("PUSHOUT CHECK PASS" if passed else "PUSHOUT CHECK FAIL")
    return 0 if passed else 1


def unseen_check(args):
    from . import unseen
    kit = kits.kit(args.kit)
    passed = True
    command = "twin-margin " + " ".join(sys.argv[1:])
    full = [kit.cell_name(cell) for cell in args.cell]
    # workers run in folders of their own, so each library is passed as an absolute path
    libraries = {corner: Path(args.library.replace("CORNER", corner)).resolve() if args.library
                 else BUILD / "lib" / f"{kit.library}__{corner}.lib" for corner in args.corner}
    for corner in args.corner:
        tables.constraint_step_at(corner, args.constraint_step)
    found = unseen.run_corners(args.kit, libraries, full, args.jobs, not args.no_cache,
                               args.constraint_step)
    for corner, library in libraries.items():
        checked = found[corner]
        rows, missing = checked.rows, checked.missing
        out = Path(args.report.replace("CORNER", corner)) if args.report else \
            BUILD / "reports" / args.kit / f"{corner}.unseen.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(unseen.report_lines(library, corner, rows, missing,
                                                        checked.skipped, command,
                                                        runs=checked.runs,
                                                        withheld=checked.withheld,
                                                        failed=checked.failed)))
        print(f"unseen points of {library.name}")
        for name in checked.skipped:
            print(f"  skip {name}")
        for label, table_rows in (("", rows), ("withheld ", checked.withheld)):
            for (cell, arc), row in sorted(unseen.worst(table_rows).items()):
                state = "pass" if unseen.passes(row) else "FAIL"
                print(f"  {state} {label}{cell} {arc}: worst error {row.error * 1e3:+.2f} ps at "
                      f"clock {row.clock_transition:g} ns, data {row.data_transition:g} ns")
        for name in missing:
            print(f"  FAIL {name}")
        print(f"  wrote {out}")
        if args.seeds:
            missed = unseen.record_misses(args.seeds, args.kit, corner, rows + checked.withheld)
            print(f"  recorded the misses of {len(missed)} tables in the seeds of {corner}")
        passed = passed and unseen.verdict(rows, missing)
    print("UNSEEN CHECK PASS" if passed else "UNSEEN CHECK FAIL")
    return 0 if passed else 1


def step_study(args):
    from . import study
    kit = kits.kit(args.kit)
    for corner in args.corner:
        rows, largest = study.step_study(args.kit, kit.cell_name(args.cell[0]), corner)
        print(f"step study of {kit.cell_name(args.cell[0])} at {corner}")
        print("transition_ns sense step_ps clock_to_q_ps half_step_ps difference_pct run_s window_ns")
        for row in rows:
            print(f"{row['transition'] * 1e9:g} {row['sense']} {row['step'] * 1e12:g} "
                  f"{row['clock_to_q'] * 1e12:.3f} {row['half_step'] * 1e12:.3f} "
                  f"{row['difference'] * 100:.4f} {row['seconds']:.2f} {row['window'] * 1e9:.2f}")
        print(f"largest step within {study.AGREEMENT * 100:g} %: "
              + (f"{largest * 1e12:g} ps" if largest else "none of the steps tried"))
        rows, largest = study.slew_study(args.kit, kit.cell_name(args.cell[0]), corner)
        print(f"slew study of {kit.cell_name(args.cell[0])} at {corner}")
        print("load_fF sense step_ps transition_ps finer_step_ps difference_pct run_s")
        for row in rows:
            print(f"{row['load'] * 1e15:g} {row['sense']} {row['step'] * 1e12:g} "
                  f"{row['transition'] * 1e12:.3f} {row['finer'] * 1e12:.3f} "
                  f"{row['difference'] * 100:.3f} {row['seconds']:.2f}")
        print(f"largest step within {study.SLEW_AGREEMENT * 100:g} %: "
              + (f"{largest * 1e12:g} ps" if largest else "none of the steps tried"))
    return 0


def constraint_step_study(args):
    from . import study
    kit = kits.kit(args.kit)
    cell = kit.cell_name(args.cell[0])
    found = True
    for corner in args.corner:
        rows, largest = study.constraint_step_study(args.kit, cell, corner, jobs=args.jobs)
        print(f"constraint step study of {cell} at {corner}")
        print("arc clock_ns data_ns step_ps pass_fail_ps pushout_ps half_step_difference_ps "
              "reference_difference_ps runs seconds reference_seconds retries")
        for row in rows:
            print(f"{row['arc']} {row['clock']:g} {row['data']:g} {row['step'] * 1e12:g} "
                  f"{row['pass_fail'] * 1e12:.3f} {row['pushout'] * 1e12:.3f} "
                  f"{row['half_step'] * 1e12:.3f} {row['reference'] * 1e12:.3f} "
                  f"{row['simulations']} {row['seconds']:.1f} {row['reference_seconds']:.1f} "
                  f"{row['retries']}")
        print("arc clock_ns data_ns reference_steps_ps reference_movements_ps "
              "reference_pass_fail_ps reference_pushout_ps reference_runs reference_seconds")
        references = {(row["arc"], row["clock"], row["data"]): row for row in rows}
        for (arc, clock, data), row in references.items():
            print(f"{arc} {clock:g} {data:g} "
                  f"{','.join(f'{step * 1e12:g}' for step in row['reference_steps'])} "
                  f"{','.join(f'{moved * 1e12:.3f}' for moved in row['reference_movements'])} "
                  f"{row['reference_pass_fail'] * 1e12:.3f} {row['reference_pushout'] * 1e12:.3f} "
                  f"{row['reference_simulations']} {row['reference_seconds']:.1f}")
        print(f"largest step within {study.HALF_STEP_AGREEMENT * 1e12:g} ps of half the step and "
              f"{study.REFERENCE_AGREEMENT * 1e12:g} ps of the reference: "
              + (f"{largest * 1e12:g} ps" if largest else "none of the steps tried"))
        found = found and largest is not None
    return 0 if found else 1


def speed_study(args):
    from . import study
    kit = kits.kit(args.kit)
    rows = study.speed_study(args.kit, kit.cell_name(args.cell[0]), args.corner)
    print("corner arc engine seconds simulations pass_fail_ps pushout_ps")
    for row in rows:
        print(f"{row['corner']} {row['arc']} '{row['engine']}' {row['seconds']:.1f} "
              f"{row['simulations']} {row['pass_fail'] * 1e12:.2f} {row['pushout'] * 1e12:.2f}")
    for corner in args.corner:
        times = {row["engine"]: row["seconds"] for row in rows if row["corner"] == corner}
        base = times["one ngspice process per run"]
        for engine, seconds in times.items():
            print(f"{corner}: {engine} is {base / seconds:.1f} times as fast as one process per run")
    return 0


def nominal_study(args):
    from . import study
    kit = kits.kit(args.kit)
    # workers run in folders of their own
    seeds = str(Path(args.seeds).resolve())
    jobs = [(args.kit, kit.cell_name(cell), corner, arc, seeds)
            for cell in args.cell for corner in args.corner for arc in args.arc]
    print("cell corner arc points worst_clock_ns worst_data_ns shared_ps own_ps difference_pct "
          "pushout_shared_ps pushout_own_ps pushout_moved_ps")
    for found in study.nominal_study(jobs, args.jobs):
        worst, pushouts = found["worst"], found["pushouts"]
        print(f"{found['cell']} {found['corner']} {found['arc']} {len(found['rows'])} "
              f"{worst['clock']:g} {worst['data']:g} {worst['shared'] * 1e12:.3f} "
              f"{worst['own'] * 1e12:.3f} "
              f"{(worst['own'] / worst['shared'] - 1) * 100:+.4f} "
              f"{pushouts['shared'] * 1e12:.2f} {pushouts['own'] * 1e12:.2f} "
              f"{(pushouts['own'] - pushouts['shared']) * 1e12:+.2f}")
    return 0


def cache_check(args):
    from . import cachecheck
    return cachecheck.main()


def bounded(what, convert, inside, outside, scale=1):
    """An argument type that refuses a value outside its range, naming the value."""
    kind = "whole number" if convert is int else "number"

    def parse(text):
        try:
            value = convert(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{what} {text!r} is not a {kind}") from None
        if not inside(value):
            raise argparse.ArgumentTypeError(f"{what} {text} {outside}")
        return value * scale
    return parse


job_count = bounded("job count", int, lambda value: value >= 1, "is below 1")
fraction = bounded("fraction", float, lambda value: 0 < value <= 0.5, "lies outside (0, 0.5]")
picoseconds = bounded("step", float, lambda value: 0 < value < math.inf,
                      "ps is not a positive length of time", 1e-12)


def points(text):
    result = []
    for item in text.split(","):
        clock, data = item.split(":")
        result.append((float(clock), float(data)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="twin-margin")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="search and tabulate arcs of cells")
    run.add_argument("--kit", required=True)
    run.add_argument("--cell", required=True, action="append")
    run.add_argument("--corner", required=True, action="append")
    run.add_argument("--netlist", default="extracted", choices=("extracted", "plain"))
    run.add_argument("--models", default=decks.RELEASED_MODELS, choices=tuple(decks.MODEL_SETS),
                     help="device model set; libraries for lib/ take the combined set alone")
    run.add_argument("--kit-criterion", action="store_true",
                     help="search the pushout at the kit's violation_delay_degrade_pct as well")
    run.add_argument("--jobs", type=job_count, default=2)
    run.add_argument("--fraction", type=fraction, default=PUSHOUT)
    run.add_argument("--arc", action="append", help="only these arcs (setup_D_rise, delay_Q, ...)")
    run.add_argument("--points", type=points, help="only these clock:data transitions, ns")
    run.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    run.add_argument("--constraint-step", type=picoseconds, metavar="PS",
                     help="largest step of constraint decks at a corner with no step study")
    run.add_argument("--refine", action="store_true",
                     help="refine the constraint axes, then search every point again from there; "
                          "with --seeds, a table that has a seed is refined again from its axes")
    run.add_argument("--seeds", help="search the constraint tables again from the seed files "
                                     "in this folder (lib/seeds)")
    for name, text in (("liberty", "write one Liberty fragment per cell and corner"),
                       ("merge", "merge the fragments of a kit and corner"),
                       ("seeds", "collect the refined axes and offsets of a kit and corner"),
                       ("unseen", "search setup and hold between the grid points of a library"),
                       ("validate", "re-simulate every written pushout point"),
                       ("step-study", "largest transient step for clock-to-Q"),
                       ("constraint-step-study", "largest transient step for setup and hold"),
                       ("speed-study", "one session with the cache against one process per run"),
                       ("nominal-study", "each point's own nominal against its row's shared one")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", required=True)
        command.add_argument("--corner", required=True, action="append")
        command.add_argument("--cell", required=True, action="append")
        if name == "merge":
            command.add_argument("--out-dir", help="folder of the merged library (default: build/lib)")
        if name in ("constraint-step-study", "nominal-study"):
            command.add_argument("--jobs", type=job_count, default=2)
        if name == "nominal-study":
            command.add_argument("--arc", required=True, action="append")
            command.add_argument("--seeds", required=True, help="folder of the seed files")
        if name in ("unseen", "validate"):
            command.add_argument("--constraint-step", type=picoseconds, metavar="PS",
                                 help="largest step of constraint decks at a corner with no "
                                      "step study")
        if name == "unseen":
            command.add_argument("--library", help="library to check, CORNER standing for the "
                                                   "corner (default: the merged build)")
            command.add_argument("--report", help="report to write, CORNER standing for the "
                                                  "corner (default: build/reports/KIT/CORNER.unseen.md)")
            command.add_argument("--jobs", type=job_count, default=2)
            command.add_argument("--no-cache", action="store_true")
            command.add_argument("--seeds", help="record the points at which each table missed "
                                                 "in its seed in this folder (lib/seeds)")
        if name == "seeds":
            command.add_argument("--out-dir", required=True, help="folder of the seed files")
        if name in ("liberty", "merge"):
            command.add_argument("--criterion", choices=("written", "kit"), default="written",
                                 help="constraints at the written fraction, or at the kit's own "
                                      "violation_delay_degrade_pct (kit-criterion/ in the build)")
        if name in ("liberty", "merge", "seeds"):
            command.add_argument("--made-by", default="twin-margin liberty",
                                 help="command named in the library comment")
        if name == "validate":
            command.add_argument("--library", help="library to check, CORNER standing for the "
                                                   "corner (default: the merged build)")
            command.add_argument("--jobs", type=job_count, default=2, help="batch decks run at once")
            command.add_argument("--arc", action="append",
                                 help="only these constraint tables (setup_D_rise, ...)")
            command.add_argument("--report", help="short report to write, CORNER standing for "
                                                   "the corner")
    commands.add_parser("cache-check", help="a cached clock-to-Q at -55 C against a direct run")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.WARNING, format="%(levelname)s %(name)s: %(message)s")
    try:
        if args.command != "cache-check":
            kit = kits.kit(args.kit)
            for corner in args.corner:
                kits.check_corner(kit, corner)
        actions = {"characterise": characterise, "liberty": write_liberty, "merge": merge,
                   "seeds": write_seeds, "unseen": unseen_check,
                   "validate": validate_pushout, "step-study": step_study,
                   "speed-study": speed_study, "nominal-study": nominal_study,
                   "cache-check": cache_check,
                   "constraint-step-study": constraint_step_study}
        return actions[args.command](args)
    except CharacterisationError as error:
        print(f"twin-margin: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
