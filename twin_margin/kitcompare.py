import argparse
import csv
import json
import math
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CharacterisationError
from . import corners
from .bias import (MODEL_SETS, SPREAD, TYPES, bias_sentence, check_plain, nearest, read_bias,
                   spread, spread_sentence)

PROGRAM = "python3 -m twin_margin.kitcompare"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POOLED = "all cells"
DEFAULT_FOLDER = "build/signoff/study-KIT-MODELS-written/models"
CRITERIA = ("written", "kit")
CHECKS = ("setup", "hold")
# the specification's median bound of extracted netlists against the kit
BOUND_PCT = 10.0
DEFAULT_CONFIGURATION = "signoff/study_KIT.toml"

# table type and accepted tables of each timing type, None where the table names the type
TIMING_TYPES = {
    "rising_edge": (None, DELAY_TABLES),
    "falling_edge": (None, DELAY_TABLES),
    "clear": ("clear", DELAY_TABLES),
    "preset": ("preset", DELAY_TABLES),
    "setup_rising": ("setup", CONSTRAINT_TABLES),
    "setup_falling": ("setup", CONSTRAINT_TABLES),
    "hold_rising": ("hold", CONSTRAINT_TABLES),
    "hold_falling": ("hold", CONSTRAINT_TABLES),
}


def table_type(timing_type, table):
    if timing_type not in TIMING_TYPES:
        raise CharacterisationError(f"unknown timing_type {timing_type!r}")
    if table not in DELAY_TABLES + CONSTRAINT_TABLES:
        raise CharacterisationError(f"unknown table {table!r}")
    kind, tables = TIMING_TYPES[timing_type]
    if table not in tables:
        raise CharacterisationError(f"table {table} does not belong to timing_type {timing_type}")
    return kind or table


@dataclass(frozen=True)
class Row:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own: float
    kit: float

    @property
    def table_type(self):
        return table_type(self.timing_type, self.table)


@dataclass(frozen=True)
class Group:
    count: int
    error: float
    bias: float
    worst: Row


def error(row):
    """Signed error of the project's value against the kit's, in percent."""
    return 100 * (row.own - row.kit) / abs(row.kit)


def number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CharacterisationError(f"{where}: {column} {text!r} is not a finite number")
    return value


def read(path):
    """Rows of one reference CSV of signoff, in ps."""
    path = Path(path)
    rows = []
    try:
        with path.open(newline="", encoding="utf-8") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header is None:
                raise CharacterisationError(f"{path} line 1: no header")
            missing = [column for column in COLUMNS if column not in header]
            if missing:
                raise CharacterisationError(f"{path} line 1: no column {', '.join(missing)}")
            place = {column: header.index(column) for column in COLUMNS}
            for fields in reader:
                where = f"{path} line {reader.line_num}"
                if len(fields) != len(header):
                    raise CharacterisationError(
                        f"{where}: {len(fields)} fields under a header of {len(header)}")
                value = {column: fields[place[column]] for column in COLUMNS}
                try:
                    table_type(value["timing_type"], value["table"])
                except CharacterisationError as problem:
                    raise CharacterisationError(f"{where}: {problem}") from None
                own = number(value["own_ps"], "own_ps", where)
                kit = number(value["kit_ps"], "kit_ps", where)
                if kit == 0:
                    raise CharacterisationError(f"{where}: kit_ps is 0, so the relative error "
                                                "is undefined")
                rows.append(Row(value["cell"], value["arc"], value["timing_type"], value["table"],
                                value["index"], own, kit))
    except (OSError, UnicodeDecodeError, csv.Error) as problem:
        raise CharacterisationError(f"cannot read {path}: {problem}") from None
    if not rows:
        raise CharacterisationError(f"{path} line 2: no data row")
    return rows


def summarise(rows):
    errors = [error(row) for row in rows]

    # max keeps the first of equal errors, so a tie goes to the row read first
    worst = max(range(len(rows)), key=lambda place: abs(errors[place]))
    return Group(len(rows), statistics.median([abs(value) for value in errors]),
                 statistics.median(errors), rows[worst])


