import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString, Group

from twin_margin import BUILD, ROOT, CharacterisationError
from twin_margin import cells, corners, kits, results, sidestates
from twin_margin.bias import SPREAD as MODEL_SPREAD, bias_sentence, spread_sentence
from twin_margin.results import axis as _axis, check_identity as _check_identity
from twin_margin.results import field as _field, finite as _finite, load as _load
from twin_margin.corners import REFERENCE as REFERENCE_CORNER
from twin_margin.decks import RELEASED_MODELS
from twin_margin.results import matrix as _matrix

CONSTRAINT_TEMPLATE = "vio_3_3_1"
DELAY_TEMPLATE = "del_1_7_7"

KITS = ("hd", "hdll")
CHECKS = ("setup", "hold")
# the written pushout, or the one at the kit's own violation_delay_degrade_pct
CRITERIA = {"written": "pushout", "kit": "kit_pushout"}
SENSES = ("rise", "fall")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ASYNC_TABLES = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}
CLOCK_STATES = ("low", "high")
CONDITIONS = ("when", "sdf_cond")

HEADER_COPIED = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
)
# hd defines the pushout percentage as a string and hdll as a float, and both ship numbers,
# so it is written as a float in every kit
DEFINES = {"violation_delay_degrade_pct": "float"}
POWER_SUPPLIES = ("VPWR", "VPB")
GROUND_SUPPLIES = ("VGND", "VNB")
PG_PIN_COPIED = ("pg_type", "voltage_name", "related_bias_pin")

INDENT = "    "
# measured bias of the nearest shipped corners, stated in every library of a target corner
BIAS_FILE = Path(__file__).resolve().parent / "bias.json"
# and the spread of the two model sets at the target corner
SPREAD = dict(MODEL_SPREAD)


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    rows: list[list[float]]


def library_name(kit_short: str, corner_name: str) -> str:
    return f"{kits.kit(kit_short).library}__{corner_name}"


def results_folder(kit_short: str, corner_name: str, cell: str) -> Path:
    return BUILD / "results" / kit_short / corner_name / kits.kit(kit_short).cell_name(cell)


def fragment_path(kit_short: str, corner_name: str, cell: str) -> Path:
    full_name = kits.kit(kit_short).cell_name(cell)
    return BUILD / "lib" / kit_short / corner_name / f"{full_name}.lib"


def library_path(kit_short: str, corner_name: str) -> Path:
    return BUILD / "lib" / f"{library_name(kit_short, corner_name)}.lib"


# formatting

def _number(value: float) -> str:
    return f"{value:.10f}"


def _value(value) -> str:
    if isinstance(value, EscapedString):
        return f'"{value.value}"'
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (int, float)):
        return _number(value)
    raise CharacterisationError(f"cannot print Liberty value {value!r}")


def _attribute(depth: int, name: str, value) -> str:
    return f"{INDENT * depth}{name} : {_value(value)};"


def _row(values) -> str:
    return ", ".join(_number(value) for value in values)


def _table_lines(depth: int, name: str, template: str, table: Table) -> list[str]:
    pad = INDENT * depth
    rows = [f'"{_row(row)}"' for row in table.rows]
    values = (", \\\n" + pad + INDENT * 2).join(rows)
    return [
        f'{pad}{name} ("{template}") {{',
        f'{pad}{INDENT}index_1("{_row(table.index_1)}");',
        f'{pad}{INDENT}index_2("{_row(table.index_2)}");',
        f"{pad}{INDENT}values({values});",
        f"{pad}}}",
    ]


# the ff group is printed as shipped and holds simple attributes only, so anything else is
# refused rather than reformatted
def _group_lines(depth: int, group: Group) -> list[str]:
    pad = INDENT * depth
    arguments = ", ".join(f'"{kits.plain(argument)}"' for argument in group.args)
    lines = [f"{pad}{group.group_name} ({arguments}) {{"]
    for attribute in group.attributes:
        if isinstance(attribute.value, list):
            raise CharacterisationError(
                f"{group.group_name} group holds complex attribute {attribute.name}"
            )
        lines.append(_attribute(depth + 1, attribute.name, attribute.value))
    for inner in group.groups:
        lines.extend(_group_lines(depth + 1, inner))
    lines.append(f"{pad}}}")
    return lines


