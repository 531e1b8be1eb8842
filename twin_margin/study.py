import time

from . import decks, tables, waveforms
from .ngspice import Simulator
from .search import CONSTRAINT_LOAD, FIRST_ESTIMATE

STEPS = (20e-12, 10e-12, 5e-12, 2.5e-12, 1.25e-12)
AGREEMENT = 0.001


def nominal(simulator, bench, kind, sense, clock_transition, data_transition, step):
    bench.max_step = step
    ramps = decks.full_ramp(clock_transition) + decks.full_ramp(data_transition)
    lead = 3 * (FIRST_ESTIMATE + ramps)
    deck = decks.constraint_deck(bench, kind, bench.data_pin, sense, lead, lead, FIRST_ESTIMATE,
                                 clock_transition, data_transition, CONSTRAINT_LOAD)
    started = time.time()
    data = simulator.run(deck.text, deck.vectors)
    elapsed = time.time() - started
    clock, output = (data[name] for name in deck.vectors)
    direction = 1 if bench.edge == "rising" else -1
    delay, _ = waveforms.delay(data["time"], clock, output, bench.vdd, direction, deck.expect,
                               deck.edge - decks.full_ramp(clock_transition))
    return delay, elapsed, deck.stop


def step_study(kit, cell, corner, transitions=(0.01e-9, 1.5e-9)):
    """Largest step at which clock-to-Q agrees with the result at half that step."""
    bench, _ = tables.bench_for(kit, cell, corner, "extracted")
    simulator = Simulator("study")
    rows = []
    for transition in transitions:
        for kind, sense in (("setup", "rise"), ("setup", "fall")):
            results = [nominal(simulator, bench, kind, sense, transition, transition, step)
                       for step in STEPS]
            for (step, (delay, elapsed, stop)), (_, (finer, _, _)) in zip(
                    zip(STEPS, results), zip(STEPS[1:], results[1:])):
                rows.append({"transition": transition, "sense": sense, "step": step,
                             "clock_to_q": delay, "half_step": finer,
                             "difference": abs(delay - finer) / finer, "seconds": elapsed,
                             "window": stop})
    largest = max((step for step in STEPS[:-1]
                   if all(row["difference"] <= AGREEMENT for row in rows if row["step"] <= step)),
                  default=None)
    return rows, largest
