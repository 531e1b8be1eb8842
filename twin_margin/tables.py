import json
import logging
import math
import os
from pathlib import Path

from . import BUILD, CharacterisationError
from . import bracket, cells, corners, decks, kits, netlists, ngspice, refine, sidestates, waveforms
from .ngspice import counting
from .search import (CONSTRAINT_LOAD, FIRST_ESTIMATE, PUSHOUT, WARM_WIDTH, Arc, Search,
                     row_nominal)

log = logging.getLogger(__name__)

NS = 1e-9
PF = 1e-12
CAPACITANCE_TRANSITION = 0.1e-9
# largest step of constraint decks, from the constraint step study. At ss_150C_1v60 it accepts
# 25 ps against the converged reference, because 50 ps lies 0.26 ps from 25 ps at one hold point
CONSTRAINT_STEP = {"tt_025C_1v80": 100e-12, "ss_n55C_1v60": 25e-12, "ss_150C_1v60": 25e-12}
# output transitions of 20 ps need a step of 2 ps (the slew study)
SLEW_STEP = 2e-12
SEED_KEYS = ("pass_fail", "pushout", "nominal")
# a pushout that stopped within 0.05 % of its target can lie half a ps from the crossing
CONFIRM_WIDTH = 0.5e-12


def results_dir(kit, corner, cell):
    return BUILD / "results" / kit / corner / cell


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def netlist_path(kit, cell, kind):
    if kind == "extracted":
        return netlists.extracted(kit, cell)
    if kind == "plain":
        return netlists.plain(kit, cell)
    raise CharacterisationError(f"unknown netlist kind {kind}")


def constraint_step_at(corner_name, given=None):
    if given is not None:
        return given
    if corner_name not in CONSTRAINT_STEP:
        raise CharacterisationError(
            f"corner {corner_name} has no constraint step study (studied: "
            f"{', '.join(CONSTRAINT_STEP)}), so its step must be given (--constraint-step PS)")
    return CONSTRAINT_STEP[corner_name]


def bench_for(kit, cell, corner_name, kind, description=None, constraint_step=None,
              models=decks.RELEASED_MODELS):
    corner = corners.parse(corner_name)
    kit_info = kits.kit(kit)
    full = kit_info.cell_name(cell)
    description = description or cells.read(kit_info, corners.REFERENCE, full)
    netlist = netlists.subckt_text(netlist_path(kit, full, kind))
    outputs = [pin for pin, function in description.functions.items()]
    data_pin = description.constrained[0] if description.constrained else None
    static = {pin: bool(level) for pin, level in getattr(description, "side_state", {}).items()}
    header = kits.header_attributes(kits.read_library(kit_info, corners.REFERENCE, full))
    share = {(header[f"slew_upper_threshold_pct_{sense}"] - header[f"slew_lower_threshold_pct_{sense}"]) / 100
             for sense in ("rise", "fall")}
    if len(share) != 1:
        raise CharacterisationError(f"{kit_info.library}: rise and fall slew thresholds differ")
    return decks.Bench(full, netlist, corner, clock=description.clock, edge=description.edge,
                       output=outputs[0], data_pin=data_pin, static=static,
                       max_step=SLEW_STEP,
                       constraint_step=(CONSTRAINT_STEP.get(corner.name) if constraint_step is None
                                        else constraint_step),
                       slew_derate=header["slew_derate_from_library"],
                       slew_share=share.pop(), models=models), description


def side_state_fields(description, pin=None):
    """The levels that the searched states of an arc share (those of the clock-to-output arc
    when pin is None), with their Liberty when and sdf_cond."""
    state = description.held(pin) if hasattr(description, "held") else getattr(
        description, "side_state", {})
    if not state:
        return {}
    when = "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))
    sdf_cond = " && ".join(f"{pin} == 1'b{level}" for pin, level in sorted(state.items()))
    return {"side_state": dict(state), "when": when, "sdf_cond": sdf_cond}


def tasks(description):
    """One task per arc: each constrained pin's setup and hold in both senses, delays, capacitance."""
    found = []
    for pin in description.constrained:
        for kind in ("setup", "hold"):
            for sense in ("rise", "fall"):
                found.append(("constraint", kind, pin, sense))
    for output in description.delay_tables:
        found.append(("delay", output))
    for pin, arc in sorted(getattr(description, "async_tables", {}).items()):
        found.append(("async", pin, arc["kind"]))
    found.append(("capacitance",))
    return found