def summary(rows, key=None):
    """Medians of each table type over every cell, and over each group of key(row) too.

    Groups are keyed (POOLED or key(row), table type), pooled first, then in TYPES order.
    """
    groups = {}
    for row in rows:
        kind = row.table_type
        groups.setdefault((POOLED, kind), []).append(row)
        if key is not None:
            groups.setdefault((key(row), kind), []).append(row)
    order = sorted(groups, key=lambda group: (group[0] != POOLED, group[0], TYPES.index(group[1])))
    return {group: summarise(groups[group]) for group in order}


def corner_order(name):
    corner = corners.parse(name)
    return corners.PROCESSES.index(corner.process), corner.vdd, corner.temperature


def load(csv_folders, expected=None):
    """Rows of every reference.CORNER.csv, keyed (kit, corner, models).

    With expected ({kit: corners}), each folder must hold exactly the corners of its kit.
    """
    tables = {}
    found = {}
    for (kit, models), folder in sorted(csv_folders.items(), key=lambda item: item[0]):
        paths = sorted(Path(folder).glob("reference.*.csv"))
        if not paths:
            raise CharacterisationError(f"{folder} holds no reference.CORNER.csv of {kit} "
                                        f"{models}")
        for path in paths:
            corner = path.name.removeprefix("reference.").removesuffix(".csv")
            try:
                corners.parse(corner)
            except CharacterisationError as problem:
                raise CharacterisationError(f"{path}: {problem}") from None
            tables[kit, corner, models] = read(path)
            found.setdefault(kit, {}).setdefault(models, set()).add(corner)

    # a corner that signoff did not write would otherwise drop out of the comparison unseen
    for kit, sets in sorted(found.items()):
        wanted = set(expected[kit]) if expected and kit in expected else set.union(*sets.values())
        for models, held in sorted(sets.items()):
            if held != wanted:
                lacking = sorted(wanted - held)
                extra = sorted(held - wanted)
                problem = (f"lacks {', '.join(lacking)}" if lacking
                           else f"holds unexpected {', '.join(extra)}")
                raise CharacterisationError(f"{csv_folders[kit, models]} ({kit} {models}) "
                                            f"{problem}")
    return tables


def tenth(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return round(value, 1) + 0.0


def medians(tables):
    bias = {}
    absolute = {}
    for (kit, corner, models), rows in tables.items():
        for (_, kind), group in summary(rows).items():
            bias.setdefault(kit, {}).setdefault(corner, {}).setdefault(models, {})[kind] = \
                tenth(group.bias)
            absolute.setdefault(kit, {}).setdefault(corner, {}).setdefault(models, {})[kind] = \
                tenth(group.error)
    return bias, absolute


def sort_keys(value):
    if isinstance(value, dict):
        return {key: sort_keys(value[key]) for key in sorted(value)}
    return value


def write_bias(csv_folders, out_path, run, command=None, expected=None):
    """Median signed and absolute error of each kit, corner, model set and table type."""
    check_plain(run, "run")
    bias, absolute = medians(load(csv_folders, expected))
    data = {"generated_by": command or f"{PROGRAM} bias", "run": run,
            "bias": sort_keys(bias), "error": sort_keys(absolute)}
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(data, indent=1) + "\n", encoding="utf-8")
    return out_path


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {item}" for item in row[1:])
    return lines + [""]


def cell_text(group):
    return "n/a" if group is None else f"{group.error:.1f} / {group.bias:+.1f}"


def rst_tables(csv_folders, out_path, run, command=None, expected=None):
    """List tables of the median absolute error and bias, per corner and per cell."""
    tables = load(csv_folders, expected)
    lines = [f".. generated by {command or PROGRAM + ' tables'}; do not edit", "",
             f"The tables below compare the libraries made by {run} with the kit, from the "
             "reference check of signoff. Each entry gives the median absolute error, then the "
             "median signed error (the bias), both in percent of the kit's value.", ""]

    # one table of each kit, a row for each corner and model set
    for kit in sorted({kit for kit, _, _ in tables}):
        keys = sorted((key for key in tables if key[0] == kit),
                      key=lambda key: (corner_order(key[1]), key[2]))
        groups = {key[1:]: summary(tables[key]) for key in keys}
        kinds = [kind for kind in TYPES
                 if any((POOLED, kind) in found for found in groups.values())]
        rows = [[corner, models, *(cell_text(groups[corner, models].get((POOLED, kind)))
                                   for kind in kinds)]
                for _, corner, models in keys]
        lines += list_table(f"Median absolute error / bias against the kit, {kit} (%)",
                            ["corner", "models", *kinds], rows)

    # each cell over every studied corner of its kit
    pooled = {}
    for (kit, _, models), rows in sorted(tables.items()):
        pooled.setdefault((kit, models), []).extend(rows)
    by_cell = {key: summary(rows, key=lambda row: row.cell) for key, rows in pooled.items()}
    kinds = [kind for kind in TYPES
             if any((POOLED, kind) in found for found in by_cell.values())]
    rows = []
    for (kit, models), groups in sorted(by_cell.items()):
        for cell in sorted({cell for cell, _ in groups if cell != POOLED}):
            rows.append([kit, cell.split("__")[-1], models,
                         *(cell_text(groups.get((cell, kind))) for kind in kinds)])
    lines += list_table("Median absolute error / bias of each cell over the studied corners (%)",
                        ["kit", "cell", "models", *kinds], rows)

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines), encoding="utf-8")
    return out_path