def _template_name(base: str, table: Table) -> str:
    sizes = (len(table.index_1), len(table.index_2))
    if base == CONSTRAINT_TEMPLATE:
        return f"vio_{sizes[0]}_{sizes[1]}_1"
    return f"del_1_{sizes[0]}_{sizes[1]}"


def _template_lines(name: str, base: dict, table: Table) -> list[str]:
    lines = [f'{INDENT}lu_table_template ("{name}") {{']
    for key in ("variable_1", "variable_2"):
        lines.append(_attribute(2, key, base[key]))
    for key, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        placeholders = ", ".join(str(position + 1) for position in range(len(index)))
        lines.append(f'{INDENT * 2}{key}("{placeholders}");')
    lines.append(f"{INDENT}}}")
    return lines


# result files

def _constraint(path: Path, data: dict, expected: dict,
                criterion: str = "written") -> tuple[Table, float]:
    key = CRITERIA[criterion]
    if criterion == "kit":
        # the kit-criterion offsets stand beside the written ones, with a fraction of their own
        data = {**data, "fraction": _field(data, "kit_fraction", path)}
    fraction, index_1, index_2, grid = results.constraint(path, data, expected, (key,))
    rows = [[point[key] for point in row] for row in grid]
    return Table(index_1, index_2, rows), fraction


def _delay(path: Path, data: dict, expected: dict) -> dict[str, Table]:
    _check_identity(data, expected, path)
    index_1 = _axis(data, "index_1", path)
    index_2 = _axis(data, "index_2", path)
    return {
        name: Table(index_1, index_2, _matrix(data, name, (index_1, index_2), path))
        for name in DELAY_TABLES
    }


def _async(path: Path, data: dict, expected: dict) -> dict[str, dict[str, Table]]:
    _check_identity(data, expected, path)
    index_1 = _axis(data, "index_1", path)
    index_2 = _axis(data, "index_2", path)
    names = ASYNC_TABLES[expected["kind"]]

    # one arc of each clock state
    figures = _field(data, "clock_figures", path)
    if not isinstance(figures, dict) or sorted(figures) != sorted(CLOCK_STATES):
        raise CharacterisationError(f"{path}: clock_figures does not hold clock low and high")
    arcs = {}
    for state in CLOCK_STATES:
        if not isinstance(figures[state], dict) or sorted(figures[state]) != sorted(names):
            raise CharacterisationError(
                f"{path}: clock_figures of clock {state} do not hold {', '.join(names)}"
            )
        try:
            arcs[state] = {name: Table(index_1, index_2,
                                       _matrix(figures[state], name, (index_1, index_2), path))
                           for name in names}
        except CharacterisationError as error:
            raise CharacterisationError(f"{error} (clock {state})") from None
    return arcs


# an active-low clear pulls Q down as its pin falls, so it is positive unate, and each change
# of polarity or of kind flips the sense
def _async_sense(kind: str, held: int) -> str:
    return "positive_unate" if (kind == "clear") == (held == 1) else "negative_unate"


def _timing_type(described: cells.Cell, pin: str, check: str) -> str:
    if hasattr(described, "timing_type"):
        return described.timing_type(pin, check)
    return f"{described.edge}_edge" if check == "delay" else f"{check}_{described.edge}"


def _shipped(described: cells.Cell, pin: str, timing_type: str, related: str):
    if hasattr(described, "shipped_condition"):
        return described.shipped_condition(pin, timing_type, related)
    return None


def _held(described: cells.Cell, pin: str | None = None) -> dict[str, int]:
    return described.held(pin) if hasattr(described, "held") else described.side_state


