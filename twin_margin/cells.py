import re
from dataclasses import dataclass

from liberty.types import Group

from twin_margin import CharacterisationError
from twin_margin import kits

CONSTRAINT_TYPES = {
    "setup_rising": "setup",
    "hold_rising": "hold",
    "setup_falling": "setup",
    "hold_falling": "hold",
}
DELAY_TYPES = ("rising_edge", "falling_edge")
ASYNC_KINDS = ("clear", "preset")
ASYNC_PINS = {"RESET_B": "clear", "SET_B": "preset"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_SIMPLE_LEVEL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

Axes = tuple[list[float], list[float]]


@dataclass
class Cell:
    name: str
    area: float
    pins: dict[str, str]
    clock: str
    edge: str
    ff: Group
    functions: dict[str, str]
    clear: str | None
    preset: str | None
    constrained: list[str]
    constraint_tables: dict[str, dict[str, Axes]]
    delay_tables: dict[str, Axes]
    side_state: dict[str, int]
    async_tables: dict[str, dict]
    degrade_pct: float | None = None

    def constraint_axes(self, pin: str, check: str) -> Axes:
        try:
            return self.constraint_tables[pin][check]
        except KeyError:
            raise CharacterisationError(
                f"cell {self.name} has no {check} timing group on pin {pin}"
            ) from None

    def delay_axes(self, output: str) -> Axes:
        if output not in self.delay_tables:
            raise CharacterisationError(
                f"cell {self.name} has no clock-to-output timing group on pin {output}"
            )
        return self.delay_tables[output]


def _one(group: Group, key: str, where: str):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise CharacterisationError(f"{where}: expected one {key}, found {len(values)}")
    return kits.plain(values[0])


def _text(group: Group, key: str, where: str) -> str:
    return str(_one(group, key, where))


# hdll splits the timing of one arc by `when` (cell_rise and cell_fall of clock-to-Q apart),
# so the tables of every group are gathered and must share one pair of axes
def _table_axes(timings: list[Group], tables: tuple[str, ...], where: str) -> Axes:
    found = []
    for timing in timings:
        for table in tables:
            for group in timing.get_groups(table):
                place = f"{where} {table}"
                if "index_1" not in group or "index_2" not in group:
                    raise CharacterisationError(f"{place}: index_1 or index_2 missing")
                found.append((kits.axis(group["index_1"], place), kits.axis(group["index_2"], place)))
    if not found:
        raise CharacterisationError(f"{where}: none of {', '.join(tables)}")
    if any(other != found[0] for other in found[1:]):
        raise CharacterisationError(f"{where}: tables differ in their axes")
    return found[0]


# active-low pins are held at 1 and active-high ones at 0 during synchronous arcs, and any
# other expression is refused because no single level follows from it
def _held_level(full_name: str, kind: str, expression, pins: dict[str, str]) -> tuple[str, int]:
    found = _SIMPLE_LEVEL.fullmatch(expression) if isinstance(expression, str) else None
    if found is None or pins.get(found[2]) != "input":
        raise CharacterisationError(
            f"cell {full_name}: ff {kind} {expression!r} is not one input pin or its complement"
        )
    return found[2], 1 if found[1] else 0


def _async_arcs(full_name: str, pin_groups: dict[str, Group], pins: dict[str, str],
                asynchronous: dict[str, str]) -> dict[str, dict]:
    arcs = {}
    for name, pin in pin_groups.items():
        if pins[name] != "output":
            continue
        found = {}
        for timing in pin.get_groups("timing"):
            kind = kits.plain(timing.get("timing_type"))
            if kind in ASYNC_KINDS:
                related = kits.plain(timing.get("related_pin"))
                found.setdefault((related, kind), []).append(timing)
        for (related, kind), timings in found.items():
            if asynchronous.get(kind) != related:
                raise CharacterisationError(
                    f"cell {full_name}: ff group has no {kind} attribute for {related}"
                )
            if related in arcs:
                raise CharacterisationError(
                    f"cell {full_name}: {kind} arcs of {related} reach both "
                    f"{arcs[related]['output']} and {name}"
                )
            where = f"cell {full_name} pin {name} {kind}"
            arcs[related] = {"kind": kind, "output": name,
                             "axes": _table_axes(timings, DELAY_TABLES, where)}
    return arcs


def describe(group: Group, full_name: str) -> Cell:
    if group.group_name != "cell" or not group.args or kits.plain(group.args[0]) != full_name:
        raise CharacterisationError(f"group given for {full_name} is not its cell group")

    # pins
    pins = {}
    pin_groups = {}
    for pin in group.get_groups("pin"):
        name = kits.plain(pin.args[0])
        pins[name] = _text(pin, "direction", f"cell {full_name} pin {name}")
        pin_groups[name] = pin

    # ff group
    flops = group.get_groups("ff")
    if len(flops) != 1:
        raise CharacterisationError(f"cell {full_name}: expected one ff group, found {len(flops)}")
    ff = flops[0]
    clocked_on = _text(ff, "clocked_on", f"cell {full_name} ff")
    clock = clocked_on.removeprefix("!")
    if clock not in pins:
        raise CharacterisationError(
            f"cell {full_name}: clocked_on {clocked_on!r} does not name one pin"
        )
    edge = "falling" if clocked_on.startswith("!") else "rising"
    clear = kits.plain(ff.get("clear"))
    preset = kits.plain(ff.get("preset"))

    # side states
    side_state = {}
    asynchronous = {}
    for kind, expression in (("clear", clear), ("preset", preset)):
        if expression is None:
            continue
        pin, level = _held_level(full_name, kind, expression, pins)
        asynchronous[kind] = pin
        side_state[pin] = level
    for pin, kind in ASYNC_PINS.items():
        if pins.get(pin) == "input" and asynchronous.get(kind) != pin:
            raise CharacterisationError(f"cell {full_name}: ff group has no {kind} attribute for {pin}")
    async_tables = _async_arcs(full_name, pin_groups, pins, asynchronous)

    # outputs
    functions = {}
    delay_tables = {}
    for name, pin in pin_groups.items():
        if pins[name] != "output":
            continue
        functions[name] = _text(pin, "function", f"cell {full_name} pin {name}")
        timings = [
            timing for timing in pin.get_groups("timing")
            if kits.plain(timing.get("related_pin")) == clock
            and kits.plain(timing.get("timing_type")) in DELAY_TYPES
        ]
        if timings:
            where = f"cell {full_name} pin {name} clock-to-output"
            delay_tables[name] = _table_axes(timings, ("cell_rise", "cell_fall"), where)

    # constrained inputs
    constrained = []
    constraint_tables = {}
    for name, pin in pin_groups.items():
        if pins[name] != "input":
            continue
        checks = {}
        for timing in pin.get_groups("timing"):
            timing_type = kits.plain(timing.get("timing_type"))
            if kits.plain(timing.get("related_pin")) == clock and timing_type in CONSTRAINT_TYPES:
                checks.setdefault(CONSTRAINT_TYPES[timing_type], []).append(timing)
        if checks:
            constrained.append(name)
            constraint_tables[name] = {
                check: _table_axes(timings, ("rise_constraint", "fall_constraint"),
                                   f"cell {full_name} pin {name} {check}")
                for check, timings in checks.items()
            }

    # the kit's own constraint criterion, one figure for every constraint group of the cell
    degrades = set()
    for name in constrained:
        for timing in pin_groups[name].get_groups("timing"):
            if kits.plain(timing.get("timing_type")) not in CONSTRAINT_TYPES:
                continue
            value = timing.get("violation_delay_degrade_pct")
            if value is None:
                continue
            try:
                degrades.add(float(kits.plain(value)))
            except (TypeError, ValueError):
                raise CharacterisationError(f"cell {full_name} pin {name}: "
                                            f"violation_delay_degrade_pct {value!r} is not a number")
    if len(degrades) > 1:
        raise CharacterisationError(f"cell {full_name}: constraint groups state "
                                    f"violation_delay_degrade_pct {sorted(degrades)}")
    degrade_pct = degrades.pop() if degrades else None
    if degrade_pct is not None and not 0 < degrade_pct <= 50:
        raise CharacterisationError(f"cell {full_name}: violation_delay_degrade_pct {degrade_pct} "
                                    f"lies outside (0, 50]")

    # scan and enable cells are refused, because the benches drive one data pin and would leave
    # the others (SCD, SCE, DE) floating
    next_state = _text(ff, "next_state", f"cell {full_name} ff")
    state_names = {kits.plain(name) for name in ff.args}
    named = []
    for name in _NAME.findall(next_state):
        if name in state_names or name in named:
            continue
        if pins.get(name) != "input":
            raise CharacterisationError(
                f"cell {full_name}: ff next_state {next_state!r} names {name}, which is no input pin"
            )
        named.append(name)
    unheld = [name for name in named if name not in side_state]
    data_pin = constrained[0] if constrained else unheld[0] if unheld else None
    floating = [name for name in unheld if name != data_pin]
    if floating:
        raise CharacterisationError(
            f"cell {full_name}: ff next_state {next_state!r} names {', '.join(floating)} with no "
            f"held level, and cells with scan or enable inputs are not built"
        )

    area = _one(group, "area", f"cell {full_name}")
    if not isinstance(area, (int, float)):
        raise CharacterisationError(f"cell {full_name}: area {area!r} is not a number")

    return Cell(
        name=full_name,
        area=float(area),
        pins=pins,
        clock=clock,
        edge=edge,
        ff=ff,
        functions=functions,
        clear=clear,
        preset=preset,
        constrained=constrained,
        constraint_tables=constraint_tables,
        delay_tables=delay_tables,
        side_state=side_state,
        async_tables=async_tables,
        degrade_pct=degrade_pct,
    )


def read(kit: kits.Kit, corner: str, cell: str) -> Cell:
    full_name = kit.cell_name(cell)
    library = kits.read_library(kit, corner, cell)
    return describe(library.get_group("cell", full_name), full_name)
