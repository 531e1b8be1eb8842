import argparse
import json
import math
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from . import CharacterisationError
from . import corners, decks

SIZE = (12, 9)
DPI = 100
PS = 1000
ENDS = ("smallest", "largest")
SENSES = {"rise": "tab:blue", "fall": "tab:red"}
STYLES = {"combined": "-", "discrete": "--"}
SHADE = "0.88"
READS = ("grid", "interpolated", "extrapolated")


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise CharacterisationError(f"{path} is not JSON ({error})") from None
    return data


def non_finite(value, where):
    """Path of the first number that is NaN or infinite, or None."""
    if isinstance(value, dict):
        items = value.items()
    elif isinstance(value, list):
        items = enumerate(value)
    else:
        if isinstance(value, float) and not math.isfinite(value):
            return where
        return None
    for key, item in items:
        found = non_finite(item, f"{where}.{key}")
        if found:
            return found
    return None


def figure(entry, keys, where):
    value = entry
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise CharacterisationError(f"{where} has no {'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharacterisationError(f"{where} {'.'.join(keys)} is {value!r}, not a number")
    return float(value)


def text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise CharacterisationError(f"{where} has no {key}")
    return value


def panel_values(entry, where, kit):
    """Figures of each panel (ps) and the slews they were taken at (ns, pF)."""
    values, slews = {}, {}
    setup = "constraint" if kit else "pushout"
    for end in ENDS:
        delay = ("clock_to_q", end)
        slews["clock_to_q", end] = (figure(entry, (*delay, "clock_transition"), where),
                                    figure(entry, (*delay, "load"), where))
        values["clock_to_q", end] = {sense: figure(entry, (*delay, f"cell_{sense}"), where) * PS
                                     for sense in SENSES}
        found = {}
        for sense in SENSES:
            arc = ("constraints", f"setup_{sense}", end)
            found[sense] = figure(entry, (*arc, setup), where) * PS
            slews["setup", end, sense] = (figure(entry, (*arc, "clock_transition"), where),
                                          figure(entry, (*arc, "data_transition"), where))
        values["setup", end] = found
    return values, slews


def kit_read(entry, where):
    """How the kit's values of each panel were read, the furthest from its grid of a panel."""
    reads = {}
    for end in ENDS:
        panels = {("clock_to_q", end): [entry["clock_to_q"][end].get("read")],
                  ("setup", end): [entry["constraints"][f"setup_{sense}"][end].get("read")
                                   for sense in SENSES]}
        for panel, found in panels.items():
            unknown = [read for read in found if read not in READS]
            if unknown:
                raise CharacterisationError(f"{where}: {unknown[0]!r} is not one of {READS}")
            reads[panel] = max(found, key=READS.index)
    return reads


def check(data, name="the data"):
    """The points and kit entries of a temperature study, refused when anything is amiss."""
    if not isinstance(data, dict):
        raise CharacterisationError(f"{name} holds a {type(data).__name__}, not an object")
    model_sets = data.get("model_sets")
    if (not isinstance(model_sets, list) or not model_sets
            or any(models not in decks.MODEL_SETS for models in model_sets)):
        raise CharacterisationError(f"{name}: model_sets {model_sets!r} does not list model sets "
                                    f"of {', '.join(decks.MODEL_SETS)}")
    points, shipped = data.get("points"), data.get("kit", [])
    if not isinstance(points, list) or not points or not isinstance(shipped, list):
        raise CharacterisationError(f"{name}: points or kit is not a list of entries")
    bad = non_finite(data, "data")
    if bad:
        raise CharacterisationError(f"{name}: {bad} is not a finite number")

    found = {"model_sets": model_sets, "points": [], "kit": []}
    settings = set()
    for group, entries in (("points", points), ("kit", shipped)):
        for index, entry in enumerate(entries):
            where = f"{name} {group}[{index}]"
            if not isinstance(entry, dict):
                raise CharacterisationError(f"{where} is not an object")
            texts = {key: text(entry, key, where) for key in ("kit", "cell", "process")}
            vdd = figure(entry, ("vdd",), where)
            settings.add((*texts.values(), vdd))
            values, slews = panel_values(entry, where, group == "kit")
            item = {"temperature": figure(entry, ("temperature",), where), "values": values,
                    "slews": slews, "where": where}
            if group == "points":
                item["models"] = text(entry, "models", where)
                if item["models"] not in model_sets:
                    raise CharacterisationError(f"{where} is of model set {item['models']}, "
                                                f"which model_sets does not list")
                item.update({key: text(entry, key, where) for key in ("pin", "clock")})
                item["fraction"] = figure(entry, ("fraction",), where)
            else:
                item["reads"] = kit_read(entry, where)
                item["corner"] = text(entry, "corner", where)
                degrade = entry.get("degrade_pct")
                item["degrade_pct"] = None if degrade is None else figure(entry, ("degrade_pct",),
                                                                          where)
            found[group].append(item)

    for models in model_sets:
        if not any(point["models"] == models for point in found["points"]):
            raise CharacterisationError(f"{name} holds no point of the {models} model set")
    if len(settings) != 1:
        raise CharacterisationError(f"{name} mixes kits, cells, processes or supplies: "
                                    f"{sorted(settings)}")
    for keys in found["points"][0]["slews"]:
        taken = {entry["slews"][keys] for entry in found["points"] + found["kit"]}
        if len(taken) != 1:
            raise CharacterisationError(f"{name}: entries differ in the slews of "
                                        f"{' '.join(keys)} ({sorted(taken)})")
    for key in ("pin", "clock", "fraction"):
        if len({point[key] for point in found["points"]}) != 1:
            raise CharacterisationError(f"{name}: points differ in their {key}")
    if len({entry["temperature"] for entry in found["points"] + found["kit"]}) < 2:
        raise CharacterisationError(f"{name} holds one temperature, and a picture over "
                                    f"temperature needs two")
    kit, cell, process, vdd = settings.pop()
    found.update({"kit_name": kit, "cell": cell, "process": process, "vdd": vdd})
    return found


def extrapolated_spans(temperatures):
    """Spans of the temperatures outside the range in which the device models are qualified."""
    low, high = corners.MODEL_RANGE_C
    spans = []
    if min(temperatures) < low:
        spans.append((min(temperatures), low))
    if max(temperatures) > high:
        spans.append((high, max(temperatures)))
    return spans


def slew_text(study, kind, end):
    first = study["points"][0]
    pin, clock = first["pin"], first["clock"]
    if kind == "clock_to_q":
        transition, load = first["slews"][kind, end]
        return f"{clock} transition {transition:g} ns, load {load:g} pF"
    clock_transition, data_transition = first["slews"][kind, end, "rise"]
    if clock_transition == data_transition:
        return f"{clock} and {pin} transitions {clock_transition:g} ns"
    return f"{clock} transition {clock_transition:g} ns, {pin} {data_transition:g} ns"


def temperature_picture(data, out_png):
    """Clock-to-Q and setup over temperature, one line style per model set, the kit's own values
    as markers. Returns the temperature spans shaded as extrapolated."""
    study = check(data)
    temperatures = [entry["temperature"] for entry in study["points"] + study["kit"]]
    low, high = min(temperatures), max(temperatures)
    spans = extrapolated_spans(temperatures)
    first = study["points"][0]

    drawing = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(drawing)
    axes = drawing.subplots(2, 2, sharex=True)
    panels = ((axes[0][0], "clock_to_q", "smallest"), (axes[0][1], "clock_to_q", "largest"),
              (axes[1][0], "setup", "smallest"), (axes[1][1], "setup", "largest"))
    for plot, kind, end in panels:
        for start, stop in spans:
            plot.axvspan(start, stop, color=SHADE, linewidth=0, zorder=0)

        # study lines
        for models in study["model_sets"]:
            ours = sorted((point for point in study["points"] if point["models"] == models),
                          key=lambda point: point["temperature"])
            for sense, colour in SENSES.items():
                plot.plot([point["temperature"] for point in ours],
                          [point["values"][kind, end][sense] for point in ours],
                          linestyle=STYLES[models], color=colour, marker="o", markersize=4,
                          clip_on=False, zorder=3)

        # kit markers
        for entry in study["kit"]:
            filled = entry["reads"][kind, end] == "grid"
            for sense, colour in SENSES.items():
                plot.plot([entry["temperature"]], [entry["values"][kind, end][sense]],
                          linestyle="none", marker="s", markersize=8, color=colour,
                          markerfacecolor=colour if filled else "white", markeredgewidth=1.5,
                          clip_on=False, zorder=4)

        name = ("clock-to-Q" if kind == "clock_to_q"
                else f"setup of {first['pin']} ({first['fraction'] * 100:g} % pushout)")
        plot.set_title(f"{name}, {slew_text(study, kind, end)}", fontsize=10)
        plot.set_ylabel(f"{'clock-to-Q' if kind == 'clock_to_q' else 'setup'} (ps)")
        plot.set_xlim(low, high)
        plot.set_xticks(sorted({*temperatures, *(edge for edge in corners.MODEL_RANGE_C
                                                 if low < edge < high)}))
        plot.grid(True, color="0.8", linewidth=0.5)
        if kind == "setup":
            plot.set_xlabel("temperature (°C)")

    # legend
    handles = [Line2D([], [], color=SENSES["rise"], linewidth=2,
                      label=f"rise (Q rising for clock-to-Q, {first['pin']} rising for setup)"),
               Line2D([], [], color=SENSES["fall"], linewidth=2,
                      label=f"fall (Q falling for clock-to-Q, {first['pin']} falling for setup)")]
    for models in study["model_sets"]:
        folder = decks.MODEL_SETS[models].split("/")[2]
        handles.append(Line2D([], [], color="black", linestyle=STYLES[models], marker="o",
                              markersize=4, label=f"{models} device models (libs.tech/{folder})"))
    if study["kit"]:
        degrades = sorted({entry["degrade_pct"] for entry in study["kit"]
                           if entry["degrade_pct"] is not None})
        criterion = (f", setup at {' and '.join(f'{value:g}' for value in degrades)} % degrade"
                     if degrades else "")
        shipped = ", ".join(entry["corner"] for entry in study["kit"])
        handles.append(Line2D([], [], linestyle="none", marker="s", markersize=8, color="black",
                              label=f"kit Liberty ({shipped}) at its own grid points{criterion}"))
        if any(read != "grid" for entry in study["kit"] for read in entry["reads"].values()):
            handles.append(Line2D([], [], linestyle="none", marker="s", markersize=8,
                                  color="black", markerfacecolor="white", markeredgewidth=1.5,
                                  label="kit Liberty, bilinear between its grid points"))
    if spans:
        range_low, range_high = corners.MODEL_RANGE_C
        handles.append(Patch(facecolor=SHADE, label=f"device models extrapolate (outside "
                                                    f"{range_low:g} °C to {range_high:g} °C)"))
    drawing.legend(handles=handles, loc="lower center", ncol=2, frameon=False, fontsize=9)
    drawing.suptitle(f"{study['kit_name']} kit, {study['cell']}: clock-to-Q and setup over "
                     f"temperature, {study['process']} process at {study['vdd']:.2f} V")
    drawing.subplots_adjust(left=0.07, right=0.97, top=0.92, bottom=0.2, hspace=0.18,
                            wspace=0.18)

    out = Path(out_png)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(out, format="png", dpi=DPI, metadata={"Software": None})
    return spans


# bias of each studied corner and model set, from the bias file of twin_margin.kitcompare
BIAS_LIMIT = 40.0


def bias_cells(data):
    """Rows (kit, corner, models) and columns (table types) of the bias file, with its values."""
    from .kitcompare import MODEL_SETS, TYPES, corner_order, read_bias
    if not isinstance(data, dict):
        raise CharacterisationError("the bias data is not an object")
    panels = {}
    for kit, studied in sorted(data["bias"].items()):
        rows = [(corner, models) for corner in sorted(studied, key=corner_order)
                for models in MODEL_SETS if models in studied[corner]]
        kinds = [kind for kind in TYPES if any(kind in studied[corner][models]
                                                for corner, models in rows)]
        if not rows or not kinds:
            raise CharacterisationError(f"the bias data holds no figure of {kit}")
        values = [[studied[corner][models].get(kind) for kind in kinds] for corner, models in rows]
        panels[kit] = (rows, kinds, values)
    if not panels:
        raise CharacterisationError("the bias data holds no kit")
    return panels


def bias_picture(path, out_png):
    """Median signed error against the kit per table type, corner and model set, as a map."""
    from .kitcompare import read_bias
    data = read_bias(path)
    panels = bias_cells(data)
    heights = [len(rows) for rows, _, _ in panels.values()]
    drawing = Figure(figsize=(12, 1.2 + 0.42 * sum(heights) + 0.8 * len(heights)), dpi=DPI)
    FigureCanvasAgg(drawing)
    axes = drawing.subplots(len(panels), 1, squeeze=False,
                            gridspec_kw={"height_ratios": heights})[:, 0]
    image = None
    for axis, (kit, (rows, kinds, values)) in zip(axes, panels.items()):
        shown = [[math.nan if value is None else value for value in row] for row in values]
        image = axis.imshow(shown, cmap="RdBu_r", vmin=-BIAS_LIMIT, vmax=BIAS_LIMIT,
                            aspect="auto")
        for row, line in enumerate(values):
            for column, value in enumerate(line):
                label = "n/a" if value is None else f"{value:+.1f}"
                axis.text(column, row, label, ha="center", va="center", fontsize=8,
                          color="white" if value is not None and abs(value) > 0.6 * BIAS_LIMIT
                          else "black")
        axis.set_xticks(range(len(kinds)), kinds)
        axis.set_yticks(range(len(rows)), [f"{corner} {models}" for corner, models in rows])
        axis.set_title(f"{kit}: median signed error against the kit's tables (%)", fontsize=10)
    drawing.colorbar(image, ax=list(axes), shrink=0.8, fraction=0.05,
                     label=f"project minus kit, % of the kit (clipped at ±{BIAS_LIMIT:g})")
    drawing.suptitle(f"Shipped-corner study\n{data['run']}", fontsize=10)
    drawing.subplots_adjust(left=0.2, right=0.82, hspace=0.35)
    out = Path(out_png)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(out, format="png", dpi=DPI, metadata={"Software": None})
    return {kit: len(rows) * len(kinds) for kit, (rows, kinds, _) in panels.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twin_margin.figures")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("temperature", help="clock-to-Q and setup over temperature")
    command.add_argument("--data", required=True, help="JSON of twin_margin.temperature")
    command.add_argument("--out", required=True, help="PNG to write")
    command = commands.add_parser("bias", help="bias of every studied corner and model set")
    command.add_argument("--data", required=True, help="bias file of twin_margin.kitcompare")
    command.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        if args.command == "bias":
            cells = bias_picture(args.data, args.out)
            print(f"wrote {args.out} ({', '.join(f'{kit}: {count} cells' for kit, count in cells.items())})")
            return 0
        spans = temperature_picture(load(args.data), args.out)
    except CharacterisationError as error:
        print(f"twin_margin.figures: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    shaded = ", ".join(f"{start:g} to {stop:g} C" for start, stop in spans) or "none"
    print(f"wrote {args.out} (extrapolated spans: {shaded})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
