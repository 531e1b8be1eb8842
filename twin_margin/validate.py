import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import BUILD, CharacterisationError
from . import cells, corners, decks, kits, tables
from .ngspice import PWL, CAPACITOR, SETTINGS, split_deck

BOUND = 0.005
SPICEINIT = "\n".join(line.replace("set ", "set ", 1) for line in SETTINGS) + "\n"
GROUPS = {"setup_rising": "setup", "hold_rising": "hold",
          "setup_falling": "setup", "hold_falling": "hold"}
SENSES = {"rise_constraint": "rise", "fall_constraint": "fall"}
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


def written_points(library_path, cell):
    """Pushout offsets and criteria of the constraint tables of one cell in a written library."""
    try:
        library = parse_liberty(Path(library_path).read_text())
    except (OSError, Exception) as error:
        raise CharacterisationError(f"cannot read {library_path}: {error}") from None
    cells = [group for group in library.get_groups("cell") if kits.plain(group.args[0]) == cell]
    if not cells:
        return {}
    group = cells[0]
    found = {}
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
                        values = table.get_array("values")
                        for i, clock in enumerate(index_1):
                            for j, data in enumerate(index_2):
                                point = Point(cell, kind, pin_name, sense, clock, data,
                                              float(values[i][j]), float(degrade) / 100)
                                found[(kind, pin_name, sense, clock, data)] = point
                    except (IndexError, ValueError, TypeError) as error:
                        raise CharacterisationError(f"{where}: values do not fit the axes "
                                                    f"({error})") from None
    return found


def expected_points(kit, cell):
    description = cells.read(kits.kit(kit), "tt_025C_1v80", cell)
    points = []
    for pin in description.constrained:
        for kind in ("setup", "hold"):
            index_1, index_2 = description.constraint_axes(pin, kind)
            for sense in ("rise", "fall"):
                for clock in index_1:
                    for data in index_2:
                        points.append(Point(cell, kind, pin, sense, clock, data))
    return points


def search_record(kit, corner, point):
    path = tables.results_dir(kit, corner, point.cell) / f"{point.kind}_{point.pin}_{point.sense}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"{point.name}: search record {path.name} unreadable ({error})") from None
    for entry in record.get("points", []):
        if math.isclose(entry["clock_transition"], point.clock_transition, rel_tol=1e-6) and \
                math.isclose(entry["data_transition"], point.data_transition, rel_tol=1e-6):
            return record, entry
    raise CharacterisationError(f"{point.name}: no search record")


def pwl_values(line):
    match = PWL.match(line)
    if not match:
        raise CharacterisationError(f"not a pwl source: {line}")
    return " ".join(match.group(2).split())


def batch_deck(kit, corner_name, cell, runs):
    """One circuit with the hold bench; every run alters its sources and measures with .meas."""
    bench, _ = tables.bench_for(kit, cell, corner_name, "extracted")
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
                                         1e-15)
            circuit = [line for line in split_deck(hold.text)[0]]
            circuit[0] = f"* twin-margin pushout re-simulation: {cell} at {corner_name}"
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


def simulate(kit, corner_name, cell, runs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{cell}.sp"
    deck_path.write_text(batch_deck(kit, corner_name, cell, runs))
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


def check(kit, corner_name, library_path, cell_names, run_folder=None):
    """Re-run nominal and every written pushout point, one batch ngspice run per cell and corner."""
    folder = Path(run_folder or BUILD / "validate" / kit / corner_name)
    rows, missing = [], []
    for cell in cell_names:
        written = written_points(library_path, cell)
        bench = None
        runs, points = [], []
        for expected in expected_points(kit, cell):
            key = (expected.kind, expected.pin, expected.sense, expected.clock_transition,
                   expected.data_transition)
            if key not in written:
                missing.append(expected.name)
                continue
            point = written[key]
            record, entry = search_record(kit, corner_name, point)
            if bench is None:
                bench = tables.bench_for(kit, cell, corner_name, "extracted")[0]
            arguments = (bench, point.kind, point.pin, point.sense)
            timing = (entry["lead"] * 1e-9, entry["estimate"] * 1e-9,
                      point.clock_transition * 1e-9, point.data_transition * 1e-9,
                      record["load"] * 1e-12)
            runs.append((point, decks.constraint_deck(*arguments, entry["lead"] * 1e-9, *timing),
                         "nominal"))
            runs.append((point, decks.constraint_deck(*arguments, point.offset * 1e-9, *timing),
                         "pushed"))
            points.append(point)
        if not runs:
            continue
        figures = simulate(kit, corner_name, cell, runs, folder)
        for index, point in enumerate(points):
            nominal = figures.get(f"p{2 * index}_nominal")
            pushed = figures.get(f"p{2 * index + 1}_pushed")
            if nominal is None or pushed is None:
                rows.append((point, None, None, None))
                continue
            target = (1 + point.fraction) * nominal
            rows.append((point, nominal, pushed, (pushed - target) / target))
    return rows, missing


def report(rows, missing, bound=BOUND):
    lines = []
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
        lines.append(f"FAIL {name}: no pushout point written")
        failed += 1
    lines.append(f"{len(rows)} points re-simulated, {len(missing)} missing, {failed} failed, "
                 f"worst error {worst * 100:.3f} % against a bound of {bound * 100:g} %")
    return lines, failed == 0 and bool(rows or missing) and not missing
