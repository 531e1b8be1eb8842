import numpy as np
import pytest

from twin_margin import waveforms
from twin_margin.waveforms import MeasureError

VDD = 1.8
PS = 1e-12
NS = 1e-9


def ramp(start_level, end_level, start, stop, end=2 * NS):
    time = np.array([0.0, start, stop, end])
    values = np.array([start_level, start_level, end_level, end_level])
    return time, values


def clock_edge(middle, full=20 * PS, end=2 * NS):
    return ramp(0.0, VDD, middle - full / 2, middle + full / 2, end)


def test_crossing_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.4, 1.2, 1.8])

    assert waveforms.crossings(time, values, 0.9, 1) == pytest.approx([1.625 * NS])
    assert waveforms.crossings(time, values, 0.9, -1) == []


def test_falling_crossing_interpolated():
    time = np.array([0.0, 1.0, 2.0]) * NS
    values = np.array([1.8, 1.5, 0.3])

    assert waveforms.crossings(time, values, 0.9, -1) == pytest.approx([1.5 * NS])


def test_crossings_before_a_time_are_dropped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    values = np.array([0.0, 1.8, 0.0, 1.8, 1.8])

    assert waveforms.crossings(time, values, 0.9, 1) == pytest.approx([0.5 * NS, 2.5 * NS])
    assert waveforms.crossings(time, values, 0.9, 1, after=1 * NS) == pytest.approx([2.5 * NS])


def test_direction_other_than_one_fails():
    time, values = ramp(0.0, VDD, 1 * NS, 1.1 * NS)

    with pytest.raises(MeasureError, match="direction"):
        waveforms.crossings(time, values, 0.9, 0)


@pytest.mark.parametrize("final, expected", [(0.899, False), (0.901, True)])
def test_rising_output_final_level(final, expected):
    time, values = ramp(0.0, final * VDD, 1 * NS, 1.1 * NS)

    assert waveforms.transitioned(time, values, VDD, 1, after=0.5 * NS) == expected


@pytest.mark.parametrize("final, expected", [(0.101, False), (0.099, True)])
def test_falling_output_final_level(final, expected):
    time, values = ramp(VDD, final * VDD, 1 * NS, 1.1 * NS)

    assert waveforms.transitioned(time, values, VDD, -1, after=0.5 * NS) == expected


@pytest.mark.parametrize("direction, start_level", [(1, 0.0), (-1, VDD)])
def test_output_that_switched_before_the_edge_did_not_transition(direction, start_level):
    time, values = ramp(start_level, VDD - start_level, 0.3 * NS, 0.4 * NS)

    assert not waveforms.transitioned(time, values, VDD, direction, after=1 * NS)
    assert waveforms.transitioned(time, values, VDD, direction, after=0.2 * NS)


def test_output_that_stays_put_did_not_transition():
    time = np.array([0.0, 1.0, 2.0]) * NS

    assert not waveforms.transitioned(time, np.zeros(3), VDD, 1, after=0.5 * NS)
    assert not waveforms.transitioned(time, np.full(3, VDD), VDD, -1, after=0.5 * NS)


def glitch_then_edge():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 2.0]) * NS
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, VDD, VDD])
    return time, values


def edge_then_dip():
    time = np.array([0.0, 1.0, 1.1, 1.3, 1.4, 1.5, 1.6, 2.0]) * NS
    values = np.array([0.0, 0.0, VDD, VDD, 0.3, 0.3, VDD, VDD])
    return time, values


@pytest.mark.parametrize("output, last", [(glitch_then_edge, 1.55), (edge_then_dip, 1.54)])
def test_delay_takes_the_last_output_crossing(output, last):
    clock = clock_edge(0.9 * NS)
    time, values = output()
    grid = np.union1d(clock[0], time)
    trigger = np.interp(grid, *clock)
    target = np.interp(grid, time, values)

    delay, start = waveforms.delay(grid, trigger, target, VDD, 1, 1)

    assert start == pytest.approx(0.9 * NS)
    assert delay == pytest.approx((last - 0.9) * NS)


def test_delay_ignores_output_crossings_before_the_trigger():
    time = np.array([0.0, 0.2, 0.3, 0.89, 0.91, 1.2, 1.3, 2.0]) * NS
    trigger = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, VDD])
    target = np.array([VDD, VDD, 0.0, 0.0, 0.0, 0.0, VDD, VDD])

    delay, _ = waveforms.delay(time, trigger, target, VDD, 1, 1)
    assert delay == pytest.approx(0.35 * NS)

    with pytest.raises(MeasureError, match="did not cross"):
        waveforms.delay(time, trigger, target, VDD, 1, -1)


