import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import BUILD, CharacterisationError
from . import cells, corners, decks, kits, pending, results, tables
from .ngspice import PWL, CAPACITOR, SETTINGS, split_deck

BOUND = 0.005
SPICEINIT = "\n".join(line.replace("set ", "set ", 1) for line in SETTINGS) + "\n"
GROUPS = {"setup_rising": "setup", "hold_rising": "hold",
          "setup_falling": "setup", "hold_falling": "hold"}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}
SIDE = re.compile(r"^(vside_\S+)\s+\S+\s+0\s+(\S+)$", re.IGNORECASE)
RESULT = re.compile(r"^(p\d+_(?:nominal|pushed))\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


@dataclass
class Point:
    cell: str
    kind: str
    pin: str
    sense: str
    clock_transition: float
    data_transition: float
    offset: float | None = None
    fraction: float | None = None

    @property
    def name(self):
        return (f"{self.cell} {self.kind} {self.pin} {self.sense} at clock "
                f"{self.clock_transition:g} ns, data {self.data_transition:g} ns")


@dataclass
class Table:
    cell: str
    kind: str
    pin: str
    sense: str
    index_1: list
    index_2: list
    values: list
    fraction: float

    @property
    def arc(self):
        return f"{self.kind}_{self.pin}_{self.sense}"

    @property
    def name(self):
        return f"{self.cell} {self.arc}"


def read_library(library_path):
    try:
        return parse_liberty(Path(library_path).read_text())
    except (OSError, Exception) as error:
        raise CharacterisationError(f"cannot read {library_path}: {error}") from None


def cell_group(library, cell):
    found = [group for group in library.get_groups("cell") if kits.plain(group.args[0]) == cell]
    return found[0] if found else None


def written_tables(library_path, cell, library=None):
    """Setup and hold tables of one cell in a written library, with their criterion."""
    group = cell_group(library or read_library(library_path), cell)
    if group is None:
        return []
    found = []
    for pin in group.get_groups("pin"):
        pin_name = kits.plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = GROUPS.get(kits.plain(timing.get("timing_type")))
            if kind is None:
                continue
            degrade = timing.get("violation_delay_degrade_pct")
            if degrade is None:
                raise CharacterisationError(
                    f"{cell} {pin_name} {kind}: violation_delay_degrade_pct is missing")
            for table_name, sense in SENSES.items():
                for table in timing.get_groups(table_name):
                    where = f"{cell} {pin_name} {kind} {table_name}"
                    index_1 = kits.axis(table["index_1"], where)
                    index_2 = kits.axis(table["index_2"], where)
                    try:
                        rows = [[float(value) for value in row] for row in table.get_array("values")]
                        fraction = float(degrade) / 100
                    except (IndexError, ValueError, TypeError) as error:
                        raise CharacterisationError(f"{where}: values are not numbers "
                                                    f"({error})") from None
                    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                        raise CharacterisationError(
                            f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
                    found.append(Table(cell, kind, pin_name, sense, index_1, index_2, rows,
                                       fraction))
    return found


def written_points(library_path, cell):
    """Pushout offsets and criteria of the constraint tables of one cell in a written library."""
    found = {}
    for table in written_tables(library_path, cell):
        for i, clock in enumerate(table.index_1):
            for j, data in enumerate(table.index_2):
                found[(table.kind, table.pin, table.sense, clock, data)] = Point(
                    cell, table.kind, table.pin, table.sense, clock, data, table.values[i][j],
                    table.fraction)
    return found


def expected_tables(kit, cell):
    """Shipped axes of every constraint table of a cell, by arc."""
    description = cells.read(kits.kit(kit), corners.REFERENCE, cell)
    found = {}
    for pin in description.constrained:
        for kind in ("setup", "hold"):
            axes = description.constraint_axes(pin, kind)
            for sense in ("rise", "fall"):
                found[f"{kind}_{pin}_{sense}"] = axes
    return found


def search_record(kit, corner, point):
    path = tables.results_dir(kit, corner, point.cell) / f"{point.kind}_{point.pin}_{point.sense}.json"
    try:
        record = results.load(path)
        entries = results.field(record, "points", path)
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CharacterisationError(f"{path}: points are not a list of records")
        places = [tuple(results.number(entry, key, path, "point: ")
                        for key in ("clock_transition", "data_transition")) for entry in entries]
    except CharacterisationError as error:
        raise CharacterisationError(f"{point.name}: search record unreadable ({error})") from None
    for entry, (clock, data) in zip(entries, places):
        if math.isclose(clock, point.clock_transition, rel_tol=1e-6) and \
                math.isclose(data, point.data_transition, rel_tol=1e-6):
            return record, entry
    raise CharacterisationError(f"{point.name}: no search record")


def pwl_values(line):
    match = PWL.match(line)
    if not match:
        raise CharacterisationError(f"not a pwl source: {line}")
    return " ".join(match.group(2).split())


def batch_deck(kit, corner_name, cell, runs, constraint_step=None):
    """One circuit with the hold bench, whose runs alter its sources and measure with .meas."""
    bench, _ = tables.bench_for(kit, cell, corner_name, "extracted",
                                constraint_step=constraint_step)
    first = runs[0][1]
    circuit = None
    control = []
    vdd = bench.vdd
    for number, (point, deck, label) in enumerate(runs):
        lines, step, stop, max_step = split_deck(deck.text)
        sources = {line.split()[0].lower(): line for line in lines
                   if PWL.match(line) or CAPACITOR.match(line)}
        if circuit is None:
            hold = decks.constraint_deck(bench, "hold", point.pin, point.sense, 0.0, 1e-9, 1e-10,
                                         point.clock_transition * 1e-9, point.data_transition * 1e-9,
                                         1e-15, getattr(first, "state", None))
            circuit = [line for line in split_deck(hold.text)[0]]
            circuit[0] = f"* twin-margin pushout re-simulation: {cell} at {corner_name}"
        # the side sources of a point's own state, which may differ from the first point's
        for line in lines:
            side = SIDE.match(line)
            if side:
                control.append(f"alter {side.group(1).lower()} = {side.group(2)}")
        control.append(f"alter @vclk[pwl] = [ {pwl_values(sources['vclk'])} ]")
        control.append(f"alter @vdata[pwl] = [ {pwl_values(sources['vdata'])} ]")
        back = pwl_values(sources["vreturn"]) if "vreturn" in sources else "0 0"
        control.append(f"alter @vreturn[pwl] = [ {back} ]")
        control.append(f"alter cload = {CAPACITOR.match(sources['cload']).group(2)}")
        control.append(f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}")
        clock_edge = "rise" if bench.edge == "rising" else "fall"
        output_edge = "rise" if deck.expect > 0 else "fall"
        name = f"p{number}_{label}"
        control.append(f"meas tran {name} trig v({bench.clock.lower()}) val={vdd / 2:.6g} "
                       f"{clock_edge}=2 targ v({bench.output.lower()}) val={vdd / 2:.6g} "
                       f"{output_edge}=last")
        control.append(f"echo {name} = $&{name}")
        control.append("destroy all")
    return "\n".join(circuit + [".control"] + control + ["quit", ".endc", ".end"]) + "\n"


def simulate(kit, corner_name, cell, runs, folder, constraint_step=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{cell}.sp"
    deck_path.write_text(batch_deck(kit, corner_name, cell, runs, constraint_step))
    completed = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                               capture_output=True, text=True)
    (folder / f"{cell}.out").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise CharacterisationError(f"batch ngspice run of {deck_path} exited with "
                                    f"{completed.returncode}")
    figures = {}
    for line in completed.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check(kit, corner_name, library_path, cell_names, run_folder=None, jobs=1,
          pending_list=pending.PENDING, arcs=None):
    """Re-run nominal and every written pushout point, one batch ngspice run per table."""
    return check_corners(kit, {corner_name: library_path}, cell_names, jobs, run_folder,
                         pending_list, arcs)[corner_name]


def check_corners(kit, libraries, cell_names, jobs=1, run_folder=None,
                  pending_list=pending.PENDING, arcs=None, constraint_step=None):
    """Rows, missing and skipped tables of each corner's library, all batches in one queue."""
    plans = {corner: prepare(kit, corner, library, cell_names, pending_list, arcs,
                             constraint_step)
             for corner, library in libraries.items()}

    # hold tables first, so that no long batch runs last
    queue = [(corner, batch) for corner, (batches, _, _) in plans.items() for batch in batches]
    queue.sort(key=lambda item: not item[1][1].startswith("hold"))
    figures = dict(zip([(corner, batch[1], batch[0]) for corner, batch in queue],
                       simulate_all(kit, queue, jobs, run_folder, constraint_step)))
    return {corner: (finish(batches, [figures[corner, arc, cell] for cell, arc, _, _ in batches]),
                     missing, skipped)
            for corner, (batches, missing, skipped) in plans.items()}


def prepare(kit, corner_name, library_path, cell_names, pending_list=pending.PENDING, arcs=None,
            constraint_step=None):
    """The batch of every written table, and the tables that are missing or skipped."""
    library = read_library(library_path)
    missing, skipped, batches = [], [], []
    for cell in cell_names:
        written = {table.arc: table for table in written_tables(library_path, cell, library)}
        bench = None
        for arc, shipped in expected_tables(kit, cell).items():
            if arcs and arc not in arcs:
                continue
            table = written.get(arc)
            if table is None:
                reason = pending.arc_reason(kit, corner_name, cell, arc, pending_list)
                if reason is None:
                    missing.append(f"{cell} {arc}: no table written")
                else:
                    skipped.append(f"{cell} {arc}: {reason}")
                continue
            lacking = [value for axis, written_axis in zip(shipped, (table.index_1, table.index_2))
                       for value in axis if not any(math.isclose(value, other, rel_tol=1e-9)
                                                    for other in written_axis)]
            if lacking:
                missing.append(f"{cell} {arc}: the written axes lack the shipped points {lacking}")
                continue
            if bench is None:
                bench, description = tables.bench_for(kit, cell, corner_name, "extracted",
                                                      constraint_step=constraint_step)
            runs, points = [], []
            for i, clock in enumerate(table.index_1):
                for j, data in enumerate(table.index_2):
                    point = Point(cell, table.kind, table.pin, table.sense, clock, data,
                                  table.values[i][j], table.fraction)
                    record, entry = search_record(kit, corner_name, point)
                    arguments = (bench, point.kind, point.pin, point.sense)
                    state = (tables.state_of(description, point.pin, entry["state"])
                             if "state" in entry else None)
                    timing = (entry["lead"] * 1e-9, entry["estimate"] * 1e-9,
                              point.clock_transition * 1e-9, point.data_transition * 1e-9,
                              record["load"] * 1e-12, state)
                    runs.append((point, decks.constraint_deck(*arguments, entry["lead"] * 1e-9,
                                                              *timing), "nominal"))
                    runs.append((point, decks.constraint_deck(*arguments, point.offset * 1e-9,
                                                              *timing), "pushed"))
                    points.append(point)
            batches.append((cell, arc, runs, points))
    return batches, missing, skipped


def simulate_all(kit, batches, jobs=1, run_folder=None, constraint_step=None):
    """Figures of (corner, batch) pairs, a batch ngspice process each, jobs at once, in order."""
    from concurrent.futures import ThreadPoolExecutor

    def one(item):
        corner_name, (cell, arc, runs, _) = item
        folder = Path(run_folder or BUILD / "validate" / kit / corner_name)
        return simulate(kit, corner_name, cell, runs, folder / arc, constraint_step)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as executor:
        return list(executor.map(one, batches))


def finish(batches, found):
    """Rows of the re-simulated points of the batches."""
    rows = []
    for (cell, arc, runs, points), figures in zip(batches, found):
        for index, point in enumerate(points):
            nominal = figures.get(f"p{2 * index}_nominal")
            pushed = figures.get(f"p{2 * index + 1}_pushed")
            if nominal is None or pushed is None:
                rows.append((point, None, None, None))
                continue
            target = (1 + point.fraction) * nominal
            rows.append((point, nominal, pushed, (pushed - target) / target))
    return rows


def report(rows, missing, skipped=(), bound=BOUND):
    lines = [f"skip {name}" for name in skipped]
    worst = 0.0
    failed = 0
    for point, nominal, pushed, error in rows:
        if error is None:
            lines.append(f"FAIL {point.name}: the re-simulation gave no clock-to-Q")
            failed += 1
            continue
        state = "pass" if abs(error) <= bound else "FAIL"
        failed += state == "FAIL"
        worst = max(worst, abs(error))
        lines.append(f"{state} {point.name}: offset {point.offset * 1e3:.2f} ps, nominal "
                     f"{nominal * 1e12:.2f} ps, pushed {pushed * 1e12:.2f} ps, "
                     f"error {error * 100:+.3f} %")
    for name in missing:
        lines.append(f"FAIL {name}")
        failed += 1
    lines.append(f"{len(rows)} points re-simulated, {len(missing)} tables missing, "
                 f"{len(skipped)} skipped as pending, {failed} failed, "
                 f"worst error {worst * 100:.3f} % against a bound of {bound * 100:g} %")
    return lines, failed == 0 and bool(rows or missing) and not missing


def verdict_lines(missing, skipped, passed):
    """The tables that failed or were skipped, and the verdict, closing a short report."""
    lines = [""] + [f"- FAIL {name}" for name in missing]
    lines += [f"- skipped, pending: {name}" for name in skipped]
    if missing or skipped:
        lines.append("")
    return lines + [f"Verdict: {'PASS' if passed else 'FAIL'}", ""]


SUMMARY_GENERATOR = "generated by twin_margin/validate.py (twin-margin validate --report); do not edit"


def write_summary(out, library_path, corner_name, rows, missing, skipped, passed, bound=BOUND):
    """Short report of the worst pushout error of every table."""
    from . import ROOT, release
    library = Path(library_path).resolve()
    shown = library.relative_to(ROOT) if library.is_relative_to(ROOT) else library.name
    tables_found = {}
    for point, nominal, pushed, error in rows:
        key = (point.cell, f"{point.kind}_{point.pin}_{point.sense}")
        tables_found.setdefault(key, []).append(error)
    lines = [f"<!-- {SUMMARY_GENERATOR} -->", "",
             f"# Pushout re-simulation of {library.stem}", "",
             f"Library `{shown}`, made at commit {release.made_at(library) or 'not recorded'}. "
             f"Each written pushout point and its nominal were run again in one batch ngspice "
             f"deck per table, outside the libngspice session. A point passes when its "
             f"clock-to-Q lies within {bound * 100:g} % of (1 + f) times the nominal.", ""]
    corner = corners.parse(corner_name)
    if corner.extrapolated:
        lines += [corner.extrapolation_note, ""]
    lines += ["| cell | table | points | worst error (%) | verdict |",
             "| --- | --- | --- | --- | --- |"]
    for (cell, arc), errors in sorted(tables_found.items()):
        given = [abs(error) for error in errors if error is not None]
        worst = max(given) if len(given) == len(errors) else None
        verdict = "pass" if worst is not None and worst <= bound else "FAIL"
        lines.append(f"| {cell} | {arc} | {len(errors)} | "
                     f"{'no figure' if worst is None else f'{worst * 100:.3f}'} | {verdict} |")
    lines += verdict_lines(missing, skipped, passed)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
