import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import CharacterisationError
from . import corners, kits, pending, validate
from .liberty import KITS

PROGRAM = "python3 -m twin_margin.cornercompare"
CONSTRAINT_TYPES = {"setup_rising": "setup", "setup_falling": "setup",
                    "hold_rising": "hold", "hold_falling": "hold"}
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
EDGE_TYPES = ("rising_edge", "falling_edge")
DELAY_TABLES = ("cell_rise", "cell_fall")
KINDS = ("setup", "hold", "clock-to-Q")
ENDS = ("smallest", "largest")
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")


@dataclass(frozen=True)
class Arc:
    pin: str
    timing_type: str
    table: str

    @property
    def kind(self):
        return CONSTRAINT_TYPES.get(self.timing_type, "clock-to-Q")

    @property
    def name(self):
        return f"{self.pin} {self.timing_type} {self.table}"

    @property
    def result(self):
        """The arc's name in the results and in a library's list of arcs left out."""
        if self.kind == "clock-to-Q":
            return f"delay_{self.pin}"
        return f"{self.kind}_{self.pin}_{self.table.split('_')[0]}"


@dataclass(frozen=True)
class Reading:
    where: str
    # first and last entry of index_1 and of index_2
    ends: tuple[float, float, float, float]
    # (index_1, index_2, value in ns) at each slew end
    points: dict[str, tuple[float, float, float]]


@dataclass(frozen=True)
class Row:
    cell: str
    arc: Arc
    end: str
    index_1: float
    index_2: float
    # ps, in the order of the corners
    values: dict[str, float]
    # corners whose library does not hold the cell
    unbuilt: tuple[str, ...] = ()


def library_file(folder, kit, corner):
    return Path(folder) / f"sky130_fd_sc_{kit}__{corner}.lib"


def present_key(kit, cell, corner):
    return f"{kit}_release:liberty:{cell}/{corner}/present"


def extremes(values):
    """Worst (largest) and best (smallest) corner of {corner: value}, ties joined by " and "."""
    largest = max(values.values())
    smallest = min(values.values())
    return (" and ".join(corner for corner, value in values.items() if value == largest),
            " and ".join(corner for corner, value in values.items() if value == smallest))


def ratio(numerator, denominator):
    if denominator == 0 or numerator * denominator < 0:
        return "sign changes"
    return f"{numerator / denominator:.2f}"


def changes_sign(values):
    return min(values) < 0 < max(values)


def read_table(group, where, clock_to_q):
    axes = [group.get_attributes(name) for name in ("index_1", "index_2")]
    if any(len(found) != 1 for found in axes):
        raise CharacterisationError(f"{where}: no single index_1 and index_2")
    index_1, index_2 = (kits.axis(found[0], where) for found in axes)
    try:
        rows = [[float(value) for value in row] for row in group.get_array("values")]
    except (AttributeError, IndexError, TypeError, ValueError, AssertionError) as error:
        raise CharacterisationError(f"{where}: values are not numbers ({error})") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CharacterisationError(f"{where}: values are not {len(index_1)} rows of "
                                    f"{len(index_2)}")
    if not all(math.isfinite(value) for value in [*index_1, *index_2, *sum(rows, [])]):
        raise CharacterisationError(f"{where}: holds a number that is not finite")

    # clock-to-Q stays at the smallest load, constraints go to the far corner of the table
    last = (-1, 0) if clock_to_q else (-1, -1)
    return Reading(where, (index_1[0], index_1[-1], index_2[0], index_2[-1]),
                   {"smallest": (index_1[0], index_2[0], rows[0][0]),
                    "largest": (index_1[last[0]], index_2[last[1]], rows[last[0]][last[1]])})


LEFT_OUT = re.compile(r"Arcs left out: ([^.\"]*)")


