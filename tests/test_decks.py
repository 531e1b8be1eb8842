import re

import pytest

from twin_margin import CharacterisationError, decks, kits, tables
from twin_margin.search import CONSTRAINT_LOAD

PS = 1e-12
NS = 1e-9
PF = 1e-12
SCALE = {"p": 1e-12, "n": 1e-9, "f": 1e-15, "": 1.0}
CELLS = {"hd": "sky130_fd_sc_hd__dfxtp_1", "hdll": "sky130_fd_sc_hdll__dfrtp_4"}
# clock transition, data transition, offset: a positive and a negative offset, unequal ramps
STIMULI = [(0.01 * NS, 1.5 * NS, 123.4 * PS), (1.5 * NS, 0.5 * NS, -37.5 * PS),
           (0.5 * NS, 0.01 * NS, 0.0)]


@pytest.fixture(scope="module", params=sorted(CELLS))
def setting(request):
    kit = request.param
    bench, _ = tables.bench_for(kit, CELLS[kit], "tt_025C_1v80", "extracted")
    header = kits.header_attributes(kits.read_library(kits.kit(kit), "tt_025C_1v80", CELLS[kit]))
    return bench, header


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pnf]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def sources(text):
    """Each pwl source of a deck as a list of (time, volts), read from the deck text alone."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(v\w+)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", line, re.IGNORECASE)
        if match:
            values = match.group(2).split()
            found[match.group(1).lower()] = [(number(time), float(volts))
                                             for time, volts in zip(values[::2], values[1::2])]
    return found


def total(first, second):
    """The sum of two pwl sources in series, at every corner of either."""
    def at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1] if time > points[-1][0] else points[0][1]
    times = sorted({time for time, _ in first + second})
    return [(time, at(first, time) + at(second, time)) for time in times]


def crossings(points, level):
    """Times at which a pwl wave crosses a level, with the direction of each."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def last_edge(points, vdd, direction, lower, upper):
    """50 % time and lower-to-upper time of the last edge of a wave in a direction."""
    middle = [time for time, sense in crossings(points, vdd / 2) if sense == direction][-1]
    low = [time for time, sense in crossings(points, lower * vdd) if sense == direction][-1]
    high = [time for time, sense in crossings(points, upper * vdd) if sense == direction][-1]
    return middle, abs(high - low)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("clock_transition, data_transition, offset", STIMULI)
def test_offset_and_transitions_of_the_written_sources(setting, kind, sense, clock_transition,
                                                       data_transition, offset):
    bench, header = setting
    lead = 3 * (0.3 * NS + 2 * 1.5 * NS)
    deck = decks.constraint_deck(bench, kind, bench.data_pin, sense, offset, lead, 0.3 * NS,
                                 clock_transition, data_transition, CONSTRAINT_LOAD)
    waves = sources(deck.text)
    derate = header["slew_derate_from_library"]
    rising = (header["slew_lower_threshold_pct_rise"] / 100,
              header["slew_upper_threshold_pct_rise"] / 100)
    falling = (header["slew_lower_threshold_pct_fall"] / 100,
               header["slew_upper_threshold_pct_fall"] / 100)

    clock, clock_slew = last_edge(waves["vclk"], bench.vdd, 1, *rising)
    data_wave = waves["vdata"] if kind == "setup" else total(waves["vdata"], waves["vreturn"])
    direction = 1 if sense == "rise" else -1
    data, data_slew = last_edge(data_wave, bench.vdd, direction, *(rising if sense == "rise"
                                                                  else falling))

    measured = clock - data if kind == "setup" else data - clock
    assert measured == pytest.approx(offset, abs=0.01 * PS)
    assert clock_slew == pytest.approx(clock_transition * derate, rel=1e-6)
    assert data_slew == pytest.approx(data_transition * derate, rel=1e-6)
    assert deck.edge == pytest.approx(clock, abs=0.01 * PS)


def test_hold_data_settles_at_the_captured_level_a_lead_before_the_edge(setting):
    bench, _ = setting
    lead = 3 * NS
    deck = decks.constraint_deck(bench, "hold", bench.data_pin, "rise", 50 * PS, lead, 0.3 * NS,
                                 0.5 * NS, 0.5 * NS, CONSTRAINT_LOAD)
    waves = sources(deck.text)
    data = total(waves["vdata"], waves["vreturn"])

    falls = [time for time, sense in crossings(data, bench.vdd / 2) if sense < 0]
    rises = [time for time, sense in crossings(data, bench.vdd / 2) if sense > 0]
    assert len(falls) == 1 and len(rises) == 1
    assert deck.edge - falls[0] == pytest.approx(lead, abs=0.01 * PS)


def test_moved_first_switch_keeps_the_clock(setting):
    bench, _ = setting
    lead = 6 * NS
    nominal, moved = (decks.constraint_deck(bench, "hold", bench.data_pin, "rise", lead, lead,
                                            0.3 * NS, 0.5 * NS, 0.5 * NS, CONSTRAINT_LOAD,
                                            switch=switch)
                      for switch in (None, lead / 2))
    data = total(sources(moved.text)["vdata"], sources(moved.text)["vreturn"])

    falls = [time for time, sense in crossings(data, bench.vdd / 2) if sense < 0]
    assert moved.edge - falls[0] == pytest.approx(lead / 2, abs=0.01 * PS)
    assert clock_line(moved.text) == clock_line(nominal.text)


