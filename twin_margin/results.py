import json
import math
from pathlib import Path

from . import CharacterisationError


def load(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacterisationError(f"{path}: cannot read results: {error}") from error
    if not isinstance(data, dict):
        raise CharacterisationError(f"{path}: results are not a JSON object")
    return data


def field(data: dict, key: str, path: Path, where: str = ""):
    if key not in data:
        raise CharacterisationError(f"{path}: {where}missing key {key!r}")
    return data[key]


def finite(value, path: Path, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{path}: {what} is {value!r}, not a finite number")
    return float(value)


def number(data: dict, key: str, path: Path, where: str = "") -> float:
    return finite(field(data, key, path, where), path, f"{where}{key}")


def axis(data: dict, key: str, path: Path) -> list[float]:
    values = field(data, key, path)
    if not isinstance(values, list) or not values:
        raise CharacterisationError(f"{path}: {key} is not a list of numbers")
    found = [finite(value, path, f"{key} entry") for value in values]
    if any(later <= earlier for earlier, later in zip(found, found[1:])):
        raise CharacterisationError(f"{path}: {key} {found} is not strictly increasing")
    return found


def position(values: list[float], value: float, path: Path, what: str) -> int:
    for index, entry in enumerate(values):
        if math.isclose(entry, value, rel_tol=1e-9, abs_tol=1e-15):
            return index
    raise CharacterisationError(f"{path}: {what} {value} is not on the axis {values}")


def check_identity(data: dict, expected: dict, path: Path):
    for key, value in expected.items():
        found = field(data, key, path)
        if found != value:
            raise CharacterisationError(f"{path}: {key} is {found!r}, expected {value!r}")


def matrix(data: dict, key: str, table: tuple[list[float], list[float]], path: Path):
    index_1, index_2 = table
    rows = field(data, key, path)
    if (not isinstance(rows, list) or len(rows) != len(index_1)
            or any(not isinstance(row, list) or len(row) != len(index_2) for row in rows)):
        raise CharacterisationError(
            f"{path}: {key} is not {len(index_1)} rows of {len(index_2)} values"
        )
    return [[finite(value, path, f"{key} entry") for value in row] for row in rows]


def constraint(path: Path, data: dict, expected: dict, keys: tuple[str, ...]):
    """Fraction, axes and grid of a setup or hold table, each point holding the figures named."""
    check_identity(data, expected, path)
    fraction = number(data, "fraction", path)
    if not 0.0 < fraction < 1.0:
        raise CharacterisationError(f"{path}: fraction {fraction} lies outside 0 to 1")
    index_1 = axis(data, "index_1", path)
    index_2 = axis(data, "index_2", path)
    points = field(data, "points", path)
    if not isinstance(points, list):
        raise CharacterisationError(f"{path}: points is not a list")

    # place points on the grid
    grid: list[list[dict | None]] = [[None] * len(index_2) for _ in index_1]
    for count, point in enumerate(points):
        where = f"point {count} "
        if not isinstance(point, dict):
            raise CharacterisationError(f"{path}: {where}is not an object")
        clock = number(point, "clock_transition", path, where)
        data_transition = number(point, "data_transition", path, where)
        figures = {key: number(point, key, path, where) for key in keys}
        i = position(index_1, clock, path, f"{where}clock_transition")
        j = position(index_2, data_transition, path, f"{where}data_transition")
        if grid[i][j] is not None:
            raise CharacterisationError(
                f"{path}: grid point ({clock}, {data_transition}) is given twice")
        state = point.get("state")
        if state is not None and (not isinstance(state, str) or not state.strip()):
            raise CharacterisationError(f"{path}: {where}state {state!r} is not a name")
        grid[i][j] = {"clock_transition": clock, "data_transition": data_transition, **figures,
                      **({"state": state} if state is not None else {})}

    missing = [(index_1[i], index_2[j]) for i, row in enumerate(grid)
               for j, point in enumerate(row) if point is None]
    if missing:
        raise CharacterisationError(f"{path}: grid points {missing} are missing")
    return fraction, index_1, index_2, grid