def task_name(task):
    if task[0] == "constraint":
        return f"{task[1]}_{task[2]}_{task[3]}"
    if task[0] == "delay":
        return f"delay_{task[1]}"
    if task[0] == "async":
        return f"{task[2]}_{task[1]}"
    return "capacitance"


def task_label(kit, cell, corner_name, task, row=None):
    label = f"{kit}/{corner_name}/{cell}/{task_name(task)}"
    return label if row is None else f"{label} row {row}"


def entry(result, clock_transition, data_transition):
    return {"clock_transition": clock_transition, "data_transition": data_transition,
            "pass_fail": result.pass_fail / NS, "pushout": result.pushout / NS,
            "nominal": result.nominal / NS, "pushout_clock_to_q": result.pushout_clock_to_q / NS,
            "lead": result.lead / NS, "estimate": result.estimate / NS,
            "simulations": result.simulations,
            **({} if result.kit_fraction is None else {
                "kit_pushout": result.kit_pushout / NS,
                "kit_pushout_clock_to_q": result.kit_pushout_clock_to_q / NS})}


class Nominals:
    """The nominal run of each clock transition of a table, simulated once at the lead of the
    table's longest data ramp and shared by every search, probe and unseen point of its row."""

    def __init__(self, simulator, bench, arc, fraction, longest, estimates=None):
        self.simulator, self.bench, self.arc = simulator, bench, arc
        self.fraction, self.longest = fraction, longest
        # the first estimate of a row is the last row's nominal, unless the caller gives each
        self.estimates = estimates
        self.rows = {}
        self.estimate = FIRST_ESTIMATE

    def __call__(self, clock_transition):
        if clock_transition not in self.rows:
            estimate = (self.estimate if self.estimates is None
                        else self.estimates(clock_transition))
            with counting(self.simulator, "nominal"):
                found = row_nominal(self.simulator, self.bench, self.arc, clock_transition * NS,
                                    self.longest * NS, estimate, self.fraction)
            self.rows[clock_transition] = found
            if found is not None:
                self.estimate = found.clock_to_q
        return self.rows[clock_transition]


def steps(simulator, bench, arc, fraction, nominals, kit_fraction=None):
    """Full searches, probes and measures of refinement, on the shared nominal of each row."""
    def start(x, y):
        shared = nominals(x)
        found = Search(simulator, bench, arc, x * NS, y * NS, fraction=fraction,
                       kit_fraction=kit_fraction,
                       **({"estimate": shared.estimate} if shared else {}))
        with counting(simulator, "nominal"):
            found.start(shared)
        return found

    def search(x, y, pass_fail=None, pushout=None, width=None, pushout_width=None):
        width = WARM_WIDTH if width is None else width * NS
        pushout_width = width if pushout_width is None else pushout_width * NS
        found = start(x, y)
        with counting(simulator, "grid"):
            result = found.run(None if pass_fail is None else pass_fail * NS, width,
                               None if pushout is None else pushout * NS, pushout_width)
        return entry(result, x, y)

    def probe(x, y, centre, threshold):
        with counting(simulator, "probes"):
            found = start(x, y)
            target = (1 + fraction) * found.reference()
            return bracket.straddle(found, centre * NS, threshold * NS, target)[2]

    def measure(x, y, centre):
        with counting(simulator, "probes"):
            found = start(x, y)
            target = (1 + fraction) * found.reference()
            return bracket.measure(found, centre * NS, refine.THRESHOLD * NS, target).offset / NS

    return refine.Steps(search, probe, measure)


def confirm(simulator, bench, arc, fraction, seed, kit_fraction=None, nominals=None):
    """Pushout of every seeded point, searched again around its seeded offset."""
    results = []
    longest = max(point["data_transition"] for point in seed["points"])
    nominals = nominals or Nominals(simulator, bench, arc, fraction, longest)
    for point in seed["points"]:
        shared = nominals(point["clock_transition"])
        found = Search(simulator, bench, arc, point["clock_transition"] * NS,
                       point["data_transition"] * NS, fraction=fraction,
                       estimate=shared.estimate if shared else point["nominal"] * NS,
                       kit_fraction=kit_fraction)
        with counting(simulator, "nominal"):
            found.start(shared)
        with counting(simulator, "confirming"):
            result = found.confirm(point["pass_fail"] * NS, point["pushout"] * NS, CONFIRM_WIDTH)
        results.append(entry(result, point["clock_transition"], point["data_transition"]))
    return results


