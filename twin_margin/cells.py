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
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^+*()]))")

Axes = tuple[list[float], list[float]]


@dataclass(frozen=True)
class SideState:
    """Levels of the pins that a synchronous arc holds, and whether Q takes the complement of
    the switched pin in that state."""
    levels: tuple[tuple[str, int], ...] = ()
    inverting: bool = False

    @property
    def name(self) -> str:
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels) or "none"

    def as_dict(self) -> dict[str, int]:
        return dict(self.levels)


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
    states: dict[str, list[SideState]] | None = None
    delay_states: list[tuple[str, SideState]] | None = None
    timing_types: dict[tuple[str, str], str] | None = None
    shipped_conditions: dict[tuple[str, str, str], list[tuple[str, str | None]]] | None = None

    def timing_type(self, pin: str, check: str) -> str:
        """The shipped group's timing_type of a check (setup, hold or the clock-to-output arc)."""
        default = f"{self.edge}_edge" if check == "delay" else f"{check}_{self.edge}"
        return (self.timing_types or {}).get((pin, check), default)

    def shipped_condition(self, pin: str, timing_type: str,
                          related: str) -> tuple[str, str | None] | None:
        """The when and sdf_cond (None where it states no sdf_cond) of the shipped group, where
        one group of the arc states a when."""
        found = (self.shipped_conditions or {}).get((pin, timing_type, related), [])
        return found[0] if len(found) == 1 else None

    def pin_states(self, pin: str) -> list[SideState]:
        return (self.states or {}).get(pin) or [SideState()]

    def arc_delay_states(self) -> list[tuple[str, SideState]]:
        if self.delay_states:
            return self.delay_states
        return [(self.constrained[0], SideState())] if self.constrained else []

    def held(self, pin: str | None = None) -> dict[str, int]:
        """Levels that every searched state of an arc shares, with the asynchronous pins: the
        constraint arcs of pin, or the clock-to-output arc when pin is None."""
        found = [state.as_dict() for state in self.pin_states(pin)] if pin else [
            state.as_dict() for _, state in self.arc_delay_states()]
        common = {}
        if found:
            common = {name: level for name, level in found[0].items()
                      if all(other.get(name) == level for other in found[1:])}
        return {**self.side_state, **common}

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


def evaluate(expression: str, levels: dict[str, int], where: str) -> int:
    """A Liberty function of named levels, with ! & * | + ^ and parentheses."""
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        found = _TOKEN.match(text, position)
        if found is None:
            raise CharacterisationError(f"{where}: {expression!r} cannot be read at "
                                        f"{text[position:]!r}")
        tokens.append(found[1] or found[2])
        position = found.end()
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def unit():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - unit()
        if token == "(":
            value = alternatives()
            if peek() != ")":
                raise CharacterisationError(f"{where}: {expression!r} has an unclosed bracket")
            take()
            return value
        if token is None or not _NAME.fullmatch(token):
            raise CharacterisationError(f"{where}: {expression!r} has {token!r} where a pin "
                                        f"belongs")
        if token not in levels:
            raise CharacterisationError(f"{where}: {expression!r} names {token}, which has no level")
        return levels[token]

    def products():
        value = unit()
        while peek() in ("&", "*"):
            take()
            value &= unit()
        return value

    def exclusive():
        value = products()
        while peek() == "^":
            take()
            value ^= products()
        return value

    def alternatives():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = alternatives()
    if at != len(tokens):
        raise CharacterisationError(f"{where}: {expression!r} has {tokens[at]!r} left over")
    return value


def side_states(full_name: str, next_state: str, pin: str, free: list[str]) -> list[SideState]:
    """Every level of the free pins at which next_state follows pin, as its level or its
    complement."""
    where = f"cell {full_name} ff next_state"
    others = sorted(name for name in free if name != pin)
    found = []
    for number in range(2 ** len(others)):
        levels = {name: (number >> place) & 1 for place, name in enumerate(reversed(others))}
        low = evaluate(next_state, {**levels, pin: 0}, where)
        high = evaluate(next_state, {**levels, pin: 1}, where)
        if low != high:
            found.append(SideState(tuple(sorted(levels.items())), inverting=high == 0))
    if not found:
        raise CharacterisationError(f"cell {full_name}: ff next_state {next_state!r} does not "
                                    f"follow {pin} at any level of {', '.join(others) or 'no pin'}")
    return found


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
    found = _SIMPLE_LEVEL.fullmatch(clocked_on)
    if found is None or pins.get(found[2]) != "input":
        raise CharacterisationError(
            f"cell {full_name}: clocked_on {clocked_on!r} is not one input pin or its complement"
        )
    clock = found[2]
    edge = "falling" if found[1] else "rising"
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

    # the shipped groups' timing_type, and when and sdf_cond where they state them
    timing_types = {}
    shipped_conditions = {}
    for name, pin in pin_groups.items():
        for timing in pin.get_groups("timing"):
            kind = kits.plain(timing.get("timing_type"))
            related = kits.plain(timing.get("related_pin"))
            when, sdf_cond = kits.plain(timing.get("when")), kits.plain(timing.get("sdf_cond"))
            if when is not None:
                found = shipped_conditions.setdefault((name, kind, related), [])
                if (when, sdf_cond) not in found:
                    found.append((when, sdf_cond))
            if related != clock:
                continue
            check = (CONSTRAINT_TYPES.get(kind) if kind in CONSTRAINT_TYPES
                     else "delay" if kind in DELAY_TYPES else None)
            if check is None:
                continue
            if timing_types.setdefault((name, check), kind) != kind:
                raise CharacterisationError(f"cell {full_name} pin {name}: {check} groups of "
                                            f"{timing_types[name, check]} and {kind}")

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

    # the pins that next_state names are held at each level at which Q follows the searched pin;
    # a state variable in next_state (an enable cell) has no level that a bench can drive, and an
    # input that neither next_state nor the ff group names would float
    next_state = _text(ff, "next_state", f"cell {full_name} ff")
    state_names = {kits.plain(name) for name in ff.args}
    named = []
    for name in _NAME.findall(next_state):
        if name in named:
            continue
        if name in state_names:
            raise CharacterisationError(
                f"cell {full_name}: ff next_state {next_state!r} names the state {name}, and cells "
                f"that hold their state through next_state are not built")
        if pins.get(name) != "input":
            raise CharacterisationError(
                f"cell {full_name}: ff next_state {next_state!r} names {name}, which is no input pin"
            )
        named.append(name)
    floating = [name for name, direction in pins.items()
                if direction == "input" and name != clock and name not in side_state
                and name not in named]
    if floating:
        raise CharacterisationError(
            f"cell {full_name}: input {', '.join(floating)} has no held level (neither the ff "
            f"group's clear or preset nor next_state {next_state!r} names it)")
    states = {pin: side_states(full_name, next_state, pin, named) for pin in constrained}
    delay_states = [(pin, state) for pin in constrained
                    if not any(state.inverting for state in states[pin])
                    for state in states[pin]]
    if constrained and not delay_states:
        raise CharacterisationError(f"cell {full_name}: no constrained pin is followed by Q "
                                    f"unchanged, so no clock-to-output deck can be driven")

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
        states=states,
        delay_states=delay_states,
        timing_types=timing_types,
        shipped_conditions=shipped_conditions,
    )


def read(kit: kits.Kit, corner: str, cell: str) -> Cell:
    full_name = kit.cell_name(cell)
    library = kits.read_library(kit, corner, cell)
    return describe(library.get_group("cell", full_name), full_name)
