import logging

import numpy as np
import psutil
import pytest

from twin_margin import decks, tables, waveforms
from twin_margin.ngspice import RunFailed, Simulator, alterations, split_deck

CELL = "sky130_fd_sc_hd__dfxtp_1"
TT = "tt_025C_1v80"
LEAD = 1e-9
ESTIMATE = 0.3e-9
TRANSITION = 0.01e-9
LOAD = 0.5e-15
MB = 2 ** 20


@pytest.fixture(scope="module")
def bench():
    return tables.bench_for("hd", CELL, TT, "extracted")[0]


@pytest.fixture(scope="module")
def simulator():
    return Simulator("test")


def setup_deck(bench, offset, sense="rise"):
    return decks.constraint_deck(bench, "setup", "D", sense, offset, LEAD, ESTIMATE,
                                 TRANSITION, TRANSITION, LOAD)


def title(deck):
    return deck.text.splitlines()[0].lstrip("* ").strip()


def outcome(bench, deck, data):
    time = data["time"]
    clock, output = (data[name] for name in deck.vectors)
    edge = waveforms.edge_time(time, clock, bench.vdd, 1, deck.edge - 2 * TRANSITION)
    return edge, waveforms.transitioned(time, output, bench.vdd, deck.expect, edge)


def test_setup_at_the_lead_transitions(bench, simulator):
    deck = setup_deck(bench, LEAD)

    data = simulator.run(deck.text, deck.vectors)
    edge, passed = outcome(bench, deck, data)

    assert passed
    assert edge == pytest.approx(deck.edge, abs=1e-12)
    assert data["time"][-1] == pytest.approx(deck.stop, abs=bench.max_step)
    delay = waveforms.last_crossing(data["time"], data["v(q)"], bench.vdd / 2, 1, edge) - edge
    assert 0.1e-9 < delay < ESTIMATE * 2


def test_setup_at_minus_lead_is_a_valid_fail(bench, simulator):
    deck = setup_deck(bench, -LEAD)
    retries = simulator.retries

    data = simulator.run(deck.text, deck.vectors)
    edge, passed = outcome(bench, deck, data)

    assert not passed
    assert set(data) == {"time", "v(clk)", "v(q)"}
    assert len(data["time"]) == len(data["v(q)"]) > 10
    assert data["v(q)"][-1] < 0.1 * bench.vdd
    assert simulator.retries == retries


def test_altered_stimulus_gives_the_loaded_result(bench, simulator):
    passing, failing = setup_deck(bench, LEAD), setup_deck(bench, -LEAD)

    first = simulator.run(passing.text, passing.vectors)
    loads = simulator.loads
    simulator.run(failing.text, failing.vectors)
    again = simulator.run(passing.text, passing.vectors)

    assert simulator.loads == loads
    assert np.allclose(again["time"], first["time"], rtol=0, atol=1e-18)
    assert np.allclose(again["v(q)"], first["v(q)"], rtol=0, atol=1e-9)


def test_memory_flat_over_fifty_runs(bench, simulator):
    process = psutil.Process()
    offsets = [LEAD, -LEAD, LEAD / 2, 0.1e-9]
    loads = simulator.loads
    resident, plots = {}, {}

    for run in range(1, 51):
        deck = setup_deck(bench, offsets[run % len(offsets)])
        simulator.run(deck.text, deck.vectors)
        if run in (10, 50):
            resident[run] = process.memory_info().rss
            plots[run] = simulator.session.plots()

    assert simulator.loads <= loads + 1
    assert plots[50] == plots[10]
    assert resident[50] - resident[10] < 8 * MB


# small decks without the device models reload in milliseconds
DIVIDER = """* small divider
vin in 0 pwl(0 0 10p 1)
rtop in out 1k
rbottom out 0 1k
cout out 0 1f
.tran 1p 50p 0 1p
.end
"""
SOURCE_LOOP = DIVIDER.replace("* small divider", "* small source loop").replace(
    "rtop", "vloopa loop 0 1\nvloopb loop 0 2\nrtop")
