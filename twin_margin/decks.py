import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import CharacterisationError

DECKS = Path(__file__).resolve().parent / "decks"
OPTIONS = "method=trap"
# constraint decks leave the step to the truncation error at tight tolerances, so that it stays
# fine where the latch resolves and grows where nothing moves
CONSTRAINT_OPTIONS = "method=trap reltol=1e-6 trtol=1"
SETTLE = 50e-12
RAMP_SHARE = 0.6
LOAD_TRANSITION = 10e-12
# the inactive phase of a constraint deck is 1.5 leads, which holds D's ramp at any offset up to
# the lead with an estimate to spare, because the lead is at least three estimates and three
# full D ramps
INACTIVE_SHARE = 1.5
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


# the libraries use the combined set, which signoff simulates; the discrete set is what the
# kits' ss and ff tables follow, and serves the shipped-corner study only
MODEL_SETS = {"combined": "sky130A/libs.tech/combined/sky130.lib.spice",
              "discrete": "sky130A/libs.tech/ngspice/sky130.lib.spice"}
RELEASED_MODELS = "combined"


def models_path(models=RELEASED_MODELS):
    if models not in MODEL_SETS:
        raise CharacterisationError(f"unknown device model set {models!r} (known: "
                                    f"{', '.join(MODEL_SETS)})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set")
    path = Path(root) / MODEL_SETS[models]
    if not path.is_file():
        raise CharacterisationError(f"model library {path} is missing")
    return path


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise CharacterisationError(f"deck template {name} is missing")
    return Template(path.read_text())


def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterisationError(f"netlist has no subcircuit {cell}")
    return match.group(1).split()


def seconds(value):
    return f"{value * 1e12:.4f}p"


def wave(points):
    text = []
    last = None
    for time, volts in points:
        if last is not None and time <= last:
            raise CharacterisationError(f"stimulus time {time:.4g} s does not increase")
        last = time
        text.append(f"{seconds(time)} {volts:.6g}")
    return " ".join(text)


def ramp(start_level, end_level, middle, full):
    return [(middle - full / 2, start_level), (middle + full / 2, end_level)]


@dataclass
class Bench:
    """What every deck of one cell at one corner shares."""

    cell: str
    netlist: str
    corner: object
    clock: str = "CLK"
    edge: str = "rising"
    output: str = "Q"
    data_pin: str = "D"
    static: dict = field(default_factory=dict)
    max_step: float = 2e-12
    options: str = OPTIONS
    constraint_step: float = 50e-12
    constraint_options: str = CONSTRAINT_OPTIONS
    slew_derate: float = 1.0
    slew_share: float = RAMP_SHARE
    models: str = RELEASED_MODELS

    def __post_init__(self):
        self.ports = ports(self.netlist, self.cell)
        for pin in (self.clock, self.output, *self.static):
            if pin not in self.ports:
                raise CharacterisationError(f"{self.cell} has no pin {pin}")

    @property
    def vdd(self):
        return self.corner.vdd

    def full_ramp(self, transition):
        """A Liberty transition derated to the slew thresholds, stretched to the whole ramp."""
        return transition * self.slew_derate / self.slew_share

    def clock_level(self, high):
        active_high = high if self.edge == "rising" else not high
        return self.vdd if active_high else 0.0

    def connections(self):
        return " ".join(SUPPLIES.get(port, port.lower()) for port in self.ports)

    def side(self, extra=None, driven=()):
        levels = dict(self.static)
        levels.update(extra or {})
        for pin in driven:
            levels.pop(pin, None)
        lines = []
        for pin, level in levels.items():
            volts = self.vdd if level else 0.0
            lines.append(f"vside_{pin.lower()} {pin.lower()} 0 {volts:.6g}")
        return "\n".join(lines)

    def constraint_settings(self):
        if self.constraint_step is None:
            raise CharacterisationError(f"{self.cell} at {self.corner.name}: the corner has no "
                                        f"constraint step study and no step was given")
        return {"options": self.constraint_options, "step": seconds(self.constraint_step / 2),
                "max_step": seconds(self.constraint_step)}

    def fill(self, name, **values):
        common = dict(
            cell=self.cell, corner=self.corner.name, models=models_path(self.models),
            process=self.corner.process, temperature=f"{self.corner.temperature:g}",
            options=self.options, netlist=self.netlist.strip(), vdd=f"{self.vdd:.6g}",
            clock=self.clock.lower(), output=self.output.lower(),
            connections=self.connections(), step=seconds(self.max_step / 2),
            max_step=seconds(self.max_step))
        common.update(values)
        try:
            return template(name).substitute(common)
        except KeyError as missing:
            raise CharacterisationError(f"deck {name} needs {missing}") from None


