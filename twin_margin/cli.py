import argparse
import logging
import os
import sys

from pathlib import Path

from . import BUILD, ROOT, CharacterisationError
from . import cells, corners, decks, kits, netlists, pool, tables
from .search import PUSHOUT


def characterise(args):
    kit = kits.kit(args.kit)
    for corner in args.corner:
        corners.parse(corner)
    decks.models_path()
    jobs = []
    for cell in args.cell:
        full = kit.cell_name(cell)
        description = cells.read(kit, "tt_025C_1v80", full)
        tables.netlist_path(args.kit, full, args.netlist)
        selected = tables.tasks(description)
        if args.arc:
            names = {tables.task_name(task) for task in selected}
            unknown = set(args.arc) - names
            if unknown:
                raise CharacterisationError(f"{full} has no arc {', '.join(sorted(unknown))}")
            selected = [task for task in selected if tables.task_name(task) in args.arc]
        for corner in args.corner:
            for task in selected:
                jobs.append((args.kit, full, corner, args.netlist, task, args.fraction,
                             args.points, not args.no_cache))
    os.environ["TWIN_MARGIN_COMMAND"] = "twin-margin " + " ".join(sys.argv[1:])
    failures = pool.characterise(jobs, jobs=args.jobs)
    for failure in failures:
        print(f"FAILED {failure}")
    return 0


def write_liberty(args):
    from . import liberty
    kit = kits.kit(args.kit)
    left_out = []
    for corner in args.corner:
        for cell in args.cell:
            full = kit.cell_name(cell)
            out = BUILD / "lib" / args.kit / corner / f"{full}.lib"
            out.parent.mkdir(parents=True, exist_ok=True)
            missing = liberty.write_fragment(args.kit, corner, full,
                                             tables.results_dir(args.kit, corner, full), out,
                                             command=args.made_by)
            left_out += [f"{full}/{corner}: {item}" for item in missing]
            print(f"wrote {out.relative_to(ROOT)}")
    for item in left_out:
        print(f"left out {item}")
    return 0


def merge(args):
    from . import liberty
    kit = kits.kit(args.kit)
    for corner in args.corner:
        folder = BUILD / "lib" / args.kit / corner
        fragments = [folder / f"{kit.cell_name(cell)}.lib" for cell in args.cell]
        missing = [path.name for path in fragments if not path.is_file()]
        if missing:
            raise CharacterisationError(f"no fragment of {', '.join(missing)} at {corner}")
        out_dir = Path(args.out_dir) if args.out_dir else BUILD / "lib"
        out_dir.mkdir(parents=True, exist_ok=True)
        out = out_dir / f"{kit.library}__{corner}.lib"
        liberty.merge(fragments, out, command=args.made_by)
        print(f"wrote {out} from {len(fragments)} fragments")
    return 0


def validate_pushout(args):
    from . import validate
    kit = kits.kit(args.kit)
    passed = True
    for corner in args.corner:
        library = args.library or BUILD / "lib" / f"{kit.library}__{corner}.lib"
        full = [kit.cell_name(cell) for cell in args.cell]
        rows, missing = validate.check(args.kit, corner, library, full)
        lines, ok = validate.report(rows, missing)
        print(f"pushout re-simulation of {Path(library).name}")
        for line in lines:
            print(f"  {line}")
        passed = passed and ok
    print("PUSHOUT CHECK PASS" if passed else "PUSHOUT CHECK FAIL")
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


def cache_check(args):
    from . import cachecheck
    return cachecheck.main()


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
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--fraction", type=float, default=PUSHOUT)
    run.add_argument("--arc", action="append", help="only these arcs (setup_D_rise, delay_Q, ...)")
    run.add_argument("--points", type=points, help="only these clock:data transitions, ns")
    run.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    for name, text in (("liberty", "write one Liberty fragment per cell and corner"),
                       ("merge", "merge the fragments of a kit and corner"),
                       ("validate", "re-simulate every written pushout point"),
                       ("step-study", "largest transient step for clock-to-Q"),
                       ("speed-study", "one session with the cache against one process per run")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", required=True)
        command.add_argument("--corner", required=True, action="append")
        command.add_argument("--cell", required=True, action="append")
        if name == "merge":
            command.add_argument("--out-dir", help="folder of the merged library (default: build/lib)")
        if name in ("liberty", "merge"):
            command.add_argument("--made-by", default="twin-margin liberty",
                                 help="command named in the library comment")
        if name == "validate":
            command.add_argument("--library", help="library to check (default: the merged build)")
    commands.add_parser("cache-check", help="a cached clock-to-Q at -55 C against a direct run")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.WARNING, format="%(levelname)s %(name)s: %(message)s")
    try:
        actions = {"characterise": characterise, "liberty": write_liberty, "merge": merge,
                   "validate": validate_pushout, "step-study": step_study,
                   "speed-study": speed_study, "cache-check": cache_check}
        return actions[args.command](args)
    except CharacterisationError as error:
        print(f"twin-margin: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
