import json
import math
from pathlib import Path

from . import CharacterisationError
from . import corners

TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "clear", "preset",
         "setup", "hold")
MODEL_SETS = ("combined", "discrete")


def nearest(kit_corners, target):
    """Studied corners of the target's process at the supply nearest the target's."""
    target = corners.parse(target)
    studied = [corners.parse(name) for name in sorted(set(kit_corners))]
    same = [corner for corner in studied if corner.process == target.process]
    if not same:
        raise CharacterisationError(f"no studied corner of process {target.process} near "
                                    f"{target.name}")

    # supplies in hundredths of a volt, so that a tie is exact, and a tie goes to the lower
    # supply because that corner is the slower one
    def distance(corner):
        supply = round(100 * corner.vdd)
        return abs(supply - round(100 * target.vdd)), supply

    closest = min(distance(corner) for corner in same)
    chosen = [corner for corner in same if distance(corner) == closest]
    return [corner.name for corner in sorted(chosen, key=lambda corner: (corner.temperature,
                                                                         corner.name))]


def check_plain(text, what):
    # the text ends up inside a quoted Liberty comment
    if any(character in text for character in '"\\\n\r'):
        raise CharacterisationError(f"{what} {text!r} holds a double quote, backslash or line "
                                    "break")
    return text


def read_bias(path):
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
        if not isinstance(data, dict) or not isinstance(data.get("run"), str):
            raise ValueError("no run")
        for name in ("bias", "error"):
            kits = data.get(name)
            if not isinstance(kits, dict):
                raise ValueError(f"no {name} object")
            for kit, studied in kits.items():
                for corner, sets in studied.items():
                    corners.parse(corner)
                    for models, figures in sets.items():
                        for kind, value in figures.items():
                            if kind not in TYPES:
                                raise ValueError(f"unknown table type {kind!r}")
                            valid = isinstance(value, (int, float)) and not isinstance(value, bool)
                            if not valid or not math.isfinite(value):
                                raise ValueError(f"{name} of {kit} {corner} {models} {kind} is "
                                                 f"not a number: {value!r}")
    except (OSError, UnicodeDecodeError, ValueError, AttributeError,
            CharacterisationError) as problem:
        raise CharacterisationError(f"cannot read the bias file {path}: {problem}") from None
    return data


def bias_sentence(bias_file, kit, target, models="combined"):
    """Bias at the nearest studied corners, as one line for a Liberty comment."""
    data = read_bias(bias_file)
    studied = data["bias"].get(kit)
    if not studied:
        raise CharacterisationError(f"{bias_file} holds no corner of kit {kit}")
    near = nearest(studied, target)
    figures = [studied[corner].get(models) or {} for corner in near]
    missing = [corner for corner, values in zip(near, figures) if not values]
    if missing:
        raise CharacterisationError(f"{bias_file} holds no {models} figures of {kit} at "
                                    f"{', '.join(missing)}, the nearest to {target}")
    parts = []
    for kind in TYPES:
        if any(kind in values for values in figures):
            values = [f"{values[kind]:+.1f}" if kind in values else "none" for values in figures]
            parts.append(f"{kind} {' / '.join(values)} %")
    plural = "s" if len(near) > 1 else ""
    sentence = (f"Bias of the {models} device models against the kit at the nearest shipped "
                f"corner{plural}, median signed error of {' / '.join(near)} ({data['run']}): "
                f"{', '.join(parts)}")
    return check_plain(sentence, "bias sentence")


# both model sets at the target corners of each kit, from python3 -m twin_margin.temperature
SPREAD = {"hd": Path(__file__).resolve().parent / "models_hd.json",
          "hdll": Path(__file__).resolve().parent / "models_hdll.json"}
SPREAD_ARCS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")


def _figure(found, keys, where):
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise CharacterisationError(f"{where}: no {'/'.join(keys)}")
        found = found[key]
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise CharacterisationError(f"{where}: {'/'.join(keys)} is {found!r}, not a number")
    return float(found)


def spread(kit, corner, path=None):
    """Cell, command and rows (figure, slew, combined, discrete in ns) of both model sets."""
    if path is None:
        if kit not in SPREAD:
            raise CharacterisationError(f"no model spread of kit {kit}")
        path = SPREAD[kit]
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, ValueError) as problem:
        raise CharacterisationError(f"cannot read the model spread {path}: {problem}") from None
    points = data.get("points") if isinstance(data, dict) else None
    if not isinstance(points, list):
        raise CharacterisationError(f"{path}: points is not a list")
    sets = {point.get("models"): point for point in points
            if isinstance(point, dict) and point.get("corner") == corner}
    missing = [models for models in MODEL_SETS if models not in sets]
    if missing:
        raise CharacterisationError(f"{path} holds no {' or '.join(missing)} points at {corner}")
    cell = sets["combined"].get("cell")
    if sets["discrete"].get("cell") != cell:
        raise CharacterisationError(f"{path}: the model sets at {corner} are of two cells")
    rows = []
    for end in ("smallest", "largest"):
        for arc in SPREAD_ARCS:
            keys = ("constraints", arc, end)
            slew = _figure(sets["combined"], keys + ("clock_transition",), str(path))
            rows.append((arc.replace("_", " "), slew,
                         *(_figure(sets[models], keys + ("pushout",), str(path))
                           for models in MODEL_SETS)))
        for sense in ("rise", "fall"):
            keys = ("clock_to_q", end)
            slew = _figure(sets["combined"], keys + ("clock_transition",), str(path))
            rows.append((f"clock-to-Q {sense}", slew,
                         *(_figure(sets[models], keys + (f"cell_{sense}",), str(path))
                           for models in MODEL_SETS)))
    return cell, data.get("generated_by", "command not recorded"), rows


def spread_sentence(kit, corner, path=None):
    """The spread of the model sets as one line for a Liberty comment."""
    cell, _, rows = spread(kit, corner, path)
    ranges = {}
    for name, _, combined, discrete in rows:
        kind = name.split()[0]
        ranges.setdefault(kind, []).append(1000 * (discrete - combined))
    parts = [f"{kind} {min(values):+.1f} to {max(values):+.1f} ps"
             for kind, values in ranges.items()]
    return check_plain(f"Spread of the discrete against the combined device models here for "
                       f"{cell.split('__')[-1]}, at the smallest and largest slews: "
                       f"{', '.join(parts)}", "spread sentence")