@dataclass
class Deck:
    text: str
    stop: float
    edge: float
    expect: int
    vectors: tuple


def full_ramp(transition):
    """The whole ramp of a transition between 20 % and 80 % with no derate."""
    return transition / RAMP_SHARE


def constraint_window(lead, estimate, clock_ramp, load_ramp, stretch=1):
    """Clock of every run of one lead: the nominal and each searched offset share it, so that
    clock-to-Q does not move with the phase between them."""
    high = 3 * estimate + load_ramp
    low = stretch * INACTIVE_SHARE * lead
    first = SETTLE
    fall = first + load_ramp + high
    rise = fall + load_ramp + low
    edge = rise + clock_ramp / 2
    stop = edge + 3 * estimate + clock_ramp
    return first, fall, rise, edge, stop


def clock_points(bench, starts, clock_ramp, ramps=None):
    low, high = bench.clock_level(False), bench.clock_level(True)
    points = [(0.0, low)]
    level = low
    for start, ramp_time in zip(starts, ramps or [clock_ramp] * len(starts)):
        other = high if level == low else low
        points += [(start, level), (start + ramp_time, other)]
        level = other
    return points


def constraint_deck(bench, kind, pin, sense, offset, lead, estimate, clock_transition,
                    data_transition, load, state=None, stretch=1, switch=None):
    """Setup or hold deck for a rising or falling edge (sense) of the constrained pin, with the
    other pins at the levels of its side state; in an inverting state Q takes the complement.
    For the flatness checks, stretch lengthens the inactive clock phase and switch moves the
    first D switch of a hold deck from the lead."""
    clock_ramp, data_ramp = bench.full_ramp(clock_transition), bench.full_ramp(data_transition)
    # the two edges before the measured one only load the cell, so they are fast
    load_ramp = min(clock_ramp, bench.full_ramp(LOAD_TRANSITION))
    first, fall, rise, edge, stop = constraint_window(lead, estimate, clock_ramp, load_ramp,
                                                      stretch)
    switch = lead if switch is None else switch
    earliest = edge - (offset if kind == "setup" else switch) - data_ramp / 2
    if earliest < fall + load_ramp:
        raise CharacterisationError(
            f"{bench.cell} {kind} {pin} {sense}: D would switch {(fall + load_ramp - earliest) * 1e12:.2f} ps "
            f"before the clock's inactive level at an offset of {offset * 1e12:.2f} ps and a lead "
            f"of {lead * 1e12:.2f} ps")
    clock = wave(clock_points(bench, (first, fall, rise), clock_ramp,
                              (load_ramp, load_ramp, clock_ramp)))
    vdd = bench.vdd
    side = bench.side(dict(state.levels) if state else None, driven=(pin,))
    if kind == "setup":
        start, end = (0.0, vdd) if sense == "rise" else (vdd, 0.0)
        data = wave([(0.0, start)] + ramp(start, end, edge - offset, data_ramp))
        text = bench.fill("setup", pin=pin.lower(), sense=sense, clock_wave=clock,
                          data_wave=data, side=side, load=f"{load:.6g}",
                          stop=seconds(stop), **bench.constraint_settings())
        expect = 1 if sense == "rise" else -1
    elif kind == "hold":
        captured = 0.0 if sense == "rise" else vdd
        start = vdd - captured
        data = wave([(0.0, start)] + ramp(start, captured, edge - switch, data_ramp))
        back = wave([(0.0, 0.0)] + ramp(0.0, start - captured, edge + offset, data_ramp))
        text = bench.fill("hold", pin=pin.lower(), sense=sense, clock_wave=clock,
                          data_wave=data, return_wave=back, side=side,
                          load=f"{load:.6g}", stop=seconds(stop), **bench.constraint_settings())
        expect = -1 if sense == "rise" else 1
    else:
        raise CharacterisationError(f"unknown constraint kind {kind}")
    if state is not None and state.inverting:
        expect = -expect
    deck = Deck(text, stop, edge, expect, (f"v({bench.clock.lower()})", f"v({bench.output.lower()})"))
    deck.state = state
    return deck


def delay_estimate(clock_transition, load):
    """Upper bound of clock-to-Q at any corner, which times a delay deck."""
    return 1.5e-9 + 20e-9 * (load / 1e-12) + 0.5 * clock_transition