UNKNOWN_MODEL = DIVIDER.replace("* small divider", "* small unknown model").replace(
    "rtop", "mbroken out in 0 0 nosuchmodel w=1 l=1\nrtop")


def test_small_divider_settles(simulator):
    data = simulator.run(DIVIDER, ("v(out)",))

    assert data["time"][-1] == pytest.approx(50e-12)
    assert data["v(out)"][-1] == pytest.approx(0.5, abs=1e-3)


def test_failed_run_is_retried_and_names_the_deck(simulator):
    retries = simulator.retries

    with pytest.raises(RunFailed, match="singular matrix") as error:
        simulator.run(SOURCE_LOOP, ("v(out)",))

    assert "deck 'small source loop' failed three times" in str(error.value)
    assert simulator.retries == retries + 1
    assert simulator.session.loaded is None


def test_retries_are_counted_and_logged_for_debugging_only(simulator, caplog):
    retries = simulator.retries

    with caplog.at_level(logging.DEBUG, logger="twin_margin.ngspice"):
        with pytest.raises(RunFailed):
            simulator.run(SOURCE_LOOP, ("v(out)",))

    assert simulator.retries == retries + 1
    assert [record.levelno for record in caplog.records] == [logging.DEBUG]
    assert "small source loop" in caplog.records[0].getMessage()


def test_run_after_a_failed_run_reloads(simulator):
    simulator.run(DIVIDER, ("v(out)",))
    with pytest.raises(RunFailed):
        simulator.run(SOURCE_LOOP, ("v(out)",))
    loads = simulator.loads

    data = simulator.run(DIVIDER, ("v(out)",))

    assert simulator.loads == loads + 1
    assert data["v(out)"][-1] == pytest.approx(0.5, abs=1e-3)


def test_deck_that_does_not_load_names_the_deck(simulator):
    with pytest.raises(RunFailed, match="modelname") as error:
        simulator.run(UNKNOWN_MODEL, ("v(out)",))

    assert "small unknown model" in str(error.value)


def test_previous_deck_runs_after_a_deck_that_does_not_load(simulator):
    simulator.run(DIVIDER, ("v(out)",))
    with pytest.raises(RunFailed):
        simulator.run(UNKNOWN_MODEL, ("v(out)",))
    retries = simulator.retries

    data = simulator.run(DIVIDER, ("v(out)",))

    assert data["v(out)"][-1] == pytest.approx(0.5, abs=1e-3)
    assert simulator.retries == retries


def test_memory_flat_over_fifty_reloads(simulator):
    other = DIVIDER.replace("* small divider", "* other small divider")
    process = psutil.Process()
    loads = simulator.loads
    resident = {}

    for run in range(1, 51):
        simulator.run(other if run % 2 else DIVIDER, ("v(out)",))
        if run in (10, 50):
            resident[run] = process.memory_info().rss

    assert simulator.loads == loads + 50
    assert resident[50] - resident[10] < 8 * MB


OLD = [
    "* twin-margin setup, one D switch: cell d rise at tt_025C_1v80",
    ".temp 25",
    "vpwr vpwr 0 1.8",
    "vclk clk 0 pwl(0.0000p 0 50.0000p 0 66.6667p 1.8)",
    "vdata d 0 pwl(0.0000p 0 1300.0000p 0 1316.6667p 1.8)",
    "xdut clk d 0 0 vpwr vpwr q cell",
    "cload q 0 5e-16",
]


def changed(index, line):
    new = list(OLD)
    new[index] = line
    return new


def test_same_circuit_needs_no_command():
    assert alterations(OLD, list(OLD)) == []


def test_pwl_change_is_an_alter_both_ways():
    new = changed(4, "vdata d 0 pwl(0.0000p 0 900.0000p   0 916.6667p 1.8)")

    assert alterations(OLD, new) == ["alter @vdata[pwl] = [ 0.0000p 0 900.0000p 0 916.6667p 1.8 ]"]
    assert alterations(new, OLD) == ["alter @vdata[pwl] = [ 0.0000p 0 1300.0000p 0 1316.6667p 1.8 ]"]


