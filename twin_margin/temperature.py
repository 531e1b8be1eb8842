import argparse
import logging
import shlex
import sys
import time
from pathlib import Path

from . import CharacterisationError
from . import bracket, cells, corners, decks, kits, pool, tables
from .search import PUSHOUT, Arc, Search

NS = tables.NS
PF = tables.PF
CONSTRAINT_ARCS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
ENDS = ("smallest", "largest")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
# how a kit value was read at a point, each later one further from the kit's own grid
READS = ("grid", "interpolated", "extrapolated")


def chosen_points(description, pin, output):
    """Clock and data transitions (ns) of each check, and clock transition and load (ns, pF) of
    clock-to-Q, at both ends of the shipped axes."""
    constraint = {}
    for kind in ("setup", "hold"):
        index_1, index_2 = description.constraint_axes(pin, kind)
        constraint[kind] = {"smallest": [index_1[0], index_2[0]],
                            "largest": [index_1[-1], index_2[-1]]}
    clocks, loads = description.delay_axes(output)
    delay = {"smallest": [clocks[0], loads[0]], "largest": [clocks[-1], loads[0]]}
    return {"constraint": constraint, "delay": delay}


def thresholds(header):
    return {sense: (header[f"slew_lower_threshold_pct_{sense}"] / 100,
                    header[f"slew_upper_threshold_pct_{sense}"] / 100)
            for sense in ("rise", "fall")}


def points(kit, cell, corner, models, constraint_step):
    """Setup, hold and clock-to-Q at both ends of the shipped axes at one corner and model set."""
    pool.enter_run_folder()
    started = time.time()
    bench, description = tables.bench_for(kit, cell, corner, "extracted",
                                          constraint_step=constraint_step, models=models)
    simulator = pool.simulator(True)
    header = kits.header_attributes(kits.read_library(kits.kit(kit), corners.REFERENCE, bench.cell))
    chosen = chosen_points(description, bench.data_pin, bench.output)

    constraints = {}
    for kind, sense in CONSTRAINT_ARCS:
        found = {}
        for end in ENDS:
            clock_transition, data_transition = chosen["constraint"][kind][end]
            search = Search(simulator, bench, Arc(kind, bench.data_pin, sense),
                            clock_transition * NS, data_transition * NS)
            result = search.run()
            found[end] = {"clock_transition": clock_transition, "data_transition": data_transition,
                          "pass_fail": result.pass_fail / NS, "pushout": result.pushout / NS,
                          "nominal": result.nominal / NS, "simulations": result.simulations}
        constraints[f"{kind}_{sense}"] = found

    clock_to_q = {}
    for end in ENDS:
        clock_transition, load = chosen["delay"][end]
        figures = tables.delay_point(simulator, bench, bench.output, clock_transition * NS,
                                     load * PF, thresholds(header))
        clock_to_q[end] = {"clock_transition": clock_transition, "load": load,
                           "cell_rise": figures["cell_rise"] / NS,
                           "cell_fall": figures["cell_fall"] / NS}

    return {"kit": kit, "cell": bench.cell, "corner": corner, "models": models,
            "process": bench.corner.process, "temperature": bench.corner.temperature,
            "vdd": bench.vdd, "pin": bench.data_pin, "clock": bench.clock, "output": bench.output,
            "fraction": PUSHOUT, "constraint_step": bench.constraint_step / 1e-12,
            "points": chosen, "constraints": constraints, "clock_to_q": clock_to_q,
            "seconds": round(time.time() - started, 1)}


def run(kit, cell, corner_names, model_sets, jobs=2, constraint_step=None):
    from joblib import Parallel, delayed
    calls = [delayed(points)(kit, cell, corner, models, constraint_step)
             for corner in corner_names for models in model_sets]
    pool.release_run_folders()
    # one job a batch, because a job served by the cache would make joblib bundle the next ones
    # onto one worker
    try:
        found = Parallel(n_jobs=jobs, backend="loky", batch_size=1)(calls)
    finally:
        pool.release_run_folders()
    return sorted(found, key=lambda point: (point["models"], point["temperature"]))


def one_table(timings, name, where):
    found = [table for timing in timings for table in timing.get_groups(name)]
    if len(found) != 1:
        raise CharacterisationError(f"{where}: expected one {name} table, found {len(found)}")
    return found[0]


def lookup(table, templates, variables, first, second, where):
    """Table value at one point, bilinear between the grid points as a timer reads it."""
    name = kits.plain(table.args[0]) if table.args else None
    if name not in templates:
        raise CharacterisationError(f"{where}: template {name} is not in the library")
    order = (templates[name].get("variable_1"), templates[name].get("variable_2"))
    if order == variables[::-1]:
        first, second = second, first
    elif order != variables:
        raise CharacterisationError(f"{where}: template {name} has variables {order}")
    for key in ("index_1", "index_2", "values"):
        if key not in table:
            raise CharacterisationError(f"{where}: {key} missing")
    index_1 = kits.axis(table["index_1"], where)
    index_2 = kits.axis(table["index_2"], where)
    try:
        values = [[float(value) for value in row] for row in table.get_array("values")]
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"{where}: values are not numbers ({error})") from None
    value = bracket.interpolate(index_1, index_2, values, first, second)
    if first in index_1 and second in index_2:
        return value, "grid"
    inside = index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]
    return value, "interpolated" if inside else "extrapolated"


