import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group

from twin_margin import CharacterisationError
from twin_margin import corners


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    signoff_name: str
    liberty: Path
    gds: Path
    lef: tuple[Path, ...]
    spice: Path | None
    magicrc: Path

    def cell_name(self, cell: str) -> str:
        prefix = self.library + "__"
        return cell if cell.startswith(prefix) else prefix + cell


# kit layouts below $PDK_ROOT
_LAYOUTS = {
    "hd": {
        "library": "sky130_fd_sc_hd",
        "signoff_name": "sky130hd",
        "root": "sky130A/libs.ref/sky130_fd_sc_hd",
        "liberty": "lib",
        "gds": "gds/sky130_fd_sc_hd.gds",
        "lef": ("lef/sky130_fd_sc_hd.lef",),
        "spice": "spice/sky130_fd_sc_hd.spice",
    },
    "hdll": {
        "library": "sky130_fd_sc_hdll",
        "signoff_name": "sky130hdll",
        "root": "sky130_fd_sc_hdll",
        "liberty": "nldm",
        "gds": "gds/sky130_fd_sc_hdll.gds",
        "lef": ("lef/sky130_fd_sc_hdll_merged.lef",),
        "spice": None,
    },
}

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

HEADER_REQUIRED = (
    "delay_model",
    "time_unit",
    "voltage_unit",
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
)


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise CharacterisationError("PDK_ROOT is not set")
    return Path(value)


def kit(name: str) -> Kit:
    if name not in _LAYOUTS:
        raise CharacterisationError(f"unknown kit {name!r} (known: {', '.join(_LAYOUTS)})")
    layout = _LAYOUTS[name]
    pdk = pdk_root()
    root = pdk / layout["root"]

    found = Kit(
        name=name,
        library=layout["library"],
        signoff_name=layout["signoff_name"],
        liberty=root / layout["liberty"],
        gds=root / layout["gds"],
        lef=tuple(root / lef for lef in layout["lef"]),
        spice=root / layout["spice"] if layout["spice"] else None,
        magicrc=pdk / MAGICRC,
    )

    for path in (found.liberty, found.gds, *found.lef, found.spice, found.magicrc):
        if path is not None and not path.exists():
            raise CharacterisationError(f"kit {name}: {path} does not exist")
    return found


def _liberty_files(kit: Kit) -> dict[str, Path]:
    if not kit.liberty.is_dir():
        raise CharacterisationError(f"kit {kit.name}: Liberty folder {kit.liberty} does not exist")
    prefix = kit.library + "__"
    files = {}
    for path in sorted(kit.liberty.iterdir()):
        for suffix in (".lib", ".lib.gz"):
            if path.name.startswith(prefix) and path.name.endswith(suffix):
                corner = path.name[len(prefix):-len(suffix)]
                if corner.endswith("_ccsnoise"):
                    continue
                try:
                    corners.parse(corner)
                except CharacterisationError as error:
                    raise CharacterisationError(f"kit {kit.name}: {path.name}: {error}") from None
                files.setdefault(corner, path)
    if not files:
        raise CharacterisationError(f"kit {kit.name}: no Liberty files in {kit.liberty}")
    return files


def shipped_corners(kit: Kit) -> list[str]:
    return sorted(_liberty_files(kit))


def supply_range(kit: Kit) -> tuple[float, float]:
    supplies = [corners.parse(name).vdd for name in shipped_corners(kit)]
    return min(supplies), max(supplies)


# supplies beyond those of the shipped corners are refused
def check_corner(kit: Kit, name: str) -> corners.Corner:
    corner = corners.parse(name)
    low, high = supply_range(kit)
    if not low <= corner.vdd <= high:
        raise CharacterisationError(
            f"corner {name}: supply {corner.vdd:.2f} V lies outside the {low:.2f} V to "
            f"{high:.2f} V of the {kit.library} corners"
        )
    return corner


def liberty_path(kit: Kit, corner: str) -> Path:
    files = _liberty_files(kit)
    if corner not in files:
        raise CharacterisationError(f"kit {kit.name} ships no Liberty for corner {corner}")
    return files[corner]


def _read_text(path: Path) -> str:
    try:
        if path.name.endswith(".gz"):
            with gzip.open(path, "rt", encoding="utf-8") as stream:
                return stream.read()
        return path.read_text(encoding="utf-8")
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error


_LIBRARY_OPEN = re.compile(r"^\s*library\s*\(", re.M)
_CELL_OPEN = re.compile(r"^\s*cell\s*\(", re.M)
_BRACES = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)
_NEXT_GROUP = re.compile(r"\s*(?:/\*.*?\*/\s*)*(?:cell\s*\(|\}\s*$)", re.S)