def left_out_arcs(library, path):
    """(cell, arc) of every arc that the library's comment names as left out."""
    comment = kits.plain(library.get_attributes("comment"))
    if len(comment) > 1:
        raise CharacterisationError(f"{path}: library group has {len(comment)} comments")
    match = LEFT_OUT.search(comment[0]) if comment else None
    if match is None:
        return set()
    found = set()
    for item in match.group(1).split(", "):
        cell, slash, arc = item.partition("/")
        if not slash or not cell or not arc:
            raise CharacterisationError(f"{path}: left-out arc {item!r} is not CELL/ARC")
        found.add((cell, arc))
    return found


def read_cell(path, cell, group, left_out=frozenset()):
    """Readings of the constraint and clock-to-Q tables of one cell, by arc, less the arcs
    that the library names as left out."""
    found = {}
    for pin in group.get_groups("pin"):
        pin_name = kits.plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            where = f"{path}: cell {cell} pin {pin_name} timing"
            timing_type = kits.plain(timing.get_attributes("timing_type"))
            if len(timing_type) != 1:
                raise CharacterisationError(f"{where}: no single timing_type")
            timing_type = timing_type[0]
            if timing_type in CONSTRAINT_TYPES:
                names = CONSTRAINT_TABLES
            elif timing_type in EDGE_TYPES:
                names = DELAY_TABLES
            else:
                continue
            for name in names:
                arc = Arc(pin_name, timing_type, name)
                table_where = f"{path}: cell {cell} group {arc.name}"
                tables = timing.get_groups(name)
                if not tables and (cell, arc.result) in left_out:
                    continue
                if len(tables) != 1:
                    raise CharacterisationError(f"{table_where}: {len(tables)} tables, not one")
                if arc in found:
                    raise CharacterisationError(f"{table_where}: written twice")
                found[arc] = read_table(tables[0], table_where, name in DELAY_TABLES)

    lacking = [kind for kind in KINDS if not any(arc.kind == kind for arc in found)]
    if lacking:
        raise CharacterisationError(f"{path}: cell {cell} has no {' or '.join(lacking)} group")
    return found