def kit_points(kit, cell, corner):
    """The kit's own tables at the points of the study, read from its Liberty of one corner."""
    kit_info = kits.kit(kit)
    full = kit_info.cell_name(cell)
    shipped = corners.parse(corner)
    path = kits.liberty_path(kit_info, corner)
    library = kits.read_library(kit_info, corner, full)
    header = kits.header_attributes(library)
    if header["time_unit"] != "1ns":
        raise CharacterisationError(f"{path.name}: time unit {header['time_unit']}, not 1ns")
    templates = kits.templates(library)
    group = library.get_group("cell", full)
    description = cells.describe(group, full)

    # the points come from the reference corner's axes, as those of the searches do
    reference = cells.read(kit_info, corners.REFERENCE, full)
    pin = reference.constrained[0] if reference.constrained else None
    output = next(iter(reference.functions), None)
    if pin is None or output is None:
        raise CharacterisationError(f"{full}: no constrained input or no output")
    chosen = chosen_points(reference, pin, output)

    pins = {kits.plain(found.args[0]): found for found in group.get_groups("pin")}
    for name in (pin, output):
        if name not in pins:
            raise CharacterisationError(f"{full} at {corner}: no pin {name}")

    constraints = {}
    for kind, sense in CONSTRAINT_ARCS:
        timings = [timing for timing in pins[pin].get_groups("timing")
                   if kits.plain(timing.get("related_pin")) == description.clock
                   and cells.CONSTRAINT_TYPES.get(kits.plain(timing.get("timing_type"))) == kind]
        where = f"{path.name} {full} pin {pin} {kind}"
        if not timings:
            raise CharacterisationError(f"{where}: no timing group")
        table = one_table(timings, f"{sense}_constraint", where)
        found = {}
        for end in ENDS:
            clock_transition, data_transition = chosen["constraint"][kind][end]
            value, read = lookup(table, templates, CONSTRAINT_VARIABLES, clock_transition,
                                 data_transition, f"{where} {sense}_constraint")
            found[end] = {"clock_transition": clock_transition, "data_transition": data_transition,
                          "constraint": value, "read": read}
        constraints[f"{kind}_{sense}"] = found

    timings = [timing for timing in pins[output].get_groups("timing")
               if kits.plain(timing.get("related_pin")) == description.clock
               and kits.plain(timing.get("timing_type")) in cells.DELAY_TYPES]
    where = f"{path.name} {full} pin {output} clock-to-output"
    if not timings:
        raise CharacterisationError(f"{where}: no timing group")
    clock_to_q = {}
    for end in ENDS:
        clock_transition, load = chosen["delay"][end]
        found = {"clock_transition": clock_transition, "load": load}
        reads = set()
        for name in ("cell_rise", "cell_fall"):
            table = one_table(timings, name, where)
            found[name], read = lookup(table, templates, DELAY_VARIABLES, clock_transition, load,
                                       f"{where} {name}")
            reads.add(read)
        found["read"] = max(reads, key=READS.index)
        clock_to_q[end] = found

    return {"kit": kit, "cell": full, "corner": corner, "process": shipped.process,
            "temperature": shipped.temperature, "vdd": shipped.vdd, "library": path.name,
            "degrade_pct": description.degrade_pct, "points": chosen,
            "constraints": constraints, "clock_to_q": clock_to_q}


def check_corners(kit, names, kit_names):
    kit_info = kits.kit(kit)
    parsed = [kits.check_corner(kit_info, name) for name in names]
    for name in kit_names:
        kits.liberty_path(kit_info, name)
        parsed.append(corners.parse(name))
    settings = {(corner.process, corner.vdd) for corner in parsed}
    if len(settings) != 1:
        raise CharacterisationError(
            f"corners {', '.join(names + kit_names)} differ in process or supply, and a "
            f"temperature study holds both fixed")


def main(argv=None):
    from .cli import job_count, picoseconds
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m twin_margin.temperature")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True, action="append")
    parser.add_argument("--models", action="append", choices=tuple(decks.MODEL_SETS),
                        help="device model set, once for each (default: combined)")
    parser.add_argument("--kit-corner", action="append", default=[],
                        help="shipped corner whose Liberty values are read for comparison")
    parser.add_argument("--constraint-step", type=picoseconds, metavar="PS",
                        help="largest step of constraint decks at corners with no step study")
    parser.add_argument("--jobs", type=job_count, default=2)
    parser.add_argument("--out", required=True, help="JSON file of the results")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.WARNING, format="%(levelname)s %(name)s: %(message)s")

    # workers and a single job change into run folders, so the output is placed first
    out = Path(args.out).resolve()
    model_sets = args.models or [decks.RELEASED_MODELS]
    try:
        check_corners(args.kit, args.corner, args.kit_corner)
        for models in model_sets:
            decks.models_path(models)
        for corner in args.corner:
            tables.constraint_step_at(corner, args.constraint_step)
        shipped = [kit_points(args.kit, args.cell, corner) for corner in args.kit_corner]
        found = run(args.kit, args.cell, args.corner, model_sets, args.jobs, args.constraint_step)
    except CharacterisationError as error:
        print(f"twin_margin.temperature: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    tables.write_json(out, {"generated_by": shlex.join(["python3", "-m", "twin_margin.temperature",
                                                        *argv]),
                            "model_sets": model_sets, "points": found, "kit": shipped})
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
