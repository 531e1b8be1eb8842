import re
import subprocess

import pytest

from twin_margin import decks, tables
from twin_margin.ngspice import Simulator
from twin_margin.search import CONSTRAINT_LOAD, Arc, Search

CELL = "sky130_fd_sc_hd__dfxtp_1"
TT = "tt_025C_1v80"
TRANSITION = 0.01e-9
PS = 1e-12
ARCS = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESULT = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)


@pytest.fixture(scope="module")
def setting():
    return tables.bench_for("hd", CELL, TT, "extracted")


@pytest.fixture(scope="module")
def simulator():
    return Simulator("spice")


@pytest.fixture(scope="module")
def results(setting, simulator):
    bench, _ = setting
    found = {}
    for kind, sense in ARCS:
        search = Search(simulator, bench, Arc(kind, "D", sense), TRANSITION, TRANSITION)
        found[kind, sense] = search.run()
    return found


def constraint_deck(bench, kind, sense, result, offset):
    return decks.constraint_deck(bench, kind, "D", sense, offset, result.lead, result.estimate,
                                 TRANSITION, TRANSITION, CONSTRAINT_LOAD)


def tran_command(text):
    line = next(line for line in text.splitlines() if line.lower().startswith(".tran"))
    _, step, stop, start, max_step = line.split()
    return f"tran {step} {stop} {start} {max_step}"


def circuit_lines(text):
    return [line for line in text.splitlines()
            if line.strip() and not line.lower().startswith(".tran") and line.strip().lower() != ".end"]


def pwl_sources(text):
    sources = {}
    for line in text.splitlines():
        if "pwl(" in line:
            sources[line.split()[0].lower()] = " ".join(line[line.index("pwl(") + 4:line.rindex(")")].split())
    return sources


def batch_deck(runs):
    """Every run alters the pwl sources of the first deck's circuit, runs its own tran and measures."""
    first = circuit_lines(runs[0][1].text)
    control = []
    for label, deck, measures in runs:
        # same circuit apart from title and stimulus
        lines = circuit_lines(deck.text)
        fixed = [line for line in lines[1:] if "pwl(" not in line]
        assert fixed == [line for line in first[1:] if "pwl(" not in line], label

        # stimulus, transient, measures
        for name, values in pwl_sources(deck.text).items():
            control.append(f"alter @{name}[pwl] = [ {values} ]")
        control.append(tran_command(deck.text))
        for name, measure in measures.items():
            control.append(f"meas tran {label}_{name} {measure}")
            control.append(f"echo {label}_{name} = $&{label}_{name}")
        control.append("destroy all")
    return "\n".join(first + [".control"] + control + ["quit", ".endc", ".end"]) + "\n"