def _condition(data: dict, side_state: dict[str, int], path: Path) -> tuple[str, str] | None:
    if "side_state" in data:
        found = data["side_state"]
        if (not isinstance(found, dict) or found != side_state
                or any(type(level) is not int for level in found.values())):
            raise CharacterisationError(
                f"{path}: side_state is {found!r}, expected {side_state!r}"
            )

    given = [key for key in CONDITIONS if key in data]
    if not given:
        return None
    if len(given) == 1:
        other = next(key for key in CONDITIONS if key not in data)
        raise CharacterisationError(f"{path}: {given[0]} is given without {other}")
    if not data.get("side_state"):
        raise CharacterisationError(f"{path}: when and sdf_cond are given without a side_state")

    texts = []
    for key in CONDITIONS:
        text = data[key]
        if (not isinstance(text, str) or not text.strip()
                or any(character in text for character in '"\\\n')):
            raise CharacterisationError(f"{path}: {key} {text!r} is not a printable condition")
        for pin in side_state:
            if not re.search(rf"\b{re.escape(pin)}\b", text):
                raise CharacterisationError(f"{path}: {key} {text!r} does not name {pin}")
        texts.append(text)
    return texts[0], texts[1]


def _capacitance(path: Path, data: dict, expected: dict,
                 inputs: list[str]) -> dict[str, dict[str, float]]:
    _check_identity(data, expected, path)
    pins = _field(data, "pins", path)
    if not isinstance(pins, dict):
        raise CharacterisationError(f"{path}: pins is not an object")
    unknown = sorted(set(pins) - set(inputs))
    if unknown:
        raise CharacterisationError(f"{path}: pins {unknown} are not inputs of the cell")

    found = {}
    for pin in inputs:
        entry = _field(pins, pin, path)
        if not isinstance(entry, dict):
            raise CharacterisationError(f"{path}: pin {pin} is not an object")
        found[pin] = {}
        for sense in SENSES:
            value = _finite(_field(entry, sense, path), path, f"pin {pin} {sense}")
            if value <= 0.0:
                raise CharacterisationError(
                    f"{path}: pin {pin} {sense} capacitance {value} is not positive"
                )
            found[pin][sense] = value
    return found


# header

def _shipped_attribute(library: Group, name: str):
    values = library.get_attributes(name)
    if len(values) != 1:
        raise CharacterisationError(
            f"library {kits.plain(library.args[0])}: expected one {name}, found {len(values)}"
        )
    return kits.plain(values[0])


LEFT_OUT = re.compile(r"\. Arcs left out: ([\w/, ]+?)(?=\. |$)")
MADE_WITH = re.compile(r"\. Made with (\w+) netlists and the (\w+) device models"
                       r"(?:, constraints at the kit's criterion)?(?=\. |$)")


def made_with(netlist: str, models: str, criterion: str = "written") -> str:
    text = f"Made with {netlist} netlists and the {models} device models"
    return text + (", constraints at the kit's criterion" if criterion == "kit" else "")


def target_bias(kit_short: str, corner_name: str) -> str | None:
    """The bias and spread sentences of a corner that the kit does not ship, None at a shipped one."""
    if corner_name in kits.shipped_corners(kits.kit(kit_short)):
        return None
    return (f"{bias_sentence(BIAS_FILE, kit_short, corner_name)}. "
            f"{spread_sentence(kit_short, corner_name, SPREAD.get(kit_short))}")


def _comment(command: str, corner: corners.Corner, left_out=(), source: str | None = None,
             bias: str | None = None) -> str:
    if any(character in command for character in '"\\\n'):
        raise CharacterisationError(f"command {command!r} holds a quote, backslash or line break")
    text = f"twin-margin: {command}"
    if source:
        text += f". {source}"
    if left_out:
        text += f". Arcs left out: {', '.join(f'{cell}/{arc}' for cell, arc in left_out)}"
    if corner.extrapolated:
        text += f". {corner.extrapolation_note}"
    if bias:
        text = f"{text.rstrip('.')}. {bias}"
    return text