def test_hold_switches_cancel_at_minus_the_lead(setting):
    bench, _ = setting
    lead = 3 * NS
    deck = decks.constraint_deck(bench, "hold", bench.data_pin, "fall", -lead, lead, 0.3 * NS,
                                 0.5 * NS, 0.5 * NS, CONSTRAINT_LOAD)
    waves = sources(deck.text)

    levels = {round(volts, 9) for _, volts in total(waves["vdata"], waves["vreturn"])}
    assert levels == {0.0}


def clock_line(text):
    return next(line for line in text.splitlines() if line.lower().startswith("vclk"))


def test_every_run_of_a_lead_shares_one_clock(setting):
    bench, _ = setting
    lead, estimate = 3 * (0.5 * NS + 0.01 * NS / 0.6 + 1.5 * NS / 0.6), 0.5 * NS
    runs = [("setup", "rise", offset, data) for offset in (lead, lead / 2, 0.1 * NS, -0.2 * NS)
            for data in (0.01 * NS, 1.5 * NS)]
    runs += [("hold", "fall", offset, 0.255 * NS) for offset in (lead, -lead, 0.05 * NS)]

    lines = {clock_line(decks.constraint_deck(bench, kind, bench.data_pin, sense, offset, lead,
                                              estimate, 0.01 * NS, data, CONSTRAINT_LOAD).text)
             for kind, sense, offset, data in runs}

    assert len(lines) == 1


def inactive_phase(deck, vdd):
    """Time from the clock's last inactive edge to the measured edge, at 50 %."""
    edges = crossings(sources(deck.text)["vclk"], vdd / 2)
    falls = [time for time, sense in edges if sense < 0]
    return deck.edge - falls[-1]


@pytest.mark.parametrize("clock_transition", [0.01 * NS, 1.5 * NS])
def test_stretch_doubles_the_inactive_phase(setting, clock_transition):
    bench, _ = setting
    lead, estimate = 6 * NS, 0.5 * NS
    plain, stretched = (decks.constraint_deck(bench, "setup", bench.data_pin, "rise", lead, lead,
                                              estimate, clock_transition, 0.5 * NS,
                                              CONSTRAINT_LOAD, stretch=stretch)
                        for stretch in (1, 2))
    load_ramp = min(bench.full_ramp(clock_transition), bench.full_ramp(decks.LOAD_TRANSITION))
    between_ramps = 1.5 * lead

    # 50 % to 50 %: half the fast ramp, the phase between ramps, half the measured ramp
    extra = load_ramp / 2 + bench.full_ramp(clock_transition) / 2
    assert inactive_phase(plain, bench.vdd) == pytest.approx(between_ramps + extra, abs=0.01 * PS)
    assert inactive_phase(stretched, bench.vdd) == pytest.approx(2 * between_ramps + extra,
                                                                 abs=0.01 * PS)
    assert stretched.stop - stretched.edge == pytest.approx(plain.stop - plain.edge, abs=0.01 * PS)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("estimate, clock_transition, data_transition",
                         [(0.5 * NS, 0.01 * NS, 0.01 * NS), (0.2 * NS, 1.5 * NS, 1.5 * NS),
                          (1.5 * NS, 0.01 * NS, 1.5 * NS)])
def test_data_at_the_least_lead_starts_an_estimate_into_the_inactive_phase(
        setting, kind, estimate, clock_transition, data_transition):
    bench, _ = setting
    lead = 3 * (estimate + bench.full_ramp(clock_transition) + bench.full_ramp(data_transition))
    deck = decks.constraint_deck(bench, kind, bench.data_pin, "rise", lead, lead, estimate,
                                 clock_transition, data_transition, CONSTRAINT_LOAD)
    waves = sources(deck.text)

    # the fifth corner of the clock is where it reaches its inactive level before the edge
    (_, before), (inactive, level) = waves["vclk"][3:5]
    assert (before, level) == (bench.vdd, 0.0)
    data_start = [time for time, _ in waves["vdata"]][1]
    assert data_start - inactive >= estimate - 0.01 * PS


@pytest.mark.parametrize("kind, offset, fails", [("setup", 1.4, False), ("setup", 1.6, True),
                                                 ("hold", 1.6, False)])
def test_data_before_the_inactive_phase_is_refused(setting, kind, offset, fails):
    bench, _ = setting
    lead = 3 * NS
    make = lambda: decks.constraint_deck(bench, kind, bench.data_pin, "rise", offset * lead, lead,
                                         0.01 * NS, 0.01 * NS, 0.01 * NS, CONSTRAINT_LOAD)
    if fails:
        with pytest.raises(CharacterisationError, match="before the clock's inactive level"):
            make()
    else:
        make()


@pytest.mark.parametrize("transition, load", [(1.5 * NS, 0.01025 * PF), (1.5 * NS, 0.0767756 * PF),
                                              (0.01 * NS, 0.0005 * PF)])
@pytest.mark.parametrize("state", ["low", "high"])
def test_no_asynchronous_span_is_an_odd_number_of_half_steps(transition, load, state):
    bench, _ = tables.bench_for("hdll", CELLS["hdll"], "tt_025C_1v80", "extracted")
    deck = decks.asynchronous_deck(bench, "RESET_B", "clear", transition, load, state)
    tran = re.search(r"^\.tran\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*$", deck.text, re.MULTILINE)
    stop, step = number(tran.group(1)), number(tran.group(2))
    corners = {time for points in sources(deck.text).values() for time, _ in points}
    times = sorted(corners | {stop})

    # the preset of dfstp_2 at 1.5 ns stalled at the stop (10.25 fF) and at the ramp's end (76.8 fF)
    for start, end in zip(times, times[1:]):
        halves = 2 * (end - start) / step
        assert round(halves) % 2 == 0 or abs(halves - round(halves)) > 1e-3, (start, end, step)