def read_corner(path):
    """Readings of every cell of one library, as {cell: {arc: reading}}."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no library {path}")
    library = validate.read_library(path)
    time_unit = kits.plain(library.get_attributes("time_unit"))
    load_unit = kits.plain(library.get_attributes("capacitive_load_unit"))
    if time_unit != (TIME_UNIT,) or load_unit != (LOAD_UNIT,):
        raise CharacterisationError(f"{path}: library group states time_unit {time_unit} and "
                                    f"capacitive_load_unit {load_unit}, not {TIME_UNIT} and "
                                    f"{LOAD_UNIT}")
    found = {}
    left_out = left_out_arcs(library, path)
    for group in library.get_groups("cell"):
        cell = kits.plain(group.args[0])
        found[cell] = read_cell(path, cell, group, left_out)
    if not found:
        raise CharacterisationError(f"{path}: library group holds no cell group")
    return found, left_out


def rows_of_kit(folder, kit, corner_names, pending_list=pending.PENDING):
    """Rows of every cell, arc and slew end of one kit at the corners, in file order. A cell
    may be absent from a corner only when its present key stands on the pending list."""
    paths = {corner: library_file(folder, kit, corner) for corner in corner_names}
    read = {corner: read_corner(path) for corner, path in paths.items()}
    readings = {corner: found for corner, (found, _) in read.items()}
    left_out = {corner: names for corner, (_, names) in read.items()}

    # cells absent at a corner
    every_cell = list(dict.fromkeys(cell for found in readings.values() for cell in found))
    listed = None
    unbuilt = {}
    for corner, found in readings.items():
        for cell in every_cell:
            if cell in found:
                continue
            if listed is None:
                listed = pending.rows(pending_list)
            key = present_key(kit, cell, corner)
            if key not in listed:
                raise CharacterisationError(f"cell {cell} is not in {paths[corner]} ({corner}) "
                                            f"and {key} is not on the pending list "
                                            f"{pending_list}")
            unbuilt.setdefault(cell, []).append(corner)

    # same arcs at every corner that holds the cell
    for cell in every_cell:
        holding = {corner: found for corner, found in readings.items() if cell in found}
        every_arc = list(dict.fromkeys(arc for found in holding.values() for arc in found[cell]))
        for corner, found in holding.items():
            for arc in every_arc:
                if arc not in found[cell] and (cell, arc.result) not in left_out[corner]:
                    raise CharacterisationError(f"{paths[corner]}: cell {cell} has no group "
                                                f"{arc.name} ({corner})")

    rows = []
    for cell in every_cell:
        holding = [corner for corner in corner_names if cell in readings[corner]]
        every_arc = list(dict.fromkeys(arc for corner in holding
                                       for arc in readings[corner][cell]))
        for arc in every_arc:
            held = [corner for corner in holding if arc in readings[corner][cell]]
            reference = readings[held[0]][cell][arc]
            for corner in held[1:]:
                other = readings[corner][cell][arc]
                if not all(math.isclose(one, two, rel_tol=1e-9)
                           for one, two in zip(reference.ends, other.ends)):
                    raise CharacterisationError(
                        f"{other.where}: axis ends {other.ends} differ from {reference.ends} "
                        f"of {reference.where}")
            for end in ENDS:
                index_1, index_2, _ = reference.points[end]
                rows.append(Row(cell, arc, end, index_1, index_2,
                                {corner: readings[corner][cell][arc].points[end][2] * 1e3
                                 for corner in held},
                                tuple(unbuilt.get(cell, ()))))
    return rows


def slews(row):
    if row.arc.kind == "clock-to-Q":
        return f"{row.end}, clock {row.index_1:g} ns, {row.index_2 * 1e3:g} fF"
    return f"{row.end}, clock {row.index_1:g} ns, {row.arc.pin} {row.index_2:g} ns"


def sign_changes(rows):
    return [row for row in rows if row.arc.kind == "hold" and changes_sign(row.values.values())]


def sign_sentence(row):
    figures = ", ".join(f"{value:.2f} ps at {corner}" for corner, value in row.values.items())
    return (f"The hold of {row.arc.pin} {row.arc.table} of {row.cell} changes sign at the "
            f"{row.end} slews ({figures}).")


def picks(row, corner_names):
    """Worst and best corner of a row, undecided when a corner has left the arc or the cell
    out."""
    if len(row.values) < len(corner_names):
        return "undecided", "undecided"
    return extremes(row.values)


def corner_sentence(kit, rows, kind, corner_names):
    """Which corner is worst in how many rows of one kind that every corner holds."""
    chosen = [row for row in rows if row.arc.kind == kind
              and len(row.values) == len(corner_names)]
    counts = {}
    for row in chosen:
        worst = extremes(row.values)[0]
        counts[worst] = counts.get(worst, 0) + 1
    order = sorted(counts, key=lambda worst: -counts[worst])
    labels = {worst: f"{worst} together" if " and " in worst else worst for worst in order}
    if len(order) == 1:
        return (f"In {kit}, {labels[order[0]]} is the {kind} corner of all {len(chosen)} "
                f"{kind} rows.")
    parts = [f"In {kit}, {labels[order[0]]} is the {kind} corner of {counts[order[0]]} of the "
             f"{len(chosen)} {kind} rows"]
    parts += [f"{labels[worst]} of {counts[worst]}" for worst in order[1:]]
    return ", ".join(parts[:-1]) + " and " + parts[-1] + "."


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def unbuilt_sentences(rows):
    """A sentence for each set of corners that some cells are not built at."""
    cells = {}
    for row in rows:
        if row.unbuilt:
            cells.setdefault(row.unbuilt, {})[row.cell.split("__")[-1]] = None
    sentences = []
    for lacking, names in cells.items():
        names = list(names)
        verb, their = ("is", "its") if len(names) == 1 else ("are", "their")
        sentences.append(f"{joined(names)} {verb} not built at {joined(list(lacking))}, so "
                         f"{their} rows name no worst or best corner.")
    return sentences


def shown_value(row, corner):
    if corner in row.values:
        return f"{row.values[corner]:.2f}"
    return "not built" if corner in row.unbuilt else "left out"


def cells_line(values):
    return "   * - " + "\n     - ".join(str(value) for value in values)


def kit_lines(kit, rows, corner_names, numerator, denominator):
    lines = [f".. list-table:: Setup, hold and clock-to-Q of {kit} at the released corners",
             "   :header-rows: 1", "",
             cells_line(["cell", "arc", "slews", *(f"{corner} (ps)" for corner in corner_names),
                         f"{numerator} / {denominator}", "worst corner", "best corner"])]
    for row in rows:
        worst, best = picks(row, corner_names)
        if numerator in row.unbuilt or denominator in row.unbuilt:
            quotient = "not built"
        elif numerator in row.values and denominator in row.values:
            quotient = ratio(row.values[numerator], row.values[denominator])
        else:
            quotient = "left out"
        lines.append(cells_line([row.cell.split("__")[-1], row.arc.name, slews(row),
                                 *(shown_value(row, corner) for corner in corner_names),
                                 quotient, worst, best]))
    lines += ["", corner_sentence(kit, rows, "setup", corner_names),
              corner_sentence(kit, rows, "hold", corner_names)]
    lines += unbuilt_sentences(rows)
    for row in rows:
        lacking = [corner for corner in corner_names
                   if corner not in row.values and corner not in row.unbuilt]
        if lacking and row.end == ENDS[0]:
            lines.append(f"{row.arc.result} of {row.cell} is left out of the "
                         f"{' and '.join(lacking)} library, so its rows name no worst or best "
                         f"corner and are not counted above.")
    changed = [sign_sentence(row) for row in sign_changes(rows)]
    lines += changed or ["No hold changes sign between the corners."]
    return lines + [""]


def rst(rows_by_kit, corner_names, numerator, denominator, run, arguments):
    lines = [f".. generated by {PROGRAM} ({shlex.join(arguments)}); do not edit", "",
             f"The libraries compared were made by {run}."]
    notes = [corners.parse(corner).extrapolation_note for corner in corner_names]
    lines += [note for note in notes if note]
    lines += ["Each value is the table entry at a grid point, with no interpolation. Setup and "
              "hold are read at the smallest and at the largest clock and data transitions, "
              "clock-to-Q at the smallest and at the largest clock transition into the smallest "
              "load. The worst corner has the largest value, so it is the setup corner of a "
              "setup row and the hold corner of a hold row.", ""]
    for kit, rows in rows_by_kit.items():
        lines += kit_lines(kit, rows, corner_names, numerator, denominator)
    return "\n".join(lines)


def check_corners(corner_names, ratio_text):
    for corner in corner_names:
        corners.parse(corner)
    repeated = sorted({corner for corner in corner_names if corner_names.count(corner) > 1})
    if repeated:
        raise CharacterisationError(f"corner {', '.join(repeated)} is given more than once")
    numerator, _, denominator = ratio_text.partition("/")
    for corner in (numerator, denominator):
        if corner not in corner_names:
            raise CharacterisationError(f"--ratio {ratio_text}: {corner or 'an empty name'} is "
                                        f"not one of the corners {', '.join(corner_names)}")
    if numerator == denominator:
        raise CharacterisationError(f"--ratio {ratio_text} divides a corner by itself")
    return numerator, denominator


def main(argv=None):
    arguments = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("--kit", action="append", required=True, choices=KITS)
    parser.add_argument("--corner", action="append", required=True,
                        help="a column, in the order given")
    parser.add_argument("--ratio", required=True, help="NUMERATOR/DENOMINATOR corner")
    parser.add_argument("--library-dir", default="lib")
    parser.add_argument("--pending", default=str(pending.PENDING),
                        help="the pending list that excuses a cell absent from a corner")
    parser.add_argument("--run", required=True, help="the run that made the libraries")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(arguments)
    try:
        numerator, denominator = check_corners(args.corner, args.ratio)
        rows = {kit: rows_of_kit(args.library_dir, kit, args.corner, args.pending)
                for kit in dict.fromkeys(args.kit)}
    except CharacterisationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(rst(rows, args.corner, numerator, denominator, args.run, arguments) + "\n")
    for kit, found in rows.items():
        print(f"{kit}: {len(found)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
