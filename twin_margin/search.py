import logging
import math
from dataclasses import dataclass, field

from . import CharacterisationError
from . import decks
from . import ngspice
from . import waveforms

log = logging.getLogger(__name__)

LIMIT = 64
RESOLUTION = 0.5e-12
PUSHOUT = 0.05
PUSHOUT_STEP = 0.2e-12
PUSHOUT_TOLERANCE = 0.0005
FLATNESS = 0.001
LEAD_DOUBLINGS = 2
ESTIMATE_DOUBLINGS = 2
CONSTRAINT_LOAD = 0.5e-15
FIRST_ESTIMATE = 0.6e-9
WARM_WIDTH = 100e-12


class SearchFailed(CharacterisationError):
    pass


@dataclass
class Arc:
    kind: str
    pin: str
    sense: str
    state: object = None

    @property
    def name(self):
        return f"{self.kind}_{self.pin}_{self.sense}"


@dataclass
class Outcome:
    offset: float
    passed: bool
    clock_to_q: float | None
    stretch: float = 1
    switch: float | None = None


@dataclass
class Result:
    arc: str
    clock_transition: float
    data_transition: float
    lead: float
    estimate: float
    nominal: float
    pass_fail: float
    pushout: float
    pushout_clock_to_q: float
    fraction: float
    simulations: int
    tried: list = field(default_factory=list)
    kit_fraction: float | None = None
    kit_pushout: float | None = None
    kit_pushout_clock_to_q: float | None = None

    @property
    def gap(self):
        return self.pushout - self.pass_fail

    @property
    def growth(self):
        return self.pushout_clock_to_q / self.nominal - 1


@dataclass
class Nominal:
    """Clock-to-Q of a row with D settled, shared by every search of that clock transition."""
    lead: float
    estimate: float
    clock_to_q: float