def arc_name(row):
    """The project's name of a constraint arc (setup_D_rise) of a reference row."""
    check = table_type(row.timing_type, row.table)
    if check not in CHECKS:
        raise CharacterisationError(f"{row.cell} {row.arc} {row.timing_type} is no constraint")
    pin = row.arc.split("-", 1)[-1].split("@", 1)[0]
    return f"{check}_{pin}_{row.table.split('_')[0]}"


def constraint_medians(rows, key=None):
    """Median absolute error of setup and of hold, pooled or per key(row), constraints only."""
    found = {}
    for (group, kind), summarised in summary([row for row in rows
                                              if row.table_type in CHECKS], key).items():
        found.setdefault(group, {})[kind] = summarised
    return found


def misses(rows, bound=BOUND_PCT):
    """Arcs of each cell whose median absolute error lies past the bound, worst first."""
    found = []
    for group, kinds in constraint_medians(rows, lambda row: (row.cell, arc_name(row))).items():
        if group == POOLED:
            continue
        for summarised in kinds.values():
            if summarised.error > bound:
                found.append((*group, summarised))
    return sorted(found, key=lambda item: (-item[2].error, item[0], item[1]))


def clock_rows(rows):
    """Median of own minus kit (ps) for each position on the clock axis of signoff's index."""
    found = {}
    for row in rows:
        try:
            place = int(row.index.split()[0])
        except (IndexError, ValueError):
            raise CharacterisationError(f"{row.cell} {row.arc}: index {row.index!r} is not "
                                        "two positions") from None
        found.setdefault(place, []).append(row.own - row.kit)
    return [statistics.median(found[place]) for place in sorted(found)]


def constraint_tables(csv_folders, out_path, run, command=None, expected=None):
    """Setup and hold medians at the written and at the kit's criterion, per corner, and the
    arcs of each kit whose kit-criterion median misses the bound."""
    tables = {criterion: load(folders, expected) for criterion, folders in csv_folders.items()}
    if set(tables) != set(CRITERIA):
        raise CharacterisationError(f"constraints need the tables of both criteria {CRITERIA}")
    keys = sorted(tables["kit"], key=lambda key: (key[0], corner_order(key[1]), key[2]))
    if sorted(tables["written"]) != sorted(keys):
        raise CharacterisationError("the two criteria were not compared at the same corners")
    lines = [f".. generated by {command or PROGRAM + ' constraints'}; do not edit", "",
             f"The tables below compare the constraints of the libraries made by {run} with the "
             "kit's, from the reference check of signoff. The written criterion is a 5 % "
             "pushout, the kit's criterion its own violation_delay_degrade_pct. Each entry "
             "gives the median absolute error, then the median signed error, in percent of "
             "the kit's value.", ""]
    rows = []
    for key in keys:
        found = {criterion: constraint_medians(tables[criterion][key]).get(POOLED, {})
                 for criterion in CRITERIA}
        rows.append([key[0], key[1], key[2], *(cell_text(found[criterion].get(check))
                                              for check in CHECKS for criterion in CRITERIA)])
    lines += list_table("Constraint medians against the kit (%)",
                        ["kit", "corner", "models", "setup written", "setup kit's",
                         "hold written", "hold kit's"], rows)
    missed = []
    for key in keys:
        for cell, arc, summarised in misses(tables["kit"][key]):
            missed.append([key[0], key[1], key[2], cell.split("__")[-1], arc,
                           f"{summarised.error:.1f}", f"{summarised.bias:+.1f}"])
    rows = []
    for key in keys:
        for check in CHECKS:
            found = clock_rows([row for row in tables["kit"][key] if row.table_type == check])
            if found:
                rows.append([key[0], key[1], key[2], check,
                             *(f"{value:+.1f}" for value in found)])
    width = max((len(row) for row in rows), default=5) - 4
    lines += list_table("Median difference of the kit-criterion offsets from the kit's, by clock "
                        "transition (ps)",
                        ["kit", "corner", "models", "check",
                         *(f"clock index {place}" for place in range(width))],
                        [row + [""] * (width + 4 - len(row)) for row in rows])
    lines += list_table(f"Arcs whose kit-criterion median lies past {BOUND_PCT:g} % (%)",
                        ["kit", "corner", "models", "cell", "arc", "median error", "bias"],
                        missed or [["none", "", "", "", "", "", ""]])
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines), encoding="utf-8")
    return out_path