def _header_lines(shipped: Group, corner: corners.Corner,
                  templates: dict[str, list[str]]) -> list[str]:
    shipped_name = kits.plain(shipped.args[0])
    lines = []

    # defines
    defines = {define.attribute_name: define for define in shipped.defines}
    for name, kind in DEFINES.items():
        if name not in defines:
            raise CharacterisationError(f"library {shipped_name} does not define {name}")
        lines.append(f"{INDENT}define({name},{defines[name].group_name},{kind});")

    # corner-free attributes
    technology = _shipped_attribute(shipped, "technology")
    lines.append(f'{INDENT}technology("{technology[0]}");')
    for name in HEADER_COPIED:
        value = _shipped_attribute(shipped, name)
        if name == "capacitive_load_unit":
            size, unit = value
            lines.append(f'{INDENT}{name}({_number(size)}, "{unit}");')
        else:
            lines.append(_attribute(1, name, value))

    # corner
    lines.append(_attribute(1, "nom_process", 1.0))
    lines.append(_attribute(1, "nom_voltage", corner.vdd))
    lines.append(_attribute(1, "nom_temperature", corner.temperature))
    lines.append(f'{INDENT}operating_conditions ("{corner.name}") {{')
    lines.append(_attribute(2, "voltage", corner.vdd))
    lines.append(_attribute(2, "process", 1.0))
    lines.append(_attribute(2, "temperature", corner.temperature))
    lines.append(_attribute(2, "tree_type", "balanced_tree"))
    lines.append(f"{INDENT}}}")
    lines.append(_attribute(1, "default_operating_conditions", corner.name))

    # supplies
    shipped_supplies = [name for name, _ in kits.voltage_map(shipped)]
    volts = {name: corner.vdd for name in POWER_SUPPLIES}
    volts.update({name: 0.0 for name in GROUND_SUPPLIES})
    for name in volts:
        if name not in shipped_supplies:
            raise CharacterisationError(f"library {shipped_name} has no voltage_map for {name}")
    for name in shipped_supplies:
        if name in volts:
            lines.append(f'{INDENT}voltage_map("{name}", {_number(volts[name])});')

    for name in sorted(templates):
        lines.extend(templates[name])
    return lines


# cell group

def _condition_lines(condition: tuple[str, str] | None) -> list[str]:
    if condition is None:
        return []
    return [_attribute(4, key, text) for key, text in zip(CONDITIONS, condition)
            if text is not None]


def _constraint_group(clock: str, timing_type: str, fraction: float, tables: dict[str, Table],
                      condition: tuple[str, str] | None) -> list[str]:
    lines = [
        f"{INDENT * 3}timing () {{",
        _attribute(4, "related_pin", clock),
        _attribute(4, "timing_type", timing_type),
        *_condition_lines(condition),
        _attribute(4, "violation_delay_degrade_pct", fraction * 100.0),
    ]
    for sense in SENSES:
        if sense in tables:
            template = _template_name(CONSTRAINT_TEMPLATE, tables[sense])
            lines.extend(_table_lines(4, f"{sense}_constraint", template, tables[sense]))
    lines.append(f"{INDENT * 3}}}")
    return lines


def _delay_group(related_pin: str, timing_type: str, timing_sense: str, tables: dict[str, Table],
                 condition: tuple[str, str] | None = None) -> list[str]:
    lines = [
        f"{INDENT * 3}timing () {{",
        _attribute(4, "related_pin", related_pin),
        _attribute(4, "timing_type", timing_type),
        _attribute(4, "timing_sense", timing_sense),
        *_condition_lines(condition),
    ]
    for name, table in tables.items():
        template = _template_name(DELAY_TEMPLATE, table)
        lines.extend(_table_lines(4, name, template, table))
    lines.append(f"{INDENT * 3}}}")
    return lines


def _related_supplies(pin: Group) -> list[str]:
    return [
        _attribute(3, name, kits.plain(pin.get(name)))
        for name in ("related_power_pin", "related_ground_pin")
        if pin.get(name) is not None
    ]