class Search:
    """Pass-fail and pushout offsets of one arc at one grid point."""

    def __init__(self, simulator, bench, arc, clock_transition, data_transition,
                 fraction=PUSHOUT, load=CONSTRAINT_LOAD, estimate=FIRST_ESTIMATE,
                 resolution=RESOLUTION, pushout_step=PUSHOUT_STEP,
                 pushout_tolerance=PUSHOUT_TOLERANCE, kit_fraction=None):
        self.simulator = simulator
        self.bench = bench
        self.arc = arc
        self.clock_transition = clock_transition
        self.data_transition = data_transition
        self.fraction = fraction
        self.kit_fraction = kit_fraction
        self.load = load
        self.estimate = estimate
        self.resolution = resolution
        self.pushout_step = pushout_step
        self.pushout_tolerance = pushout_tolerance
        self.lead = None
        self.tried = []
        self.successes = []
        self.count = 0
        self.started = False

    def label(self):
        state = f" ({self.arc.state.name})" if self.arc.state and self.arc.state.levels else ""
        return (f"{self.bench.cell} {self.arc.name}{state} at {self.bench.corner.name}, "
                f"clock {self.clock_transition * 1e9:g} ns, data {self.data_transition * 1e9:g} ns")

    def fail(self, reason):
        offsets = ", ".join(f"{o.offset * 1e12:.2f}" for o in self.tried)
        raise SearchFailed(f"{self.label()}: {reason}; offsets tried (ps): {offsets}")

    def simulate(self, offset, stretch=1, switch=None):
        if self.count >= LIMIT:
            self.fail(f"no result within {LIMIT} simulations")
        deck = decks.constraint_deck(
            self.bench, self.arc.kind, self.arc.pin, self.arc.sense, offset, self.lead,
            self.estimate, self.clock_transition, self.data_transition, self.load,
            self.arc.state, stretch, switch)
        figures = ngspice.measure(self.simulator, deck.text, deck.vectors,
                                  lambda data: self.judge(deck, data))
        if not figures["started"]:
            self.fail(f"the output was not at its starting rail before the edge at {offset * 1e12:.2f} ps")
        passed, delay = figures["passed"], figures["clock_to_q"]
        self.count += 1
        outcome = Outcome(offset, passed, delay, stretch, switch)
        self.tried.append(outcome)
        # a run on a stretched clock or a moved first switch is no point of the search
        if passed and stretch == 1 and switch is None:
            self.successes.append(outcome)
        return outcome

    def judge(self, deck, data):
        clock, output = deck.vectors
        time = data["time"]
        vdd = self.bench.vdd
        clock_direction = 1 if self.bench.edge == "rising" else -1
        edge = waveforms.edge_time(time, data[clock], vdd, clock_direction,
                                   deck.edge - self.bench.full_ramp(self.clock_transition))
        start = waveforms._check(time, data[output])[1][time < edge]
        started = bool(start.size) and abs(start[-1] - (vdd if deck.expect < 0 else 0.0)) <= 0.1 * vdd
        passed = waveforms.transitioned(time, data[output], vdd, deck.expect, edge)
        delay = None
        if passed:
            delay = waveforms.last_crossing(time, data[output], vdd / 2, deck.expect, edge) - edge
        return {"started": bool(started), "passed": bool(passed),
                "clock_to_q": None if delay is None else float(delay)}

    def reference(self):
        return self.successes[0].clock_to_q

    def share(self, nominal):
        """Take a row's nominal run as this point's own."""
        self.lead, self.estimate = nominal.lead, nominal.estimate
        self.successes = [Outcome(nominal.lead, True, nominal.clock_to_q)]
        return nominal.clock_to_q

    def start(self, nominal=None):
        """The point's nominal, shared or its own, taken once."""
        if not self.started:
            self.started = True
            if nominal is None:
                self.nominal()
            else:
                self.share(nominal)
        return self.reference()

    def nominal(self):
        """Clock-to-Q with D a lead ahead, the lead doubled until neither D at L/2 nor a doubled
        inactive phase moves it."""
        ramps = self.bench.full_ramp(self.clock_transition) + self.bench.full_ramp(self.data_transition)
        self.lead = 3 * (self.estimate + ramps)
        first = self.simulate(self.lead)

        # the window after the edge is three estimates long, so an output slower than that
        # (hdll at ss_n40C_1v44 on the discrete models) is looked for again in a longer one
        for _ in range(ESTIMATE_DOUBLINGS):
            if first.passed:
                break
            self.estimate *= 2
            self.lead = 3 * (self.estimate + ramps)
            self.successes.clear()
            first = self.simulate(self.lead)
        if not first.passed:
            self.fail("the output did not transition at the lead")
        if abs(first.clock_to_q - self.estimate) > 0.25 * self.estimate:
            self.estimate = first.clock_to_q
            self.lead = 3 * (self.estimate + ramps)
            self.successes.clear()
            first = self.simulate(self.lead)
            if not first.passed:
                self.fail("the output did not transition at the lead")

        # the searches share the nominal's clock, so both D's lead and that clock's inactive
        # phase must leave clock-to-Q still; in a hold deck the lead is the first D switch
        def flat(run):
            return run.passed and abs(run.clock_to_q - first.clock_to_q) <= FLATNESS * first.clock_to_q

        checks = [(lambda: self.simulate(self.lead / 2), "at L/2")]
        if self.arc.kind == "hold":
            checks.append((lambda: self.simulate(self.lead, switch=self.lead / 2),
                           "with D first switched at L/2"))
        checks.append((lambda: self.simulate(self.lead, stretch=2), "on the doubled inactive phase"))
        for _ in range(LEAD_DOUBLINGS + 1):
            made = []
            for check, name in checks:
                made.append((check(), name))
                if not flat(made[-1][0]):
                    break
            else:
                return first.clock_to_q
            if self.lead >= 3 * (self.estimate + ramps) * 2 ** LEAD_DOUBLINGS:
                break
            self.lead *= 2
            self.successes.clear()
            first = self.simulate(self.lead)
            if not first.passed:
                self.fail("the output did not transition at the doubled lead")
        figures = [f"{first.clock_to_q * 1e12:.3f} ps at L"]
        for run, name in made:
            figures.append(f"{run.clock_to_q * 1e12:.3f} ps {name}" if run.passed
                           else f"no transition {name}")
        self.fail(f"clock-to-Q is not flat in the lead ({', '.join(figures)})")

    def pass_fail(self, prediction=None, width=WARM_WIDTH):
        """Bisection between a failing and a passing offset, both simulated, to the resolution."""
        lead = self.lead
        low, high = None, None
        if prediction is None or not -lead < prediction < lead:
            low, high = self.simulate(-lead), self.successes[0]
            if low.passed:
                self.fail("the failing end -L passes")
        while low is None or high is None:
            if low is None:
                probe = self.simulate(max(prediction - width, -lead))
                if not probe.passed:
                    low = probe
                elif probe.offset <= -lead:
                    self.fail("the failing end -L passes")
                else:
                    high = probe
            if high is None or (low is None and high.offset >= prediction):
                probe = self.successes[0] if prediction + width >= lead else self.simulate(prediction + width)
                if probe.passed:
                    high = probe if high is None or probe.offset < high.offset else high
                elif low is None or probe.offset > low.offset:
                    low = probe
            width *= 4
        if low.offset >= high.offset:
            self.fail(f"the pass set is not one interval (fails at {low.offset * 1e12:.2f} ps, "
                      f"passes at {high.offset * 1e12:.2f} ps)")
        while high.offset - low.offset > self.resolution:
            middle = self.simulate((low.offset + high.offset) / 2)
            if middle.passed:
                high = middle
            else:
                low = middle
        return high

    def bracket(self, edge, target):
        """Tightest pair of runs between the pass-fail offset and L either side of the target."""
        inside = [edge] + [o for o in self.successes if edge.offset <= o.offset <= self.lead]
        near = max((o for o in inside if o.clock_to_q > target), key=lambda o: o.offset)
        far = min((o for o in inside if o.clock_to_q <= target and o.offset > near.offset),
                  key=lambda o: o.offset)
        return near, far

    def warm_pushout(self, edge, target, prediction, width):
        """Runs either side of a predicted pushout offset, moved out fourfold until they bracket it."""
        near, far = self.bracket(edge, target)
        while True:
            lower, upper = prediction - width, prediction + width
            for offset, wanted in ((lower, near.offset < lower), (upper, far.offset > upper)):
                if wanted and edge.offset < offset < self.lead and not self.simulate(offset).passed:
                    self.fail(f"the output failed at {offset * 1e12:.2f} ps inside the pushout bracket")
            near, far = self.bracket(edge, target)
            if (near.offset >= lower or lower <= edge.offset) and \
                    (far.offset <= upper or upper >= self.lead):
                return
            width *= 4

    def pushout(self, edge, prediction=None, width=None, fraction=None):
        """Offset at which clock-to-Q is (1 + f) times the reference, by false position."""
        target = (1 + (self.fraction if fraction is None else fraction)) * self.reference()
        if edge.clock_to_q <= target:
            self.fail(f"clock-to-Q at the pass-fail offset ({edge.clock_to_q * 1e12:.2f} ps) "
                      f"is within the pushout target ({target * 1e12:.2f} ps)")
        if self.successes[0].clock_to_q > target:
            self.fail("clock-to-Q at the lead exceeds the pushout target")
        if prediction is not None:
            self.warm_pushout(edge, target, prediction, width)

        # tightest bracket among the runs already made between the pass-fail offset and L
        near, far = self.bracket(edge, target)
        moved, repeats = None, 0
        while far.offset - near.offset > self.pushout_step:
            span = far.offset - near.offset
            if repeats >= 2:
                guess = near.offset + span / 2
                repeats = 0
            else:
                slope = (far.clock_to_q - near.clock_to_q) / span
                guess = near.offset + (target - near.clock_to_q) / slope
                guess = min(max(guess, near.offset + 0.05 * span), far.offset - 0.05 * span)
            probe = self.simulate(guess)
            if not probe.passed:
                self.fail(f"the output failed at {guess * 1e12:.2f} ps inside the pushout bracket")
            if abs(probe.clock_to_q - target) <= self.pushout_tolerance * target:
                return probe
            side = "near" if probe.clock_to_q > target else "far"
            if side == "near":
                near = probe
            else:
                far = probe
            repeats = repeats + 1 if side == moved else 1
            moved = side
        return far

    def run(self, prediction=None, width=WARM_WIDTH, pushout_prediction=None, pushout_width=None):
        self.start()
        edge = self.pass_fail(prediction, width)
        pushed = self.pushout(edge, pushout_prediction, pushout_width or width)
        return self.kit_criterion(self.result(edge.offset, pushed), edge)

    def confirm(self, pass_fail, pushout, width):
        """Pushout searched again around a known offset, which stands when it meets the target."""
        self.start()
        target = (1 + self.fraction) * self.reference()
        if self.successes[0].clock_to_q > target:
            self.fail("clock-to-Q at the lead exceeds the pushout target")
        if pass_fail < pushout < self.lead:
            known = self.simulate(pushout)
            if not known.passed:
                self.fail(f"the output failed at the known pushout offset {pushout * 1e12:.2f} ps")
            if abs(known.clock_to_q - target) <= self.pushout_tolerance * target:
                return self.kit_criterion(self.result(pass_fail, known))
        bound = Outcome(pass_fail, True, math.inf)
        self.warm_pushout(bound, target, pushout, width)
        near, _ = self.bracket(bound, target)
        if near is bound:
            near = self.simulate(pass_fail)
            if not near.passed:
                self.fail(f"the output did not transition at the given pass-fail offset "
                          f"{pass_fail * 1e12:.2f} ps")
        return self.kit_criterion(self.result(pass_fail, self.pushout(near)), near)

    def kit_criterion(self, result, edge=None):
        """The pushout at the kit's own fraction as well, from the runs of the same search."""
        if self.kit_fraction is None:
            return result
        if edge is None or edge.offset != result.pass_fail:
            edge = next((o for o in self.successes if o.offset == result.pass_fail), None)
        if edge is None:
            edge = self.simulate(result.pass_fail)
            if not edge.passed:
                self.fail(f"the output did not transition at the pass-fail offset "
                          f"{result.pass_fail * 1e12:.2f} ps")
        pushed = self.pushout(edge, fraction=self.kit_fraction)
        result.kit_fraction = self.kit_fraction
        result.kit_pushout = pushed.offset
        result.kit_pushout_clock_to_q = pushed.clock_to_q
        result.simulations = self.count
        result.tried = [(o.offset, o.passed, o.clock_to_q) for o in self.tried]
        return result

    def result(self, pass_fail, pushed):
        result = Result(
            arc=self.arc.name, clock_transition=self.clock_transition,
            data_transition=self.data_transition, lead=self.lead,
            estimate=self.estimate, nominal=self.reference(),
            pass_fail=pass_fail, pushout=pushed.offset,
            pushout_clock_to_q=pushed.clock_to_q, fraction=self.fraction,
            simulations=self.count,
            tried=[(o.offset, o.passed, o.clock_to_q) for o in self.tried])
        log.info("%s: pass-fail %.2f ps, pushout %.2f ps, %d runs", self.label(),
                 result.pass_fail * 1e12, result.pushout * 1e12, result.simulations)
        return result


def row_nominal(simulator, bench, arc, clock_transition, data_transition, estimate=FIRST_ESTIMATE,
                fraction=PUSHOUT):
    """Nominal run of a row at its longest data transition, or None when its lead is not flat,
    in which case every point of the row runs its own."""
    search = Search(simulator, bench, arc, clock_transition, data_transition, fraction=fraction,
                    estimate=estimate)
    try:
        clock_to_q = search.nominal()
    except SearchFailed as error:
        log.info("%s; each point of the row runs its own nominal", error)
        return None
    return Nominal(search.lead, search.estimate, clock_to_q)