def delay_deck(bench, pin, clock_transition, load, data_transition=10e-12, levels=None):
    """Q rises at the second active edge and falls at the third; pin switches, and the other
    pins stand at levels."""
    clock_ramp, data_ramp = bench.full_ramp(clock_transition), bench.full_ramp(data_transition)
    estimate = delay_estimate(clock_transition, load)
    lead = 3 * (estimate + clock_ramp + data_ramp)
    half = lead + clock_ramp + data_ramp
    starts = [SETTLE + i * (half + clock_ramp) for i in range(5)]
    edges = (starts[2] + clock_ramp / 2, starts[4] + clock_ramp / 2)
    vdd = bench.vdd
    data = [(0.0, 0.0)] + ramp(0.0, vdd, edges[0] - lead, data_ramp)
    data += ramp(vdd, 0.0, edges[1] - lead, data_ramp)
    stop = edges[1] + 3 * estimate + clock_ramp
    text = bench.fill("clock_to_q", pin=pin.lower(), clock_wave=wave(clock_points(bench, starts, clock_ramp)),
                      data_wave=wave(data), side=bench.side(levels, driven=(pin,)),
                      load=f"{load:.6g}",
                      stop=seconds(stop))
    deck = Deck(text, stop, edges[0], 1, (f"v({bench.clock.lower()})", f"v({bench.output.lower()})"))
    deck.edges = edges
    return deck


def capacitance_deck(bench, pin, transition, others, window=2e-9):
    """Pin driven up then down, with a charge window for each transition."""
    ramp_time = bench.full_ramp(transition)
    vdd = bench.vdd
    rise = SETTLE + ramp_time / 2
    fall = rise + ramp_time + window
    points = [(0.0, 0.0)] + ramp(0.0, vdd, rise, ramp_time) + ramp(vdd, 0.0, fall, ramp_time)
    stop = fall + ramp_time / 2 + window
    text = bench.fill("capacitance", pin=pin.lower(), pin_wave=wave(points),
                      side=bench.side(others, driven=(pin,)), load="0.5f", stop=seconds(stop))
    deck = Deck(text, stop, rise, 0, (f"i(vpin)",))
    deck.windows = ((rise - ramp_time / 2, fall - ramp_time / 2),
                    (fall - ramp_time / 2, stop - window / 4))
    return deck


def odd_half_steps(span, step):
    """Whether a span lies within a femtosecond of an odd number of half steps."""
    halves = round(2 * span / step)
    return halves % 2 == 1 and abs(span - halves * step / 2) < 1e-15


def asynchronous_deck(bench, pin, kind, transition, load, clock_state,
                      clock_transition=LOAD_TRANSITION, levels=None):
    """One active clock edge loads the output, then the asynchronous pin is asserted with the
    clock pin at clock_state, its level; a second edge follows the first where that level is
    not the one the active edge leaves."""
    if kind not in ("clear", "preset") or clock_state not in ("low", "high"):
        raise CharacterisationError(f"unknown asynchronous arc {kind} with clock {clock_state}")
    clock_ramp, pin_ramp = bench.full_ramp(clock_transition), bench.full_ramp(transition)
    settle = 3 * delay_estimate(clock_transition, load) + clock_ramp
    after_edge = "high" if bench.edge == "rising" else "low"
    starts = [SETTLE] if clock_state == after_edge else [SETTLE, SETTLE + clock_ramp + settle]
    quiet = starts[-1] + clock_ramp + settle
    vdd = bench.vdd
    loaded = vdd if kind == "clear" else 0.0
    active_low = bench.static.get(pin, 1) == 1
    inactive, active = (vdd, 0.0) if active_low else (0.0, vdd)
    middle = quiet + pin_ramp / 2

    # past a quiet breakpoint ngspice takes 1.5 largest steps and then whole steps, so a span of an
    # odd number of half steps ends a rounding error short of its breakpoint, where ngspice stops
    # with "timestep too small"; such a pin ramp is run at the step that makes it whole steps,
    # rounded to the 0.1 fs the deck prints, and such a tail is lengthened by half a step
    step = bench.max_step
    if odd_half_steps(pin_ramp, step):
        step = round(pin_ramp / math.ceil(pin_ramp / step), 16)
    tail = 3 * delay_estimate(transition, load)
    if odd_half_steps(tail, step):
        tail += step / 2
    stop = middle + pin_ramp / 2 + tail
    text = bench.fill(
        "asynchronous", pin=pin, state=clock_state, data=bench.data_pin.lower(),
        step=seconds(step / 2), max_step=seconds(step),
        async_pin=pin.lower(), clock_wave=wave(clock_points(bench, starts, clock_ramp)),
        data_wave=wave([(0.0, loaded)]), async_wave=wave([(0.0, inactive)] + ramp(inactive, active, middle, pin_ramp)),
        side=bench.side(levels, driven=(pin, bench.data_pin)), load=f"{load:.6g}",
        stop=seconds(stop))
    deck = Deck(text, stop, middle, -1 if kind == "clear" else 1,
                (f"v({pin.lower()})", f"v({bench.output.lower()})"))
    deck.active_low = active_low
    return deck