def _read_results(described: cells.Cell, identity: dict, results_dir: Path,
                  criterion: str = "written", withheld=()):
    left_out = []
    netlists = {}
    models = {}

    # an arc withheld by its pending row is left out as if it had no result
    def present(path: Path) -> bool:
        return path.exists() and path.stem not in withheld

    def load(path: Path) -> dict:
        data = _load(path)
        netlists[path.name] = data.get("netlist")
        models[path.name] = data.get("models")
        return data

    # delay arcs
    delays = {}
    for output in described.delay_tables:
        path = results_dir / f"delay_{output}.json"
        if present(path):
            expected = identity | {"output": output, "related_pin": described.clock}
            data = load(path)
            delays[output] = (_delay(path, data, expected),
                              _condition(data, _held(described), path))
        else:
            left_out.append(path.stem)
    if not delays:
        raise CharacterisationError(
            f"cell {described.name} at {identity['corner']}: no delay results in {results_dir}"
        )

    # constraint arcs
    constraints = {}
    for pin in described.constrained:
        for check in CHECKS:
            if check not in described.constraint_tables[pin]:
                continue
            tables = {}
            fractions = {}
            conditions = {}
            for sense in SENSES:
                path = results_dir / f"{check}_{pin}_{sense}.json"
                if not present(path):
                    left_out.append(path.stem)
                    continue
                expected = identity | {"kind": check, "pin": pin, "sense": sense,
                                       "related_pin": described.clock}
                data = load(path)
                tables[sense], fractions[path.name] = _constraint(path, data, expected, criterion)
                conditions[path.name] = _condition(data, _held(described, pin), path)

            # both senses share one timing group
            if len(set(fractions.values())) > 1:
                raise CharacterisationError(
                    f"cell {described.name}: {check} on {pin} mixes fractions {fractions}"
                )
            if len(set(conditions.values())) > 1:
                raise CharacterisationError(
                    f"cell {described.name}: {check} on {pin} mixes conditions {conditions}"
                )
            if tables:
                constraints[pin, check] = (tables, next(iter(fractions.values())),
                                           next(iter(conditions.values())))

    # asynchronous arcs
    asyncs = {}
    for pin, arc in described.async_tables.items():
        kind = arc["kind"]
        path = results_dir / f"{kind}_{pin}.json"
        if not present(path):
            left_out.append(path.stem)
            continue
        sense = _async_sense(kind, described.side_state[pin])
        expected = identity | {"kind": kind, "pin": pin, "output": arc["output"],
                               "related_pin": pin, "timing_type": kind, "timing_sense": sense}
        asyncs.setdefault(arc["output"], []).append(
            (pin, kind, sense, _async(path, load(path), expected))
        )

    # capacitance
    inputs = [name for name, direction in described.pins.items() if direction == "input"]
    path = results_dir / "capacitance.json"
    capacitances = {}
    if present(path):
        capacitances = _capacitance(path, load(path), identity, inputs)
    else:
        left_out.append(path.stem)

    # a library holds one netlist kind, so plain and extracted results left side by side in one
    # folder must not be mixed
    if len(set(netlists.values())) > 1:
        raise CharacterisationError(
            f"cell {described.name}: results in {results_dir} mix netlist kinds {netlists}"
        )
    if len(set(models.values())) > 1 or None in models.values():
        raise CharacterisationError(
            f"cell {described.name}: results in {results_dir} mix device model sets {models}"
        )
    source = made_with(next(iter(netlists.values())), next(iter(models.values())), criterion)

    return delays, constraints, asyncs, capacitances, left_out, source


