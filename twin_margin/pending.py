import re
from pathlib import Path

from . import ROOT, CharacterisationError

PENDING = ROOT / "signoff" / "pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
ARC = "twin-margin:arc:"
STALE = "twin-margin:stale:"
KIT_CRITERION = "twin-margin:kit-criterion:"
ROW_NOTE = re.compile(r"\.row\d+$")
NAMED_POINT = re.compile(r"\bclock (\d+(?:\.\d+)?) ns, data (\d+(?:\.\d+)?) ns\b")


def rows(path=PENDING):
    """Key and reason of every row, failing on a row without a reason or a key given twice."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read the pending list {path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if match is None:
            raise CharacterisationError(f"{path}:{number}: row {line!r} has no reason")
        key = match.group(1)
        if key in found:
            raise CharacterisationError(f"{path}:{number}: key {key} is given twice")
        for prefix in (ARC, KIT_CRITERION):
            if key.startswith(prefix) and len(key[len(prefix):].split("/")) != 4:
                raise CharacterisationError(f"{path}:{number}: arc key {key} is not "
                                            f"{prefix}KIT/CORNER/CELL/ARC")
        if key.startswith(STALE) and not re.fullmatch(r"[^/]+\.lib", key[len(STALE):]):
            raise CharacterisationError(f"{path}:{number}: stale key {key} is not "
                                        f"{STALE}LIBRARY_FILE")
        found[key] = match.group(2).strip()
    return found


def arc_key(kit, corner, cell, arc):
    return f"{ARC}{kit}/{corner}/{cell}/{arc}"


def kit_criterion_key(kit, corner, cell, arc):
    return f"{KIT_CRITERION}{kit}/{corner}/{cell}/{arc}"


def withheld(listed, kit, corner, cell):
    """Arcs of one cell and corner that stand on the pending list by their full key."""
    prefix = arc_key(kit, corner, cell, "")
    return sorted(key[len(prefix):] for key in listed if key.startswith(prefix))


def arc_reason(kit, corner, cell, arc, path=PENDING):
    """The reason that an arc stands on the pending list, matched by its full key, or None."""
    return rows(path).get(arc_key(kit, corner, cell, arc))


def stale_key(library_file):
    return f"{STALE}{library_file}"


def failed_arcs(results_root):
    """The full key of every arc that left a .failed note, with the note's path."""
    found = {}
    for path in sorted(Path(results_root).glob("*/*/*/*.failed")):
        kit, corner, cell = path.parts[-4:-1]
        found.setdefault(arc_key(kit, corner, cell, ROW_NOTE.sub("", path.stem)), path)
    return found


def named_points(reason):
    """The points that a row's reason names as "clock X ns, data Y ns", in order."""
    found = []
    for match in NAMED_POINT.finditer(reason):
        point = (float(match.group(1)), float(match.group(2)))
        if point not in found:
            found.append(point)
    return found
