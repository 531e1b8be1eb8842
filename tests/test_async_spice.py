import re
import subprocess

import pytest

from twin_margin import decks, tables
from twin_margin.ngspice import Simulator, split_deck

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESULT = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
TRANSITION = 0.0531329e-9
LOAD = 0.00516502e-12
# the session and the batch run share the deck, so a coarser step than the tables' keeps the
# comparison and shortens the runs
STEP = 10e-12
THRESHOLDS = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
CELLS = {"clear": ("hd", "sky130_fd_sc_hd__dfrtp_4", "RESET_B"),
         "preset": ("hd", "sky130_fd_sc_hd__dfstp_2", "SET_B")}


@pytest.fixture(scope="module")
def simulator():
    return Simulator("test")


def batch(folder, deck, measures):
    """The same deck in a batch ngspice run, measured by .meas."""
    circuit, step, stop, max_step = split_deck(deck.text)
    control = [".control", f"tran {step:.6g} {stop:.6g} 0 {max_step:.6g}"]
    for name, measure in measures.items():
        control += [f"meas tran {name} {measure}", f"echo {name} = $&{name}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(circuit + control + ["quit", ".endc", ".end"]) + "\n")
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                               text=True, timeout=600)
    assert completed.returncode == 0, completed.stdout[-2000:]
    return {name: float(value) for name, value in RESULT.findall(completed.stdout)}


@pytest.mark.parametrize("kind", ["clear", "preset"])
@pytest.mark.parametrize("state", ["low", "high"])
def test_asynchronous_delay_matches_batch(simulator, tmp_path, kind, state):
    kit, cell, pin = CELLS[kind]
    bench, _ = tables.bench_for(kit, cell, "tt_025C_1v80", "extracted")
    bench.max_step = STEP
    deck = decks.asynchronous_deck(bench, pin, kind, TRANSITION, LOAD, state)
    retries = simulator.retries
    found = tables.async_figures(bench, deck, simulator.run(deck.text, deck.vectors), THRESHOLDS)

    half = f"{bench.vdd / 2:.6g}"
    low, high = f"{0.2 * bench.vdd:.6g}", f"{0.8 * bench.vdd:.6g}"
    sense = "fall" if kind == "clear" else "rise"
    measured = batch(tmp_path, deck, {
        "delay": f"trig v({pin.lower()}) val={half} fall=1 targ v(q) val={half} {sense}=last",
        "slew": (f"trig v(q) val={high} fall=last targ v(q) val={low} fall=last" if sense == "fall"
                 else f"trig v(q) val={low} rise=last targ v(q) val={high} rise=last")})

    # a retried run is simulated at another step, or with gear, than the batch run
    retried = f"{simulator.retries - retries} retries in the session"
    assert found[f"cell_{sense}"] == pytest.approx(measured["delay"], rel=0.002), retried
    assert found[f"{sense}_transition"] == pytest.approx(measured["slew"], rel=0.01), retried
    assert 20e-12 < found[f"cell_{sense}"] < 2e-9


@pytest.mark.parametrize("kind", ["clear", "preset"])
def test_asynchronous_pin_capacitance_matches_batch(simulator, tmp_path, kind):
    kit, cell, pin = CELLS[kind]
    bench, description = tables.bench_for(kit, cell, "tt_025C_1v80", "extracted")
    bench.max_step = STEP
    found = tables.capacitance(simulator, bench, description, pins=[pin])["pins"][pin]

    others = {other: False for other, direction in description.pins.items()
              if direction == "input" and other != pin and other not in bench.static}
    deck = decks.capacitance_deck(bench, pin, tables.CAPACITANCE_TRANSITION, others)
    (rise_start, rise_stop), (fall_start, fall_stop) = deck.windows
    measured = batch(tmp_path, deck, {
        "rise": f"integ i(vpin) from={rise_start:.9g} to={rise_stop:.9g}",
        "fall": f"integ i(vpin) from={fall_start:.9g} to={fall_stop:.9g}"})

    assert found["rise"] == pytest.approx(-measured["rise"] / bench.vdd / tables.PF, rel=0.01)
    assert found["fall"] == pytest.approx(measured["fall"] / bench.vdd / tables.PF, rel=0.01)
    assert 0.5e-3 < found["rise"] < 10e-3
