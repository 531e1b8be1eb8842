import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import BUILD, CharacterisationError
from . import corners, decks, kits, netlists, ngspice, tables, validate
from .bracket import interpolate

NS = 1e-9
PS = 1e-12
LOAD = 0.5e-15
OPTIONS = "method=trap reltol=1e-6 trtol=1"
FIRST_PERIOD = 4e-9
DOUBLINGS = 2
FLATNESS = 0.001
RUN_BOUND = 64
PASS_FAIL_RESOLUTION = 0.5e-12
PUSHOUT_RESOLUTION = 0.05e-12
RAIL_MARGIN = 0.1
POWER_TYPES = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
CLOCKED_ON = re.compile(r"\s*(!?)\s*(\w+)\s*")
ARC = re.compile(r"(setup|hold)_(\w+)_(rise|fall)")


class SearchFailed(CharacterisationError):
    pass


@dataclass(frozen=True)
class Arc:
    kind: str
    pin: str
    sense: str

    @classmethod
    def parse(cls, name):
        match = ARC.fullmatch(name)
        if match is None:
            raise CharacterisationError(f"{name!r} is not a setup or hold arc such as setup_D_rise")
        return cls(*match.groups())

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{self.sense}"

    @property
    def captured(self):
        """Level that the measured edge must capture. A hold arc's transition under test takes
        D away from it, so the captured level is the opposite of the sense."""
        rising = self.sense == "rise"
        return rising if self.kind == "setup" else not rising

    @property
    def expect(self):
        return 1 if self.captured else -1


@dataclass
class Bench:
    cell: str
    ports: list
    clock: str
    edge: str
    data: str
    output: str
    supplies: dict
    levels: dict
    vdd: float
    header: Path
    netlist: Path
    max_step: float
    slew_derate: float = 1.0
    slew_share: float = 0.6

    def full_ramp(self, transition):
        return transition * self.slew_derate / self.slew_share

    def clock_volts(self, active):
        high = active if self.edge == "rising" else not active
        return self.vdd if high else 0.0


@dataclass
class Outcome:
    period: float
    offset: float
    passed: bool
    clock_to_q: float | None


@dataclass
class Result:
    period: float
    nominal: float
    nominal_double: float
    pass_fail: float
    pushout: float
    runs: int


# stimulus

def pwl_text(points):
    text, last = [], None
    for time, volts in points:
        if last is not None and time <= last:
            raise CharacterisationError(f"stimulus time {time:.6g} s does not increase")
        last = time
        text.append(f"{time / PS:.6f}p {volts:.6g}")
    return " ".join(text)


def clock_points(bench, period, ramp):
    """Two periods from the inactive level: active edges at T/2 and 3T/2, inactive at T and 2T."""
    inactive, active = bench.clock_volts(False), bench.clock_volts(True)
    points = [(0.0, inactive)]
    level = inactive
    for number in range(1, 5):
        middle = number * period / 2
        after = active if number % 2 else inactive
        points += [(middle - ramp / 2, level), (middle + ramp / 2, after)]
        level = after
    return points


def ramps_sum(start, end, ramps, last):
    """Piecewise-linear sum of ramps that each move D from start to end (a weight of +1) or
    back (-1), exact at every corner of every ramp."""
    def level(time):
        share = 0.0
        for middle, full, weight in ramps:
            share += weight * min(max((time - middle + full / 2) / full, 0.0), 1.0)
        return round(start + (end - start) * share, 9)

    # corners closer than the printed 1e-6 ps would print as one time, so they are merged first
    corners_found = sorted({round(time / PS, 6) * PS for time in
                            (0.0, last, *(middle + side * full / 2 for middle, full, _ in ramps
                                          for side in (-1, 1)))})
    return [(time, level(time)) for time in corners_found]


def data_points(bench, arc, period, offset, ramp):
    """D of one run. A setup run switches D once to the captured level at the offset before the
    measured edge; a hold run takes D to the captured level half a period before the edge and
    away from it at the offset after."""
    vdd = bench.vdd
    captured = vdd if arc.captured else 0.0
    other = vdd - captured
    edge = 1.5 * period
    finish = 3 * period + ramp
    if arc.kind == "setup":
        return ramps_sum(other, captured, [(edge - offset, ramp, 1)], finish)
    return ramps_sum(other, captured, [(edge - period / 2, ramp, 1), (edge + offset, ramp, -1)],
                     finish)