def seed_of(refined, state=None):
    return {"index_1": refined.index_1, "index_2": refined.index_2,
            "points": [{**{key: refined.points[x, y][key]
                           for key in ("clock_transition", "data_transition", *SEED_KEYS)},
                        **({"state": state} if state else {})}
                       for x in refined.index_1 for y in refined.index_2]}


def probe_record(point, probe):
    return {"clock_transition": point[0], "data_transition": point[1],
            "bilinear": probe.bilinear, "passed": probe.passed, "measured": probe.measured,
            "brackets": probe.brackets, "promoted": probe.promoted}


def worse(first, second):
    """The more restrictive of two searches of one point, the first on a tie."""
    return second if second["pushout"] > first["pushout"] else first


def pick(values):
    """The state whose pushout is the greater at every one of the points, else None."""
    for name, found in values.items():
        others = [other for other in values if other != name]
        if others and all(all(found[at] > values[other][at] for other in others)
                          for at in range(len(found))):
            return name
    return None


def corner_points(index_1, index_2):
    return [(index_1[0], index_2[0]), (index_1[0], index_2[-1]),
            (index_1[-1], index_2[0]), (index_1[-1], index_2[-1])]


def state_of(description, pin, name):
    for state in description.pin_states(pin):
        if state.name == name:
            return state
    raise CharacterisationError(f"{description.name} pin {pin} has no side state {name!r}")


