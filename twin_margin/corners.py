import re
from dataclasses import dataclass

from twin_margin import CharacterisationError

# qualified range of the sky130 device models
MODEL_RANGE_C = (-40.0, 125.0)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# shipped corner that cell descriptions are read at
REFERENCE = "tt_025C_1v80"

# temperatures are spelled as in the kits (025C, 100C, n40C), so that a corner has one name,
# the one in its Liberty file name
_PATTERN = re.compile(rf"({'|'.join(PROCESSES)})_(n\d{{2}}|\d{{3}})C_(\d)v(\d{{2}})")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    vdd: float

    @property
    def extrapolated(self) -> bool:
        low, high = MODEL_RANGE_C
        return not low <= self.temperature <= high

    @property
    def extrapolation_note(self) -> str | None:
        if not self.extrapolated:
            return None
        low, high = MODEL_RANGE_C
        return (
            f"The device models extrapolate at {self.name}: {self.temperature:g} C "
            f"lies outside the qualified range of {low:g} C to {high:g} C."
        )


def parse(name: str) -> Corner:
    match = _PATTERN.fullmatch(name)
    if match is None:
        raise CharacterisationError(
            f"corner name {name!r} is not of the form tt_025C_1v80 or ss_n40C_1v60"
        )
    process, temperature, volts, hundredths = match.groups()
    if temperature.startswith("n"):
        temperature = "-" + temperature[1:]
    return Corner(name, process, float(temperature), float(f"{volts}.{hundredths}"))