def run_batches(folder, named_runs):
    """Run each batch deck in its own ngspice, two at a time, and gather every echoed figure."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures = {}
    names = list(named_runs)
    for pair in (names[i:i + 2] for i in range(0, len(names), 2)):
        started = []
        for name in pair:
            (folder / f"{name}.sp").write_text(batch_deck(named_runs[name]))
            started.append(subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT))
        for name, process in zip(pair, started):
            output, _ = process.communicate(timeout=600)
            (folder / f"{name}.out").write_text(output)
            assert process.returncode == 0, output[-2000:]

            # echoed figures
            figures.update((key, float(value)) for key, value in RESULT.findall(output))
    return figures


def constraint_measures(bench, deck):
    half = f"{bench.vdd / 2:.6g}"
    output_edge = "rise" if deck.expect > 0 else "fall"
    return {
        "delay": f"trig v({bench.clock.lower()}) val={half} rise=last "
                 f"targ v({bench.output.lower()}) val={half} {output_edge}=last",
        "final": f"find v({bench.output.lower()}) at={deck.stop - 1 * PS:.6g}",
    }


OFFSETS = {
    "nominal": lambda result: result.lead,
    "pass_fail": lambda result: result.pass_fail,
    "before_pass_fail": lambda result: result.pass_fail - 1 * PS,
    "pushout": lambda result: result.pushout,
    "before_pushout": lambda result: result.pushout - 1 * PS,
    "after_pushout": lambda result: result.pushout + 1 * PS,
}


def capacitance_deck(bench, description, pin):
    others = {other: False for other, direction in description.pins.items()
              if direction == "input" and other != pin and other not in bench.static}
    return decks.capacitance_deck(bench, pin, tables.CAPACITANCE_TRANSITION, others)


@pytest.fixture(scope="module")
def batch(setting, results, tmp_path_factory):
    bench, description = setting

    # constraint runs per arc
    named_runs = {"setup": [], "hold": []}
    for (kind, sense), result in results.items():
        for name, offset in OFFSETS.items():
            deck = constraint_deck(bench, kind, sense, result, offset(result))
            named_runs[kind].append((f"{kind}_{sense}_{name}", deck, constraint_measures(bench, deck)))

    # capacitance runs per pin
    for pin in ("CLK", "D"):
        deck = capacitance_deck(bench, description, pin)
        (rise_start, rise_stop), (fall_start, fall_stop) = deck.windows
        named_runs[f"capacitance_{pin.lower()}"] = [(f"capacitance_{pin.lower()}", deck, {
            "rise": f"integ i(vpin) from={rise_start:.6g} to={rise_stop:.6g}",
            "fall": f"integ i(vpin) from={fall_start:.6g} to={fall_stop:.6g}",
        })]
    return run_batches(tmp_path_factory.mktemp("batch"), named_runs)


def transitioned(bench, batch, label, expect):
    final = batch[f"{label}_final"]
    delay = batch.get(f"{label}_delay")
    far = bench.vdd if expect > 0 else 0.0
    return delay is not None and delay > 0 and abs(final - far) <= 0.1 * bench.vdd


def expect_of(kind, sense):
    return 1 if (kind == "setup") == (sense == "rise") else -1


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_setup_offsets_are_ordered(results, sense):
    result = results["setup", sense]

    assert result.pass_fail > 0
    assert result.pushout > result.pass_fail
    assert result.gap > 0


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_hold_offsets_are_ordered(results, sense):
    result = results["hold", sense]

    assert result.pass_fail < result.pushout
    assert result.gap > 0


@pytest.mark.parametrize("kind, sense", ARCS)
def test_both_ends_simulated(results, kind, sense):
    result = results[kind, sense]
    ends = {offset: passed for offset, passed, _ in result.tried if abs(offset) == result.lead}

    assert ends == {-result.lead: False, result.lead: True}
    assert result.simulations <= 64


@pytest.mark.parametrize("kind, sense", ARCS)
def test_pass_fail_confirmed_by_batch(setting, results, batch, kind, sense):
    bench, _ = setting
    label = f"{kind}_{sense}"
    expect = expect_of(kind, sense)

    assert transitioned(bench, batch, f"{label}_nominal", expect)
    assert transitioned(bench, batch, f"{label}_pass_fail", expect)
    assert not transitioned(bench, batch, f"{label}_before_pass_fail", expect)


@pytest.mark.parametrize("kind, sense", ARCS)
def test_pushout_confirmed_by_batch(setting, results, batch, kind, sense):
    bench, _ = setting
    label = f"{kind}_{sense}"
    target = (1 + results[kind, sense].fraction) * batch[f"{label}_nominal_delay"]

    assert transitioned(bench, batch, f"{label}_pushout", expect_of(kind, sense))
    assert batch[f"{label}_pushout_delay"] == pytest.approx(target, rel=0.005)


@pytest.mark.parametrize("kind, sense", ARCS)
def test_gap_confirmed_by_batch(results, batch, kind, sense):
    result = results[kind, sense]
    label = f"{kind}_{sense}"
    target = (1 + result.fraction) * batch[f"{label}_nominal_delay"]
    before, after = batch[f"{label}_before_pushout_delay"], batch[f"{label}_after_pushout_delay"]

    assert before > target > after
    pushout = result.pushout - 1 * PS + 2 * PS * (before - target) / (before - after)
    assert pushout - result.pass_fail == pytest.approx(result.gap, abs=1 * PS)


@pytest.mark.parametrize("kind, sense", ARCS)
def test_clock_to_q_at_the_pushout_matches_batch(results, batch, kind, sense):
    result = results[kind, sense]
    label = f"{kind}_{sense}"

    assert batch[f"{label}_pushout_delay"] == pytest.approx(result.pushout_clock_to_q, rel=0.002)
    assert batch[f"{label}_nominal_delay"] == pytest.approx(result.nominal, rel=0.002)


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_pin_capacitance_matches_batch(setting, simulator, batch, pin):
    bench, description = setting

    found = tables.capacitance(simulator, bench, description, pins=[pin])["pins"][pin]

    label = f"capacitance_{pin.lower()}"
    assert found["rise"] == pytest.approx(-batch[f"{label}_rise"] / bench.vdd / tables.PF, rel=0.01)
    assert found["fall"] == pytest.approx(batch[f"{label}_fall"] / bench.vdd / tables.PF, rel=0.01)
    assert 0.5e-3 < found["rise"] < 10e-3
    assert 0.5e-3 < found["fall"] < 10e-3


def test_stalled_step_passes_at_a_step_shorter_by_a_thousandth(setting, simulator):
    from twin_margin.ngspice import RunFailed, split_deck
    bench, _ = setting
    kept = bench.constraint_step, bench.constraint_options
    bench.constraint_step, bench.constraint_options = 2.5 * PS, decks.OPTIONS
    try:
        # at a fixed 2.5 ps step, the return ramp of this hold deck starts 5562.5 steps after
        # the end of the first D ramp, and ngspice stops there with "timestep too small"
        deck = decks.constraint_deck(bench, "hold", "D", "fall", -393.75 * PS, 16.8e-9, 0.6e-9,
                                     1.5e-9, 1.5e-9, CONSTRAINT_LOAD)
    finally:
        bench.constraint_step, bench.constraint_options = kept
    circuit, step, stop, max_step = split_deck(deck.text)
    simulator.run(deck.text, deck.vectors)
    with pytest.raises(RunFailed, match="Timestep too small"):
        simulator.session.transient(step, stop, max_step, deck.vectors)
    retries = simulator.retries

    data = simulator.run(deck.text, deck.vectors)

    assert simulator.retries == retries + 1
    assert data["time"][-1] == pytest.approx(stop, abs=max_step)