def _cell_lines(group: Group, described: cells.Cell, area: float, delays: dict,
                constraints: dict, asyncs: dict, capacitances: dict) -> list[str]:
    lines = [f'{INDENT}cell ("{described.name}") {{', _attribute(2, "area", area)]
    lines.extend(_group_lines(2, described.ff))

    # supply pins
    for pg_pin in group.get_groups("pg_pin"):
        lines.append(f'{INDENT * 2}pg_pin ("{kits.plain(pg_pin.args[0])}") {{')
        for name in PG_PIN_COPIED:
            if pg_pin.get(name) is not None:
                lines.append(_attribute(3, name, kits.plain(pg_pin.get(name))))
        lines.append(f"{INDENT * 2}}}")

    # signal pins
    for pin in group.get_groups("pin"):
        name = kits.plain(pin.args[0])
        lines.append(f'{INDENT * 2}pin ("{name}") {{')
        lines.append(_attribute(3, "direction", described.pins[name]))
        if name == described.clock:
            lines.append(_attribute(3, "clock", "true"))
        if name in capacitances:
            rise, fall = capacitances[name]["rise"], capacitances[name]["fall"]
            lines.append(_attribute(3, "capacitance", (rise + fall) / 2.0))
            lines.append(_attribute(3, "rise_capacitance", rise))
            lines.append(_attribute(3, "fall_capacitance", fall))
        if name in described.functions:
            lines.append(_attribute(3, "function", described.functions[name]))
        lines.extend(_related_supplies(pin))
        # each group takes the shipped group's timing_type, and its when and sdf_cond where the
        # shipped group states them, else the condition of the searched side states
        for check in CHECKS:
            if (name, check) in constraints:
                tables, fraction, condition = constraints[name, check]
                timing_type = _timing_type(described, name, check)
                condition = _shipped(described, name, timing_type, described.clock) or condition
                lines.extend(_constraint_group(described.clock, timing_type, fraction, tables,
                                               condition))
        if name in delays:
            tables, condition = delays[name]
            timing_type = _timing_type(described, name, "delay")
            condition = _shipped(described, name, timing_type, described.clock) or condition
            lines.extend(_delay_group(described.clock, timing_type, "non_unate", tables, condition))
        for pin, kind, sense, arcs in asyncs.get(name, []):
            for state in CLOCK_STATES:
                lines.extend(_delay_group(pin, kind, sense, arcs[state],
                                          sidestates.condition(described.clock, state)))
        lines.append(f"{INDENT * 2}}}")

    lines.append(f"{INDENT}}}")
    return lines


def write_fragment(kit_short: str, corner_name: str, cell: str, results_dir, out_path,
                   command: str | None = None, criterion: str = "written",
                   withheld=()) -> list[str]:
    kit = kits.kit(kit_short)
    corner = corners.parse(corner_name)
    full_name = kit.cell_name(cell)
    if command is None:
        command = f"write_fragment {kit_short} {corner_name} {full_name}"

    shipped = kits.read_library(kit, REFERENCE_CORNER, full_name)
    group = shipped.get_group("cell", full_name)
    described = cells.describe(group, full_name)
    identity = {"kit": kit_short, "cell": full_name, "corner": corner_name}
    results = _read_results(described, identity, Path(results_dir), criterion, set(withheld))
    delays, constraints, asyncs, capacitances, left_out, source = results

    # templates
    shipped_templates = kits.templates(shipped)
    used = [(CONSTRAINT_TEMPLATE, table)
            for tables, _, _ in constraints.values() for table in tables.values()]
    used += [(DELAY_TEMPLATE, table) for tables, _ in delays.values() for table in tables.values()]
    used += [(DELAY_TEMPLATE, table) for arcs in asyncs.values() for *_, states in arcs
             for tables in states.values() for table in tables.values()]
    templates = {}
    for base, table in used:
        if base not in shipped_templates:
            raise CharacterisationError(
                f"library {kits.plain(shipped.args[0])} has no lu_table_template {base}"
            )
        name = _template_name(base, table)
        templates.setdefault(name, _template_lines(name, shipped_templates[base], table))

    header = _header_lines(shipped, corner, templates)
    area = kits.lef_area(kit, full_name)
    cell_text = "\n".join(_cell_lines(group, described, area, delays, constraints, asyncs,
                                       capacitances))
    comment = _comment(command, corner, [(full_name, arc) for arc in left_out], source,
                       target_bias(kit_short, corner_name))
    _write_library(out_path, f"{kit.library}__{corner_name}", comment, header, [cell_text])
    return left_out


def _write_library(out_path, name: str, comment: str, header: list[str], cell_texts: list[str]):
    text = "\n".join(
        [f'library ("{name}") {{', _attribute(1, "comment", comment), *header, *cell_texts, "}"]
    ) + "\n"

    # written under a temporary name so that a reader never sees half a library
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_name(f".{out_path.name}.{os.getpid()}")
    temporary.write_text(text, encoding="utf-8")
    temporary.replace(out_path)


# merge

def _inside(path, folder) -> bool:
    return Path(path).resolve().is_relative_to(Path(folder).resolve())