def test_delay_without_a_clock_edge_fails():
    time = np.array([0.0, 1.0, 2.0]) * NS

    with pytest.raises(MeasureError, match="clock edge is missing"):
        waveforms.delay(time, np.zeros(3), np.array([0.0, VDD, VDD]), VDD, 1, 1)


@pytest.mark.parametrize("direction", [1, -1])
def test_transition_of_a_straight_ramp(direction):
    start_level = 0.0 if direction > 0 else VDD
    time, values = ramp(start_level, VDD - start_level, 1 * NS, 1.1 * NS)

    assert waveforms.transition(time, values, VDD, direction, 0.5 * NS) == pytest.approx(60 * PS)
    assert waveforms.transition(time, values, VDD, direction, 0.5 * NS, 0.1, 0.9) == \
        pytest.approx(80 * PS)


def test_transition_takes_the_last_edge():
    time = np.array([0.0, 0.5, 0.6, 0.8, 0.9, 1.0, 1.2, 2.0]) * NS
    values = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD])

    assert waveforms.transition(time, values, VDD, 1, 0.2 * NS) == pytest.approx(120 * PS)


def test_transition_short_of_a_threshold_fails():
    time, values = ramp(0.0, 0.7 * VDD, 1 * NS, 1.1 * NS)

    with pytest.raises(MeasureError, match="slew thresholds"):
        waveforms.transition(time, values, VDD, 1, 0.5 * NS)


def test_charge_of_a_constant_current():
    time = np.linspace(0.0, 1 * NS, 11)
    current = np.full(11, 2e-3)

    assert waveforms.charge(time, current, 0.2 * NS, 0.7 * NS) == pytest.approx(1e-12)
    assert waveforms.charge(time, current, 0.23 * NS, 0.37 * NS) == pytest.approx(0.28e-12)


def test_charge_of_a_triangular_current():
    time = np.array([0.0, 0.5, 1.0]) * NS
    current = np.array([0.0, 1e-3, 0.0])

    assert waveforms.charge(time, current, 0.0, 1 * NS) == pytest.approx(0.5e-12)
    assert waveforms.charge(time, current, 0.25 * NS, 0.75 * NS) == pytest.approx(0.375e-12)
    assert waveforms.charge(time, -current, 0.25 * NS, 0.5 * NS) == pytest.approx(-0.1875e-12)


@pytest.mark.parametrize("start, stop", [(-0.1 * NS, 0.5 * NS), (0.5 * NS, 1.1 * NS),
                                         (0.6 * NS, 0.4 * NS), (0.5 * NS, 0.5 * NS)])
def test_charge_window_outside_the_run_fails(start, stop):
    time = np.linspace(0.0, 1 * NS, 11)

    with pytest.raises(MeasureError, match="charge window"):
        waveforms.charge(time, np.ones(11), start, stop)


def nan_value():
    return np.array([0.0, 1.0, 2.0]) * NS, np.array([0.0, np.nan, VDD])


def infinite_time():
    return np.array([0.0, 1.0, np.inf]) * NS, np.array([0.0, 0.9, VDD])


def repeated_time():
    return np.array([0.0, 1.0, 1.0, 2.0]) * NS, np.array([0.0, 0.9, 1.0, VDD])


def time_going_back():
    return np.array([0.0, 1.0, 0.5, 2.0]) * NS, np.array([0.0, 0.9, 1.0, VDD])


def length_mismatch():
    return np.array([0.0, 1.0, 2.0]) * NS, np.array([0.0, VDD])


def empty():
    return np.array([]), np.array([])


def one_sample():
    return np.array([0.0]), np.array([VDD])


GARBLED = [(nan_value, "not finite"), (infinite_time, "not finite"),
           (repeated_time, "not increasing"), (time_going_back, "not increasing"),
           (length_mismatch, "mismatched"), (empty, "no samples"), (one_sample, "no samples")]

MEASURES = {
    "crossings": lambda time, values: waveforms.crossings(time, values, 0.9, 1),
    "transitioned": lambda time, values: waveforms.transitioned(time, values, VDD, 1, 0.0),
    "delay": lambda time, values: waveforms.delay(time, values, values, VDD, 1, 1),
    "transition": lambda time, values: waveforms.transition(time, values, VDD, 1, 0.0),
    "charge": lambda time, values: waveforms.charge(time, values, 0.0, 0.5 * NS),
}


@pytest.mark.parametrize("measure", sorted(MEASURES))
@pytest.mark.parametrize("garbled, message", GARBLED, ids=[g.__name__ for g, _ in GARBLED])
def test_garbled_waveform_fails(measure, garbled, message):
    with pytest.raises(MeasureError, match=message):
        MEASURES[measure](*garbled())