def _group_end(text: str, start: int) -> int | None:
    depth = 0
    for token in _BRACES.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    return None


# only the header and one cell group go to liberty-parser, because it takes about 6 s over a
# whole hd file and under 0.2 s over a slice
# the cached group is shared between callers, so it must be copied before it is changed
@functools.lru_cache(maxsize=64)
def _read_slice(path: Path, cell: str) -> Group:
    text = _read_text(path)

    # header
    library = _LIBRARY_OPEN.search(text)
    if library is None:
        raise CharacterisationError(f"{path} has no library group")
    first_cell = _CELL_OPEN.search(text, library.end())
    if first_cell is None:
        raise CharacterisationError(f"{path} has no cell groups")
    header = text[library.start():first_cell.start()]

    # cell group
    opening = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', re.M)
    found = opening.search(text, first_cell.start())
    if found is None:
        raise CharacterisationError(f"cell {cell} is not in {path}")
    # a brace lost inside the cell shows as a group that is not followed by the
    # next cell or by the end of the library
    end = _group_end(text, found.start())
    if end is None or not _NEXT_GROUP.match(text, end):
        raise CharacterisationError(f"unbalanced braces in cell {cell} of {path}")

    try:
        group = parse_liberty(header + text[found.start():end] + "\n}\n")
    except LibertyParserError as error:
        raise CharacterisationError(f"cannot parse cell {cell} of {path}: {error}") from error
    if len(group.get_groups("cell")) != 1:
        raise CharacterisationError(f"cannot parse cell {cell} of {path}: header is not closed")
    return group


def read_library(kit: Kit, corner: str, cell: str) -> Group:
    return _read_slice(liberty_path(kit, corner), kit.cell_name(cell))


def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, list):
        return tuple(plain(item) for item in value)
    return value


def header_attributes(group: Group) -> dict:
    attributes = {
        attribute.name: plain(attribute.value)
        for attribute in group.attributes
        if not isinstance(attribute.value, list)
    }
    for attribute in group.attributes:
        if attribute.name == "capacitive_load_unit":
            attributes["capacitive_load_unit"] = plain(attribute.value)

    missing = [name for name in HEADER_REQUIRED if name not in attributes]
    if missing:
        raise CharacterisationError(
            f"library {plain(group.args[0])} lacks {', '.join(missing)}"
        )
    return attributes


def axis(values, where: str) -> list[float]:
    if not values:
        raise CharacterisationError(f"{where}: empty index")
    try:
        return [float(item) for text in values for item in plain(text).split(",")]
    except (ValueError, AttributeError) as error:
        raise CharacterisationError(f"{where}: index {values} is not a list of numbers") from error


def templates(group: Group) -> dict[str, dict]:
    found = {}
    for template in group.get_groups("lu_table_template"):
        name = plain(template.args[0])
        entry = {}
        for attribute in template.attributes:
            if attribute.name.startswith("index_"):
                entry[attribute.name] = axis(attribute.value, f"template {name}")
            else:
                entry[attribute.name] = plain(attribute.value)
        found[name] = entry
    return found


def voltage_map(group: Group) -> list[tuple[str, float]]:
    supplies = []
    for value in group.get_attributes("voltage_map"):
        if len(value) != 2:
            raise CharacterisationError(f"voltage_map {value} does not hold a name and a value")
        name, volts = plain(value)
        try:
            supplies.append((name, float(volts)))
        except (TypeError, ValueError) as error:
            raise CharacterisationError(f"voltage_map {name}: {volts!r} is not a number") from error
    return supplies


@functools.lru_cache(maxsize=4)
def _lef_text(path: Path) -> str:
    return _read_text(path)


def lef_area(kit: Kit, cell: str) -> float:
    name = kit.cell_name(cell)
    macro = re.compile(
        r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name) + r"\s*$",
        re.M | re.S,
    )
    for path in kit.lef:
        found = macro.search(_lef_text(path))
        if found is None:
            continue
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found.group(1), re.M)
        if size is None:
            raise CharacterisationError(f"macro {name} in {path} has no SIZE")
        try:
            return float(size.group(1)) * float(size.group(2))
        except ValueError as error:
            raise CharacterisationError(f"macro {name} in {path}: bad SIZE {size.group()}") from error
    raise CharacterisationError(f"macro {name} is not in {', '.join(map(str, kit.lef))}")