def folders(kits, given, models):
    given = given or [DEFAULT_FOLDER.replace("MODELS", models)]
    if len(given) == 1 and "KIT" in given[0]:
        return {(kit, models): Path(given[0].replace("KIT", kit)) for kit in kits}
    if len(given) != len(kits):
        raise CharacterisationError(f"--{models} takes one folder for each --kit, or one folder "
                                    "with KIT standing for the kit")
    return {(kit, models): Path(folder) for kit, folder in zip(kits, given)}


def studied_corners(kits, configuration):
    expected = {}
    for kit in kits:
        path = Path(configuration.replace("KIT", kit))
        try:
            with path.open("rb") as stream:
                expected[kit] = [corner["name"] for corner in tomllib.load(stream)["corner"]]
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as problem:
            raise CharacterisationError(f"cannot read the corners of {path}: {problem}") from None
    return expected


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM,
                                     description="compare the study libraries with the kit's tables")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("bias", "write the bias file read by the Liberty comments"),
                       ("tables", "write the list tables of doc/validation.rst"),
                       ("constraints", "write the constraint tables of both criteria")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", required=True, action="append")
        for models in MODEL_SETS:
            command.add_argument(f"--{models}", action="append", metavar="FOLDER",
                                 help=f"folder of signoff's reference.CORNER.csv of the {models} "
                                      "models, one for each --kit or one with KIT standing for "
                                      "the kit (default: "
                                      f"{DEFAULT_FOLDER.replace('MODELS', models)})")
        command.add_argument("--configuration", default=DEFAULT_CONFIGURATION,
                             help="signoff configuration naming the studied corners, KIT "
                                  "standing for the kit (default: %(default)s)")
        command.add_argument("--run", required=True,
                             help="run that made the libraries (make study at commit ...)")
        command.add_argument("--out", required=True)
        if name == "bias":
            command.add_argument("--models", choices=("combined", "both"), default="combined",
                                 help="model sets to write (the libraries read combined alone)")
    args = parser.parse_args(argv)
    arguments = sys.argv[1:] if argv is None else argv
    line = shlex.join([*PROGRAM.split(), *arguments])
    try:
        if len(set(args.kit)) != len(args.kit):
            raise CharacterisationError("a kit is named twice")
        found = {}
        for models in MODEL_SETS:
            found.update(folders(args.kit, getattr(args, models), models))
        expected = studied_corners(args.kit, args.configuration)
        if args.command == "constraints":
            both = {"written": found}
            both["kit"] = {}
            for key, folder in found.items():
                if "-written" not in str(folder):
                    raise CharacterisationError(f"{folder}: the kit-criterion tables are read "
                                                "beside the written ones, so the folder must "
                                                "name -written")
                both["kit"][key] = Path(str(folder).replace("-written", "-kit"))
            path = constraint_tables(both, args.out, args.run, command=line, expected=expected)
        elif args.command == "bias":
            # the libraries state the bias of the set they are made with, the study both
            chosen = {key: folder for key, folder in found.items()
                      if args.models == "both" or key[1] == args.models}
            path = write_bias(chosen, args.out, args.run, command=line, expected=expected)
        else:
            path = rst_tables(found, args.out, args.run, command=line, expected=expected)
    except CharacterisationError as problem:
        print(f"kitcompare: {' '.join(str(problem).split())}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