def subckt_ports(text, cell):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CharacterisationError(f"the netlist holds no .subckt line of {cell}")


def deck(bench, arc, period, offset, clock_transition, data_transition):
    clock_ramp = bench.full_ramp(clock_transition)
    data_ramp = bench.full_ramp(data_transition)
    stop = 2 * period
    lines = [f"* twin-margin direct search on one clock: {bench.cell} {arc.name}",
             f'.include "{bench.header}"',
             f'.include "{bench.netlist}"',
             f".option {OPTIONS}"]
    for port, high in bench.supplies.items():
        lines.append(f"vsupply_{port.lower()} {port.lower()} 0 {bench.vdd if high else 0.0:.6g}")
    for pin, level in bench.levels.items():
        lines.append(f"vlevel_{pin.lower()} {pin.lower()} 0 {bench.vdd if level else 0.0:.6g}")
    lines.append(f"vclock {bench.clock.lower()} 0 "
                 f"pwl({pwl_text(clock_points(bench, period, clock_ramp))})")
    lines.append(f"vdata {bench.data.lower()} 0 "
                 f"pwl({pwl_text(data_points(bench, arc, period, offset, data_ramp))})")
    lines.append(f"xcell {' '.join(port.lower() for port in bench.ports)} {bench.cell}")
    lines.append(f"cload {bench.output.lower()} 0 {LOAD / 1e-15:.6g}f")
    lines.append(f".tran {bench.max_step / 2 / PS:.6g}p {stop / PS:.6f}p 0 "
                 f"{bench.max_step / PS:.6g}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# judging a run

def crossings(time, values, level, direction):
    above = values > level if direction > 0 else values < level
    found = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        before, after = values[index], values[index + 1]
        found.append(float(time[index] + (level - before) * (time[index + 1] - time[index])
                           / (after - before)))
    return found


def judge(bench, arc, period, offset, waves):
    """Pass, and clock-to-Q from the measured edge, of one run's saved vectors."""
    try:
        time = np.asarray(waves["time"], dtype=float)
        clock = np.asarray(waves[bench.clock.lower()], dtype=float)
        output = np.asarray(waves[bench.output.lower()], dtype=float)
    except KeyError as missing:
        raise SearchFailed(f"the run saved no vector {missing}") from None
    if time.ndim != 1 or time.size < 2 or clock.shape != time.shape or output.shape != time.shape:
        raise SearchFailed("the run's vectors are empty or of different lengths")
    if not all(np.all(np.isfinite(values)) for values in (time, clock, output)):
        raise SearchFailed("the run's vectors hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SearchFailed("the run's time does not increase")

    vdd = bench.vdd
    direction = 1 if bench.edge == "rising" else -1
    active = crossings(time, clock, vdd / 2, direction)
    inactive = crossings(time, clock, vdd / 2, -direction)
    if len(active) != 2 or not inactive or not active[0] < inactive[0] < active[1]:
        raise SearchFailed(f"the clock made {len(active)} active edges, not a loading and a "
                           f"measured edge with an inactive edge between them")
    edge = active[1]

    start = 0.0 if arc.expect > 0 else vdd
    far = vdd - start
    waiting = (time >= inactive[0]) & (time <= edge)
    if np.any(np.abs(output[waiting] - start) > RAIL_MARGIN * vdd):
        raise SearchFailed(f"Q was not within {RAIL_MARGIN:.0%} of its starting rail before the "
                           f"measured edge at an offset of {offset / PS:.3f} ps")

    later = [moment for moment in crossings(time, output, vdd / 2, arc.expect) if moment > edge]
    if not later or abs(output[-1] - far) > RAIL_MARGIN * vdd:
        return Outcome(period, offset, False, None)
    return Outcome(period, offset, True, later[-1] - edge)


# search

class Search:
    def __init__(self, engine, bench, arc, clock_transition, data_transition, fraction,
                 first_period=FIRST_PERIOD, doublings=DOUBLINGS, bound=RUN_BOUND):
        self.engine = engine
        self.bench = bench
        self.arc = arc
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.fraction = fraction
        self.doublings = doublings
        self.bound = bound
        self.runs = 0
        self.tried = []

        # half a period must hold a full clock ramp and a full D ramp, so that the loading
        # edge has ended before D moves at any offset of the search
        ramps = bench.full_ramp(clock_transition) + bench.full_ramp(data_transition)
        self.first_period = max(first_period, 2 * ramps)

    def fail(self, reason):
        offsets = ", ".join(f"{outcome.offset / PS:.3f}" for outcome in self.tried)
        raise SearchFailed(f"{self.bench.cell} {self.arc.name} at clock "
                           f"{self.clock_transition / NS:g} ns, data "
                           f"{self.data_transition / NS:g} ns: {reason} (offsets tried in ps: "
                           f"{offsets or 'none'})")

    def simulate(self, period, offset):
        if self.runs >= self.bound:
            self.fail(f"the bound of {self.bound} runs is reached")
        self.runs += 1
        text = deck(self.bench, self.arc, period, offset, self.clock_transition,
                    self.data_transition)
        try:
            outcome = judge(self.bench, self.arc, period, offset, self.engine.run(text))
        except CharacterisationError as error:
            self.fail(f"run at a period of {period / NS:g} ns and an offset of "
                      f"{offset / PS:.3f} ps failed: {error}")
        self.tried.append(outcome)
        return outcome

    def nominal(self, period):
        outcome = self.simulate(period, period / 2)
        if not outcome.passed:
            self.fail(f"Q did not transition in the nominal run at a period of {period / NS:g} ns")
        return outcome

    def settle(self):
        """The period at which nominal clock-to-Q no longer moves with it."""
        period = self.first_period
        single = self.nominal(period)
        for doubling in range(self.doublings + 1):
            double = self.nominal(2 * period)
            if abs(single.clock_to_q - double.clock_to_q) <= FLATNESS * double.clock_to_q:
                return single, double
            if doubling < self.doublings:
                period, single = 2 * period, double
        self.fail(f"nominal clock-to-Q still moves with the period after {self.doublings} "
                  f"doublings: {single.clock_to_q / PS:.3f} ps at {period / NS:g} ns, "
                  f"{double.clock_to_q / PS:.3f} ps at {2 * period / NS:g} ns")

    def pass_fail(self, nominal):
        period = nominal.period
        failing = self.simulate(period, -period / 2)
        if failing.passed:
            self.fail(f"Q transitioned at the failing end, an offset of {-period / 2 / PS:.3f} ps")
        passing = nominal
        while passing.offset - failing.offset > PASS_FAIL_RESOLUTION:
            middle = self.simulate(period, (passing.offset + failing.offset) / 2)
            if middle.passed:
                passing = middle
            else:
                failing = middle
        return passing

    def pushout(self, near, nominal):
        target = (1 + self.fraction) * nominal.clock_to_q
        if near.clock_to_q <= target:
            self.fail(f"clock-to-Q at the pass-fail offset, {near.clock_to_q / PS:.3f} ps, does "
                      f"not exceed the pushout target of {target / PS:.3f} ps")
        far = nominal
        while far.offset - near.offset > PUSHOUT_RESOLUTION:
            middle = self.simulate(nominal.period, (far.offset + near.offset) / 2)
            if not middle.passed or middle.clock_to_q > target:
                near = middle
            else:
                far = middle
        return far

    def run(self):
        nominal, double = self.settle()
        limit = self.pass_fail(nominal)
        pushed = self.pushout(limit, nominal)
        return Result(nominal.period, nominal.clock_to_q, double.clock_to_q, limit.offset,
                      pushed.offset, self.runs)


class Ngspice:
    """One libngspice session, loaded once and altered while only the sources change."""

    def __init__(self, vectors):
        self.session = ngspice.Session()
        self.vectors = tuple(vectors)
        self.loaded = None

    def run(self, text):
        circuit, step, stop, max_step = ngspice.split_deck(text)
        commands = None if self.loaded is None else ngspice.alterations(self.loaded, circuit)
        self.loaded = None
        if commands is None:
            self.session.load("\n".join(circuit + [".end"]))
        else:
            for command in commands:
                self.session.command(command)
        waves = self.session.transient(step, stop, max_step, self.vectors)
        self.loaded = circuit
        return waves


# library and bench

def table_of(library, cell, arc):
    found = [table for table in validate.written_tables(None, cell, library)
             if table.arc == arc.name]
    if not found:
        raise CharacterisationError(f"the library has no {arc.name} table of {cell}")
    if len(found) > 1:
        raise CharacterisationError(f"the library has {len(found)} {arc.name} tables of {cell}")
    return found[0]


def table_value(table, clock_transition, data_transition):
    """Bilinear value of the written table in ns, at a point inside its axes."""
    for name, axis, value in (("clock", table.index_1, clock_transition),
                              ("data", table.index_2, data_transition)):
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise CharacterisationError(
                f"{table.name}: the {name} transition {value:g} ns lies outside the table's axis "
                f"{axis[0]:g} to {axis[-1]:g} ns")
    return interpolate(table.index_1, table.index_2, table.values, clock_transition,
                       data_transition)


def cell_pins(library, cell):
    group = validate.cell_group(library, cell)
    if group is None:
        raise CharacterisationError(f"the library has no cell {cell}")
    flops = group.get_groups("ff")
    if len(flops) != 1:
        raise CharacterisationError(f"{cell}: expected one ff group, found {len(flops)}")
    clocked_on = CLOCKED_ON.fullmatch(str(kits.plain(flops[0].get("clocked_on")) or ""))
    if clocked_on is None:
        raise CharacterisationError(f"{cell}: clocked_on is not one pin or its complement")
    state = str(kits.plain(flops[0].args[0]))
    directions, functions = {}, {}
    for pin in group.get_groups("pin"):
        name = kits.plain(pin.args[0])
        directions[name] = kits.plain(pin.get("direction"))
        functions[name] = str(kits.plain(pin.get("function")) or "").strip()
    supplies = {}
    for pin in group.get_groups("pg_pin"):
        kind = kits.plain(pin.get("pg_type"))
        if kind not in POWER_TYPES + GROUND_TYPES:
            raise CharacterisationError(f"{cell}: pg_pin {kits.plain(pin.args[0])} has the "
                                        f"pg_type {kind}")
        supplies[kits.plain(pin.args[0])] = kind in POWER_TYPES
    outputs = [name for name, function in functions.items()
               if directions[name] == "output" and function == state]
    if len(outputs) != 1:
        raise CharacterisationError(f"{cell}: {len(outputs)} output pins follow {state}")
    clock = clocked_on.group(2)
    if directions.get(clock) != "input":
        raise CharacterisationError(f"{cell}: the clock {clock} is not an input pin")
    return (clock, "falling" if clocked_on.group(1) else "rising", outputs[0], directions,
            supplies)


def make_bench(library, cell, arc, levels, vdd, header, netlist, max_step):
    clock, edge, output, directions, supplies = cell_pins(library, cell)
    if directions.get(arc.pin) != "input":
        raise CharacterisationError(f"{cell}: {arc.pin} is not an input pin")
    ports = subckt_ports(Path(netlist).read_text(), cell)
    for pin in levels:
        if directions.get(pin) != "input" or pin in (clock, arc.pin):
            raise CharacterisationError(f"{cell}: {pin} is not an input that a level can hold")
    for port in ports:
        if port not in directions and port not in supplies:
            raise CharacterisationError(f"{cell}: the port {port} is not a pin of the cell in "
                                        f"the library")
        if directions.get(port) == "input" and port not in (clock, arc.pin, *levels):
            raise CharacterisationError(f"{cell}: the input {port} has no level (give --level "
                                        f"{port}=0 or 1)")
    absent = [pin for pin in (*directions, *supplies) if pin not in ports]
    if absent:
        raise CharacterisationError(f"{cell}: the .subckt line lacks {', '.join(absent)}")
    header_attributes = kits.header_attributes(library)
    shares = {(float(header_attributes[f"slew_upper_threshold_pct_{sense}"])
               - float(header_attributes[f"slew_lower_threshold_pct_{sense}"])) / 100
              for sense in ("rise", "fall")}
    if len(shares) != 1:
        raise CharacterisationError("the library's rise and fall slew thresholds differ")
    return Bench(cell, ports, clock, edge, arc.pin, output,
                 {port: supplies[port] for port in ports if port in supplies}, dict(levels), vdd,
                 Path(header).resolve(), Path(netlist).resolve(), max_step,
                 float(header_attributes["slew_derate_from_library"]), shares.pop())


def check_corner(library, corner, vdd, temperature):
    """The library must be one of the simulated supply and temperature."""
    for name, expected in (("nom_voltage", vdd), ("nom_temperature", temperature)):
        value = library.get(name)
        try:
            value = float(kits.plain(value))
        except (TypeError, ValueError):
            raise CharacterisationError(f"the library's {name} is {value!r}") from None
        if not math.isclose(value, expected, abs_tol=1e-6):
            raise CharacterisationError(f"the library's {name} is {value:g}, and the run at "
                                        f"{corner} is at {expected:g}")


def own_header(corner, folder):
    """Combined device models at the corner's process section, with its temperature."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* combined device models at {corner.name}\n"
                    f'.lib "{decks.models_path("combined")}" {corner.process}\n'
                    f".temp {corner.temperature:g}\n.param vdd={corner.vdd:g}\n")
    return path


def point(text):
    try:
        clock, data = (float(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not CLOCK:DATA in ns") from None
    return clock, data


def level(text):
    pin, _, value = text.partition("=")
    if not pin or value not in ("0", "1"):
        raise argparse.ArgumentTypeError(f"{text!r} is not PIN=0 or PIN=1")
    return pin, int(value)


def environment_number(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        return None
    try:
        return float(text)
    except ValueError:
        raise CharacterisationError(f"{name} is {text!r}, not a number") from None


def kit_of(cell):
    match = re.fullmatch(r"sky130_fd_sc_(\w+?)__\w+", cell)
    if match is None:
        raise CharacterisationError(f"{cell} is not a sky130_fd_sc cell name")
    return match.group(1)


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m twin_margin.direct",
        description="Direct setup or hold search of one written table on one periodic clock.")
    parser.add_argument("--library", required=True, help="the written Liberty file")
    parser.add_argument("--cell", required=True, help="full cell name")
    parser.add_argument("--arc", required=True, help="setup_D_rise, hold_D_fall ...")
    parser.add_argument("--point", type=point, action="append", required=True,
                        help="clock and data transition in ns, CLOCK:DATA")
    parser.add_argument("--level", type=level, action="append", default=[],
                        help="an input held at a level, PIN=0 or PIN=1")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models and temperature (default: $SIGNOFF_HEADER, else the "
                             "combined models at the corner)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding the cell (default: $SIGNOFF_NETLIST, else the "
                             "project's extraction)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR, else build/direct)")
    parser.add_argument("--constraint-step", type=float, metavar="PS",
                        help="constraint step of a corner without a step study")
    parser.add_argument("--period", type=float, default=FIRST_PERIOD / NS,
                        help="first clock period in ns")
    options = parser.parse_args(argv)
    if not options.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")
    return options


def main(argv=None, engine=None):
    options = arguments(argv)
    try:
        corner = corners.parse(options.corner)
        arc = Arc.parse(options.arc)
        levels = dict(options.level)
        vdd = environment_number("SIGNOFF_VDD")
        vdd = corner.vdd if vdd is None else vdd
        temperature = environment_number("SIGNOFF_TEMP")
        temperature = corner.temperature if temperature is None else temperature
        step = tables.constraint_step_at(
            corner.name, None if options.constraint_step is None else options.constraint_step * PS)

        library = validate.read_library(options.library)
        check_corner(library, corner.name, vdd, temperature)
        table = table_of(library, options.cell, arc)
        values = [table_value(table, clock, data) for clock, data in options.point]

        folder = Path(options.folder or BUILD / "direct" / corner.name / options.cell / arc.name)
        folder.mkdir(parents=True, exist_ok=True)
        header = Path(options.header) if options.header else own_header(corner, folder)
        netlist = (Path(options.netlist) if options.netlist
                   else netlists.extracted(kit_of(options.cell), options.cell))
        for name, path in (("header", header), ("netlist", netlist)):
            if not path.is_file():
                raise CharacterisationError(f"the {name} {path} is missing")
        bench = make_bench(library, options.cell, arc, levels, vdd, header, netlist, step / 2)
        engine = engine or Ngspice((bench.clock.lower(), bench.output.lower()))

        for (clock, data), value in zip(options.point, values):
            search = Search(engine, bench, arc, clock * NS, data * NS, table.fraction,
                            first_period=options.period * NS)
            found = search.run()
            (folder / f"{arc.name}.sp").write_text(
                deck(bench, arc, found.period, found.pushout, clock * NS, data * NS))
            direct = found.pushout / PS
            figures = [("clock_ns", clock), ("data_ns", data),
                       ("period_ns", found.period / NS),
                       ("nominal_ps", found.nominal / PS),
                       ("nominal_double_ps", found.nominal_double / PS),
                       ("pass_fail_ps", found.pass_fail / PS),
                       ("direct_ps", direct), ("table_ps", value * 1e3),
                       ("error_ps", direct - value * 1e3), ("runs", found.runs)]
            for name, number in figures:
                print(f"{arc.name}_{name} = {number:.4f}" if isinstance(number, float)
                      else f"{arc.name}_{name} = {number}", flush=True)
    except CharacterisationError as error:
        print(f"direct search failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