def constraint_table(simulator, bench, description, kit, task, fraction, points=None,
                     mode="shipped", seed=None, kit_criterion=False):
    """Setup or hold table on the shipped axes, refined, or searched again from a seed. A pin
    with several side states is searched in each at the four corner grid points; a state that
    is the worse at all four is searched alone, and otherwise the worse is kept at every point."""
    _, kind, pin, sense = task
    index_1, index_2 = description.constraint_axes(pin, kind)
    states = {state.name: state for state in description.pin_states(pin)}
    arcs = {name: Arc(kind, pin, sense, state) for name, state in states.items()}
    extra = {}
    kit_fraction = None
    if kit_criterion:
        if description.degrade_pct is None:
            raise CharacterisationError(f"{description.name}: the kit states no "
                                        f"violation_delay_degrade_pct to search at")
        kit_fraction = description.degrade_pct / 100
        extra["kit_fraction"] = kit_fraction
    if hasattr(simulator, "parts"):
        simulator.parts = {}

    def searcher(name, longest):
        nominals = Nominals(simulator, bench, arcs[name], fraction, longest)
        return steps(simulator, bench, arcs[name], fraction, nominals, kit_fraction)

    def labelled(found, name):
        return {**found, "state": name} if len(states) > 1 else found

    def confirmed(seed):
        """Every point of a seed searched again around its offsets, in its own state."""
        longest = max(point["data_transition"] for point in seed["points"])
        found = {}
        nominals = {}
        for point in seed["points"]:
            name = point.get("state") or next(iter(states))
            state_of(description, pin, name)
            if name not in nominals:
                nominals[name] = Nominals(simulator, bench, arcs[name], fraction, longest)
            at = (point["clock_transition"], point["data_transition"])
            found[at] = labelled(confirm(simulator, bench, arcs[name], fraction,
                                         {"points": [point]}, kit_fraction, nominals[name])[0],
                                 name)
        return found

    if mode == "refine" and seed is not None:
        seed = check_seed(seed, index_1, index_2)
    if mode == "seeded":
        seed = check_seed(seed, index_1, index_2)
        index_1, index_2 = seed["index_1"], seed["index_2"]
        results = list(confirmed(seed).values())
        extra["seed"] = seed
    else:
        grid = points or [(x, y) for x in index_1 for y in index_2]
        longest = max(y for _, y in grid) if mode != "refine" else max(index_2)
        searchers = {name: searcher(name, longest) for name in states}
        alone = next(iter(states))
        done = {}
        if len(states) > 1:
            # the pick: every state at the four corner grid points (or at the points given)
            chosen = points or corner_points(index_1, index_2)
            for name in states:
                found = []
                for x, y in chosen:
                    found.append(searchers[name].search(x, y, refine.prediction(found, x), None,
                                                        WARM_WIDTH / NS))
                done[name] = dict(zip(chosen, found))
            alone = pick({name: [done[name][point]["pushout"] for point in chosen]
                          for name in states})
            extra["side_states"] = {
                "states": list(states), "alone": alone,
                "points": [{"clock_transition": x, "data_transition": y,
                            **{name: done[name][x, y]["pushout"] for name in states}}
                           for x, y in chosen]}
        if mode == "refine":
            # refinement follows the state that was the worse at more of the four points
            lead = alone or max(states, key=lambda name: sum(
                all(done[name][point]["pushout"] >= done[other][point]["pushout"]
                    for other in states) for point in done[name]))
            # a committed grid is searched again from its seed, the lead's offsets of a point
            # that another state holds searched in full, and its misses split first
            kept, start, misses = {}, None, ()
            if seed is not None:
                kept = confirmed(seed)
                start = {point: found if found.get("state", lead) == lead else
                         searchers[lead].search(*point, found["pass_fail"], found["pushout"],
                                                WARM_WIDTH / NS)
                         for point, found in kept.items()}
                index_1, index_2 = seed["index_1"], seed["index_2"]
                misses = [((miss["clock_transition"], miss["data_transition"]), miss["error"])
                          for miss in seed.get("misses", [])]
            refined = refine.refine(searchers[lead], index_1, index_2, start=start, misses=misses)
            index_1, index_2 = refined.index_1, refined.index_2
            results = [kept.get((x, y)) or labelled(refined.points[x, y], lead)
                       for x in index_1 for y in index_2]
            extra.update(seed=seed_of(refined, lead if len(states) > 1 else None),
                         refinement=refined.rounds,
                         probes=[probe_record(point, probe)
                                 for point, probe in sorted(refined.probes.items())])
            if seed is not None:
                extra["refined_from"] = {"index_1": seed["index_1"], "index_2": seed["index_2"],
                                         "missed": refined.missed}
            if alone is None and len(states) > 1:
                extra["side_states"]["refined_in"] = lead
                for at, (x, y) in enumerate((x, y) for x in index_1 for y in index_2):
                    if (x, y) in kept:
                        continue
                    for name in states:
                        if name == lead:
                            continue
                        found = labelled(searchers[name].search(
                            x, y, results[at]["pass_fail"], results[at]["pushout"],
                            WARM_WIDTH / NS), name)
                        results[at] = worse(results[at], found)
                # the seed holds each point's own state and offsets
                extra["seed"] = {**extra["seed"], "points": [
                    {**{key: result[key] for key in ("clock_transition", "data_transition",
                                                     *SEED_KEYS)}, "state": result["state"]}
                    for result in results]}
        else:
            names = [alone] if alone else list(states)
            results = []
            for x, y in grid:
                kept = None
                for name in names:
                    found = done.get(name, {}).get((x, y))
                    if found is None:
                        before = [result for result in results
                                  if result.get("state", name) == name]
                        found = searchers[name].search(x, y, refine.prediction(before, x), None,
                                                       WARM_WIDTH / NS)
                    found = labelled(found, name)
                    kept = found if kept is None else worse(kept, found)
                results.append(kept)
    counted = ngspice.runs(simulator)
    if counted is not None:
        extra["runs"] = counted
    return {"kind": kind, "pin": pin, "sense": sense, "related_pin": description.clock,
            "fraction": fraction, "load": CONSTRAINT_LOAD / PF, "index_1": index_1,
            "index_2": index_2, "points": results, **extra}


