import math

from twin_margin import CharacterisationError

CLOCK_STATES = ("low", "high")


def _table(rows, state: str, name: str) -> list[list[float]]:
    if (not isinstance(rows, list) or not rows
            or any(not isinstance(row, list) or not row for row in rows)):
        raise CharacterisationError(f"clock {state}: {name} {rows!r} is not a table of numbers")
    for row in rows:
        for value in row:
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value)):
                raise CharacterisationError(
                    f"clock {state}: {name} holds {value!r}, not a finite number")
    return rows


def slower(low, high, name: str) -> str:
    """The slower clock state over a whole table of one figure."""
    tables = {state: _table(rows, state, name) for state, rows in zip(CLOCK_STATES, (low, high))}
    low, high = tables["low"], tables["high"]
    if [len(row) for row in low] != [len(row) for row in high]:
        raise CharacterisationError(f"{name}: clock low and clock high tables differ in shape")

    pairs = [(first, second) for low_row, high_row in zip(low, high)
             for first, second in zip(low_row, high_row)]
    low_larger = sum(first > second for first, second in pairs)
    high_larger = sum(second > first for first, second in pairs)
    if low_larger != high_larger:
        return "high" if high_larger > low_larger else "low"

    # equal counts go to the larger sum, and an exact tie keeps the clock low
    low_sum = math.fsum(first for first, _ in pairs)
    high_sum = math.fsum(second for _, second in pairs)
    return "high" if high_sum > low_sum else "low"


def pick(figures) -> dict[str, str]:
    """The slower clock state of each table, delay and transition apart."""
    if not isinstance(figures, dict) or sorted(figures) != sorted(CLOCK_STATES):
        found = sorted(figures) if isinstance(figures, dict) else figures
        raise CharacterisationError(f"clock states {found!r} are not low and high")
    for state in CLOCK_STATES:
        if not isinstance(figures[state], dict) or not figures[state]:
            raise CharacterisationError(f"clock {state}: figures {figures[state]!r} are not tables")
    names = set(figures["low"]) | set(figures["high"])
    for name in sorted(names):
        for state in CLOCK_STATES:
            if name not in figures[state]:
                raise CharacterisationError(f"clock {state}: {name} is missing")
    return {name: slower(figures["low"][name], figures["high"][name], name)
            for name in sorted(names)}
