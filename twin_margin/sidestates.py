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


def check(figures) -> dict:
    """Tables of the clock low and of the clock high, of one shape and the same names."""
    if not isinstance(figures, dict) or sorted(figures) != sorted(CLOCK_STATES):
        found = sorted(figures) if isinstance(figures, dict) else figures
        raise CharacterisationError(f"clock states {found!r} are not low and high")
    for state in CLOCK_STATES:
        if not isinstance(figures[state], dict) or not figures[state]:
            raise CharacterisationError(f"clock {state}: figures {figures[state]!r} are not tables")
    for name in sorted(set(figures["low"]) | set(figures["high"])):
        for state in CLOCK_STATES:
            if name not in figures[state]:
                raise CharacterisationError(f"clock {state}: {name} is missing")
        low, high = (_table(figures[state][name], state, name) for state in CLOCK_STATES)
        if [len(row) for row in low] != [len(row) for row in high]:
            raise CharacterisationError(f"{name}: clock low and clock high tables differ in shape")
    return figures


def condition(clock: str, state: str) -> tuple[str, str]:
    """Liberty when and sdf_cond of an asynchronous arc taken with the clock held."""
    if state not in CLOCK_STATES:
        raise CharacterisationError(f"clock state {state!r} is not low or high")
    level = int(state == "high")
    return (clock if level else f"!{clock}"), f"{clock} == 1'b{level}"