def check_seed(seed, index_1, index_2):
    """A seed must hold every point of its axes, and those axes every shipped point."""
    try:
        axes = [[float(value) for value in seed[name]] for name in ("index_1", "index_2")]
        found = {(float(point["clock_transition"]), float(point["data_transition"])):
                 {key: float(point[key]) for key in SEED_KEYS} for point in seed["points"]}
        named = {(float(point["clock_transition"]), float(point["data_transition"])):
                 point["state"] for point in seed["points"] if "state" in point}
        if any(not isinstance(name, str) for name in named.values()):
            raise ValueError(f"a state is not a name ({sorted(set(map(repr, named.values())))})")
        misses = [{key: float(miss[key]) for key in ("clock_transition", "data_transition",
                                                      "error")}
                  for miss in seed.get("misses", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise CharacterisationError(f"seed is garbled ({error!r})") from None
    for shipped, written in zip((index_1, index_2), axes):
        lacking = [value for value in shipped if value not in written]
        if lacking:
            raise CharacterisationError(f"seed axis {written} lacks the shipped points {lacking}")
        if any(later <= earlier for earlier, later in zip(written, written[1:])):
            raise CharacterisationError(f"seed axis {written} does not increase")
    for point, values in found.items():
        if not all(math.isfinite(value) for value in values.values()) or values["nominal"] <= 0:
            raise CharacterisationError(f"seed point {point} holds {values}")
        if values["pushout"] <= values["pass_fail"]:
            raise CharacterisationError(f"seed point {point}: pushout {values['pushout']} ns lies "
                                        f"on the failing side of pass-fail {values['pass_fail']} ns")
    grid = [(x, y) for x in axes[0] for y in axes[1]]
    missing = [point for point in grid if point not in found]
    if missing or len(found) != len(grid):
        raise CharacterisationError(f"seed points do not fill its axes (missing {missing})")
    for miss in misses:
        inside = [any(low < miss[name] < high for low, high in zip(axis, axis[1:]))
                  for name, axis in zip(("clock_transition", "data_transition"), axes)]
        if not all(inside) or not math.isfinite(miss["error"]):
            raise CharacterisationError(f"seed miss {miss} does not lie inside a grid cell")
    return {"index_1": axes[0], "index_2": axes[1], "points": [found[point] | {
        "clock_transition": point[0], "data_transition": point[1]} | (
        {"state": named[point]} if point in named else {}) for point in grid],
        **({"misses": misses} if misses else {})}


def delay_point(simulator, bench, output, clock_transition, load, thresholds, pin=None,
                levels=None):
    deck = decks.delay_deck(bench, pin or bench.data_pin, clock_transition, load, levels=levels)
    return ngspice.measure(simulator, deck.text, deck.vectors,
                           lambda data: delay_figures(bench, deck, data, output, clock_transition,
                                                      load, thresholds))


def delay_figures(bench, deck, data, output, clock_transition, load, thresholds):
    time, clock, out = data["time"], data[deck.vectors[0]], data[deck.vectors[1]]
    vdd = bench.vdd
    direction = 1 if bench.edge == "rising" else -1
    ramp = bench.full_ramp(clock_transition)
    middle = (deck.edges[0] + deck.edges[1]) / 2
    figures = {}
    for window, edge, sense, expect in ((time < middle, deck.edges[0], "rise", 1),
                                        (time >= middle, deck.edges[1], "fall", -1)):
        start = waveforms.edge_time(time[window], clock[window], vdd, direction, edge - ramp)
        if not waveforms.transitioned(time[window], out[window], vdd, expect, start):
            raise CharacterisationError(
                f"{bench.cell} {output} did not {sense} after the clock edge "
                f"(clock {clock_transition / NS:g} ns, load {load / PF:g} pF)")
        delay, _ = waveforms.delay(time[window], clock[window], out[window], vdd, direction,
                                   expect, edge - ramp)
        figures[f"cell_{sense}"] = delay
        figures[f"{sense}_transition"] = waveforms.transition(
            time[window], out[window], vdd, expect, start, *thresholds[sense]) / bench.slew_derate
    return figures


def delay_table(simulator, bench, description, header, task, only=None):
    """Clock-to-Q table, or the rows of it given by their index_1 positions."""
    _, output = task
    index_1, index_2 = description.delay_axes(output)
    thresholds = {sense: (header[f"slew_lower_threshold_pct_{sense}"] / 100,
                          header[f"slew_upper_threshold_pct_{sense}"] / 100)
                  for sense in ("rise", "fall")}
    # every legal side state is run, and each edge keeps the slowest, with its transition
    states = (description.arc_delay_states() if hasattr(description, "arc_delay_states")
              else [(bench.data_pin, None)])
    several = len(states) > 1
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tables = {name: [] for name in names + (("rise_state", "fall_state") if several else ())}
    for clock_transition in chosen(index_1, only):
        rows = {name: [] for name in tables}
        # a state at a time, so that the held levels change by alter and the switched pin by
        # a reload only between states
        found = {(pin, state): [delay_point(simulator, bench, output, clock_transition * NS,
                                            load * PF, thresholds, pin,
                                            state.as_dict() if state else None)
                                for load in index_2]
                 for pin, state in states}
        for at, load in enumerate(index_2):
            kept = {}
            for pin, state in states:
                figures = found[pin, state][at]
                for sense in ("rise", "fall"):
                    if sense not in kept or figures[f"cell_{sense}"] > kept[sense][0][f"cell_{sense}"]:
                        kept[sense] = (figures, f"{pin}:{state.name}" if state else pin)
            for sense in ("rise", "fall"):
                figures, name = kept[sense]
                rows[f"cell_{sense}"].append(figures[f"cell_{sense}"] / NS)
                rows[f"{sense}_transition"].append(figures[f"{sense}_transition"] / NS)
                if several:
                    rows[f"{sense}_state"].append(name)
        for name in tables:
            tables[name].append(rows[name])
    return {"output": output, "related_pin": description.clock, "index_1": index_1,
            "index_2": index_2, **tables, **({"rows": list(only)} if only is not None else {})}


def chosen(index_1, only):
    if only is None:
        return index_1
    if any(not 0 <= row < len(index_1) for row in only):
        raise CharacterisationError(f"rows {list(only)} lie outside a table of {len(index_1)}")
    return [index_1[row] for row in only]


def async_figures(bench, deck, data, thresholds):
    time, trigger, out = data["time"], data[deck.vectors[0]], data[deck.vectors[1]]
    vdd = bench.vdd
    sense = "rise" if deck.expect > 0 else "fall"
    trigger_direction = -1 if deck.active_low else 1
    start = waveforms.edge_time(time, trigger, vdd, trigger_direction, deck.edge - deck.stop)
    if not waveforms.transitioned(time, out, vdd, deck.expect, start):
        raise CharacterisationError(f"{bench.cell} {bench.output} did not {sense} after the "
                                    f"asynchronous edge")
    delay, _ = waveforms.delay(time, trigger, out, vdd, trigger_direction, deck.expect)
    return {f"cell_{sense}": delay,
            f"{sense}_transition": waveforms.transition(time, out, vdd, deck.expect, start,
                                                        *thresholds[sense]) / bench.slew_derate}


def async_table(simulator, bench, description, header, task, only=None):
    """Figures of the clock low and of the clock high, each written as an arc of its own."""
    _, pin, kind = task
    arc = description.async_tables[pin]
    index_1, index_2 = arc["axes"]
    thresholds = {sense: (header[f"slew_lower_threshold_pct_{sense}"] / 100,
                          header[f"slew_upper_threshold_pct_{sense}"] / 100)
                  for sense in ("rise", "fall")}
    sense = "fall" if kind == "clear" else "rise"
    names = (f"cell_{sense}", f"{sense}_transition")
    # a scan cell holds its other pins at the levels of its first clock-to-output state
    states = description.arc_delay_states() if hasattr(description, "arc_delay_states") else []
    levels = states[0][1].as_dict() if states and states[0][1].levels else None
    figures = {state: {name: [] for name in names} for state in sidestates.CLOCK_STATES}
    for transition in chosen(index_1, only):
        rows = {state: {name: [] for name in names} for state in sidestates.CLOCK_STATES}
        for load in index_2:
            for state in sidestates.CLOCK_STATES:
                deck = decks.asynchronous_deck(bench, pin, kind, transition * NS, load * PF, state,
                                               levels=levels)
                measured = ngspice.measure(
                    simulator, deck.text, deck.vectors,
                    lambda data, deck=deck: async_figures(bench, deck, data, thresholds))
                for name in names:
                    rows[state][name].append(measured[name] / NS)
        for state in sidestates.CLOCK_STATES:
            for name in names:
                figures[state][name].append(rows[state][name])
    data = {"kind": kind, "pin": pin, "output": arc["output"], "related_pin": pin,
            **({"held": levels} if levels else {}),
            "timing_type": kind,
            "timing_sense": "positive_unate" if kind == "clear" else "negative_unate",
            "index_1": index_1, "index_2": index_2, "clock_figures": figures}
    if only is not None:
        return {**data, "rows": list(only)}
    sidestates.check(figures)
    return data


# the figures of a delay or asynchronous table that come a row of index_1 at a time
ROW_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_state",
            "fall_state", "clock_figures")


def joined(parts, key):
    """One key of the row files in row order, the tables of each clock state apart."""
    if not isinstance(parts[0][key], dict):
        return [row for part in parts for row in part[key]]
    layout = {state: sorted(tables) for state, tables in parts[0][key].items()}
    for part in parts:
        found = part[key]
        if (not isinstance(found, dict)
                or any(not isinstance(tables, dict) for tables in found.values())
                or {state: sorted(tables) for state, tables in found.items()} != layout):
            raise CharacterisationError(f"row {part['rows'][0]} holds other {key} than row "
                                        f"{parts[0]['rows'][0]}")
    return {state: {name: [row for part in parts for row in part[key][state][name]]
                    for name in names}
            for state, names in layout.items()}


def row_count(description, task):
    """Rows of a delay or asynchronous table, each of which may run as a task of its own."""
    if task[0] == "delay":
        return len(description.delay_axes(task[1])[0])
    if task[0] == "async":
        return len(description.async_tables[task[1]]["axes"][0])
    return None


def row_files(folder, name, row):
    return folder / f"{name}.row{row}.json", folder / f"{name}.row{row}.failed"


def clear_rows(kit, cell, corner_name, name):
    """Remove a table's result, its failure note and the files of its rows before a run."""
    folder = results_dir(kit, corner_name, cell)
    for path in [folder / f"{name}.json", folder / f"{name}.failed",
                 *folder.glob(f"{name}.row*.json"), *folder.glob(f"{name}.row*.failed")]:
        path.unlink(missing_ok=True)


def join_rows(kit, cell, corner_name, name, count, run):
    """Join the row files of one run into a table's result file, giving None or why it failed."""
    folder = results_dir(kit, corner_name, cell)
    notes, parts = [], []
    for row in range(count):
        result, failed = row_files(folder, name, row)
        if failed.is_file():
            notes.append(f"row {row}: {failed.read_text().strip()}")
        elif not result.is_file():
            notes.append(f"row {row} has no result")
        else:
            try:
                part = json.loads(result.read_text())
                if not isinstance(part, dict):
                    raise ValueError(f"it holds a {type(part).__name__}, not an object")
                if part.get("rows") != [row]:
                    raise ValueError(f"it holds rows {part.get('rows')}")
                if part.get("run") != run:
                    raise ValueError(f"it was written by run {part.get('run')}, not {run}")
            except ValueError as error:
                notes.append(f"row {row} cannot be read ({error})")
                continue
            parts.append(part)
    if not notes:
        first = {key: value for key, value in parts[0].items() if key not in ("rows", "run")}
        for part in parts[1:]:
            if {key: value for key, value in part.items()
                    if key not in ROW_KEYS and key not in ("rows", "run")} != {
                    key: value for key, value in first.items() if key not in ROW_KEYS}:
                notes.append(f"row {part['rows'][0]} was made by another run or on other axes")
        try:
            for key in ROW_KEYS:
                if key in first:
                    first[key] = joined(parts, key)
            if "clock_figures" in first:
                sidestates.check(first["clock_figures"])
        except (KeyError, TypeError, CharacterisationError) as error:
            notes.append(f"the rows do not join ({error})")
    for row in range(count):
        for path in row_files(folder, name, row):
            path.unlink(missing_ok=True)
    label = f"{kit}/{corner_name}/{cell}/{name}"
    if notes:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.failed").write_text("\n".join(notes) + "\n")
        return f"{label}: " + "; ".join(notes)
    write_json(folder / f"{name}.json", first)
    return None


def charge_figures(deck, data):
    (rise_start, rise_stop), (fall_start, fall_stop) = deck.windows
    current = data[deck.vectors[0]]
    # the source's current flows into its positive node, so the charge it delivers is -i
    return {"rise": -waveforms.charge(data["time"], current, rise_start, rise_stop),
            "fall": waveforms.charge(data["time"], current, fall_start, fall_stop)}


def capacitance(simulator, bench, description, pins=None):
    result = {}
    inputs = pins or [pin for pin, direction in description.pins.items() if direction == "input"]
    for pin in inputs:
        others = {other: False for other, direction in description.pins.items()
                  if direction == "input" and other != pin and other not in bench.static}
        deck = decks.capacitance_deck(bench, pin, CAPACITANCE_TRANSITION, others)
        charges = ngspice.measure(simulator, deck.text, deck.vectors,
                                  lambda data: charge_figures(deck, data))
        rise, fall = charges["rise"] / bench.vdd, charges["fall"] / bench.vdd
        if rise <= 0 or fall <= 0:
            raise CharacterisationError(f"{bench.cell} {pin}: charge of the wrong sign "
                                        f"(rise {rise:.3g} F, fall {fall:.3g} F)")
        result[pin] = {"rise": rise / PF, "fall": fall / PF}
    return {"pins": result}