# fragments are split by pattern rather than parsed, because merge accepts only the fixed
# layout that write_fragment prints
_FRAGMENT = re.compile(
    r'library \("(?P<name>[^"]+)"\) \{\n'
    r'    comment : "(?P<comment>[^"\n]*)";\n'
    r"(?P<header>.*?)"
    r'(?P<cell>    cell \("(?P<cell_name>[^"]+)"\) \{\n.*\n    \}\n)'
    r"\}\n\Z",
    re.S,
)
_TEMPLATE = re.compile(r'    lu_table_template \("(?P<name>[^"]+)"\) \{\n.*?\n    \}\n', re.S)


def merge(fragment_paths, out_path, command: str | None = None):
    fragment_paths = [Path(path) for path in fragment_paths]
    if not fragment_paths:
        raise CharacterisationError(f"no fragments to merge into {out_path}")

    name = None
    common = None
    templates = {}
    cell_texts = {}
    left_out = []
    sources = set()
    for path in fragment_paths:
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise CharacterisationError(f"cannot read fragment {path}: {error}") from error
        found = _FRAGMENT.match(text)
        if found is None or found["cell"].count('\n    cell ("'):
            raise CharacterisationError(
                f"{path} is not a fragment of one cell written by this project"
            )

        # header
        header = found["header"]
        for template in _TEMPLATE.finditer(header):
            known = templates.setdefault(template["name"], template.group())
            if known != template.group():
                raise CharacterisationError(
                    f"{path}: lu_table_template {template['name']} differs from another fragment's"
                )
        rest = _TEMPLATE.sub("", header)
        if name is None:
            name, common = found["name"], rest
        elif found["name"] != name:
            raise CharacterisationError(f"{path} holds library {found['name']}, not {name}")
        elif rest != common:
            raise CharacterisationError(f"{path}: header differs from that of {fragment_paths[0]}")

        # cell
        if found["cell_name"] in cell_texts:
            raise CharacterisationError(f"{path}: cell {found['cell_name']} is given twice")
        cell_texts[found["cell_name"]] = found["cell"].rstrip("\n")

        # netlist kind and model set
        stated = MADE_WITH.search(found["comment"])
        if stated is None:
            raise CharacterisationError(f"{path}: the comment names no netlist kind and model set")
        sources.add(stated.group()[2:])

        # arcs left out of the fragment
        for listed in LEFT_OUT.findall(found["comment"]):
            for item in listed.split(", "):
                cell, _, arc = item.partition("/")
                if cell != found["cell_name"] or not arc:
                    raise CharacterisationError(f"{path}: left-out arc {item!r} is not one of "
                                                f"cell {found['cell_name']}")
                left_out.append((cell, arc))

    try:
        corner = corners.parse(name.rsplit("__", 1)[-1])
    except CharacterisationError as error:
        raise CharacterisationError(f"{fragment_paths[0]}: library {name}: {error}") from None
    if len(sources) > 1:
        raise CharacterisationError(f"fragments of {name} were made differently: "
                                    f"{'; '.join(sorted(sources))}")
    source = sources.pop()
    netlist, models = MADE_WITH.search(f". {source}").groups()
    if (netlist, models) != ("extracted", RELEASED_MODELS) and _inside(out_path, ROOT / "lib"):
        raise CharacterisationError(f"{name}: a library of {netlist} netlists and the {models} "
                                    f"device models is a study and stays out of lib/")
    kit_names = {kits.kit(short).library: short for short in KITS}
    library = name.rsplit("__", 1)[0]
    if library not in kit_names:
        raise CharacterisationError(f"{fragment_paths[0]}: library {name} is of no known kit")
    bias = target_bias(kit_names[library], corner.name)
    if command is None:
        command = f"merge of {len(fragment_paths)} fragments"
    header = common.rstrip("\n").split("\n")
    for template in sorted(templates):
        header.extend(templates[template].rstrip("\n").split("\n"))
    cells_in_order = [cell_texts[cell] for cell in sorted(cell_texts)]
    left_out.sort(key=lambda item: item[0])
    _write_library(out_path, name, _comment(command, corner, left_out, source, bias), header,
                   cells_in_order)
    return left_out