def test_capacitor_change_is_an_alter_both_ways():
    new = changed(6, "cload q 0 1.2e-15")

    assert alterations(OLD, new) == ["alter cload = 1.2e-15"]
    assert alterations(new, OLD) == ["alter cload = 5e-16"]


def test_held_level_change_is_an_alter_both_ways():
    old = OLD + ["vside_scd scd 0 0"]
    new = OLD + ["vside_scd scd 0 1.8"]

    assert alterations(old, new) == ["alter vside_scd = 1.8"]
    assert alterations(new, old) == ["alter vside_scd = 0"]


def test_held_pin_that_changes_its_node_reloads():
    assert alterations(OLD + ["vside_scd scd 0 0"], OLD + ["vside_scd d 0 0"]) is None


def test_scan_state_switched_by_alter_gives_the_loaded_result():
    scan = tables.bench_for("hd", "sky130_fd_sc_hd__sdfrtp_1", TT, "extracted")
    bench, description = scan
    first, second = description.pin_states("SCE")
    simulator = Simulator("scan")
    decks_of = [decks.constraint_deck(bench, "setup", "SCE", "rise", LEAD, LEAD, ESTIMATE,
                                      TRANSITION, TRANSITION, LOAD, state)
                for state in (first, second)]
    fresh = simulator.run(decks_of[1].text, decks_of[1].vectors)
    simulator.run(decks_of[0].text, decks_of[0].vectors)
    loads = simulator.loads
    again = simulator.run(decks_of[1].text, decks_of[1].vectors)

    assert simulator.loads == loads
    assert np.allclose(again["v(q)"], fresh["v(q)"], rtol=0, atol=1e-9)
    # the inverting state captures the complement: Q falls where the other state rises
    assert (decks_of[0].expect, decks_of[1].expect) == (1, -1)
    assert fresh["v(q)"][-1] < 0.1 * bench.vdd


def test_several_changes_keep_the_line_order():
    new = changed(6, "cload q 0 1.2e-15")
    new[3] = "vclk clk 0 pwl(0.0000p 0 70.0000p 0 86.6667p 1.8)"

    assert alterations(OLD, new) == ["alter @vclk[pwl] = [ 0.0000p 0 70.0000p 0 86.6667p 1.8 ]",
                                     "alter cload = 1.2e-15"]


@pytest.mark.parametrize("index, line", [
    (0, "* twin-margin setup, one D switch: cell d fall at tt_025C_1v80"),
    (1, ".temp -55"),
    (2, "vpwr vpwr 0 1.6"),
    (4, "vdata d2 0 pwl(0.0000p 0 900.0000p 0 916.6667p 1.8)"),
    (4, "vdata d 0 1.8"),
    (5, "xdut clk d 0 0 vpwr vpwr qn cell"),
    (6, "cload qn 0 5e-16"),
])
def test_any_other_change_reloads_both_ways(index, line):
    new = changed(index, line)

    assert alterations(OLD, new) is None
    assert alterations(new, OLD) is None


def test_added_line_reloads_both_ways():
    new = OLD + ["vside_d d 0 0"]

    assert alterations(OLD, new) is None
    assert alterations(new, OLD) is None


def test_real_decks_alter_only_the_stimulus(bench):
    passing, failing = split_deck(setup_deck(bench, LEAD).text)[0], split_deck(setup_deck(bench, -LEAD).text)[0]
    hold = decks.constraint_deck(bench, "hold", "D", "rise", LEAD, LEAD, ESTIMATE, TRANSITION,
                                 TRANSITION, LOAD)

    commands = alterations(passing, failing)

    # both offsets of one lead run on one clock
    assert [command.split()[1] for command in commands] == ["@vdata[pwl]"]
    stretched = decks.constraint_deck(bench, "setup", "D", "rise", LEAD, LEAD, ESTIMATE,
                                      TRANSITION, TRANSITION, LOAD, stretch=2)
    assert [command.split()[1] for command in alterations(passing, split_deck(stretched.text)[0])] \
        == ["@vclk[pwl]", "@vdata[pwl]"]
    assert alterations(passing, split_deck(hold.text)[0]) is None
    assert alterations(passing, split_deck(setup_deck(bench, LEAD, "fall").text)[0]) is None
