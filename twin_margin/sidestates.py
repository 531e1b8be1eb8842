import math

from twin_margin import CharacterisationError

CLOCK_STATES = ("low", "high")


def _figures(figures, state: str) -> dict[str, float]:
    if not isinstance(figures, dict) or not figures:
        raise CharacterisationError(f"clock {state}: figures {figures!r} are not a set of numbers")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterisationError(f"clock {state}: {name} is {value!r}, not a finite number")
    return figures


# Equal delays keep the clock low, so that a table of ties reads the same on every run.
def slower(figures_low, figures_high, delay_key: str) -> tuple[dict[str, float], str]:
    found = {
        state: _figures(figures, state)
        for state, figures in zip(CLOCK_STATES, (figures_low, figures_high))
    }
    for state, figures in found.items():
        if delay_key not in figures:
            raise CharacterisationError(f"clock {state}: {delay_key} is missing")
    low, high = found["low"], found["high"]
    if set(low) != set(high):
        missing = sorted(set(low) ^ set(high))
        raise CharacterisationError(
            f"clock low and clock high give different figures ({', '.join(missing)} in one only)"
        )

    if high[delay_key] > low[delay_key]:
        return dict(high), "high"
    return dict(low), "low"
