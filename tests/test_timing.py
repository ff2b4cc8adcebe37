import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import timing  # noqa: E402

PERIOD = 312.5e-12
CARRIER = 1 / PERIOD
OFFSET = 100e6


def pulses(high_share, periods, start_phase=0.0, points=400, edge_share=0.05):
    """A trapezoidal clock of 1 V with the given share of each period above 0.5 V."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = ((time / PERIOD + start_phase) % 1.0) * PERIOD
    rise = edge_share * PERIOD
    high = high_share * PERIOD
    signal = np.clip(np.minimum((phase + rise / 2) / rise, (high + rise / 2 - phase) / rise), 0, 1)
    return time, signal


def bessel_ratio(beta):
    """J1(beta) / J0(beta) from their series."""
    terms = range(12)
    j0 = sum((-1) ** k * (beta / 2) ** (2 * k) / math.factorial(k) ** 2 for k in terms)
    j1 = sum((-1) ** k * (beta / 2) ** (2 * k + 1) / (math.factorial(k) * math.factorial(k + 1)) for k in terms)
    return j1 / j0


# DUTY CYCLE

def test_duty_of_a_thirty_percent_clock():
    time, signal = pulses(0.30, 12)
    assert timing.duty_cycle(time, signal, 0.5) == pytest.approx(30.0, abs=0.05)


def test_duty_of_a_sine_cut_above_its_middle():
    time = np.linspace(0, 10 * PERIOD, 20001)
    signal = np.sin(2 * np.pi * CARRIER * time)
    # above 0.5 from 30 to 150 degrees, one third of a period
    assert timing.duty_cycle(time, signal, 0.5) == pytest.approx(100 / 3, abs=0.02)
    assert timing.duty_cycle(time, signal, -0.5) == pytest.approx(200 / 3, abs=0.02)


def test_duty_counts_whole_periods_only():
    # Starting and ending high would add a partial high time if the ends were counted.
    time, signal = pulses(0.25, 6, start_phase=0.1)
    time, signal = time[: -100], signal[: -100]
    assert timing.duty_cycle(time, signal, 0.5) == pytest.approx(25.0, abs=0.05)


def test_duty_takes_three_periods_and_no_fewer():
    time, signal = pulses(0.40, 4, start_phase=0.5)
    # four periods starting mid-pulse hold exactly three whole ones
    assert timing.duty_cycle(time, signal, 0.5) == pytest.approx(40.0, abs=0.05)
    time, signal = pulses(0.40, 3, start_phase=0.5)
    with pytest.raises(common.SimulationError):
        timing.duty_cycle(time, signal, 0.5)


def test_duty_refuses_a_level_that_no_edge_crosses():
    time, signal = pulses(0.5, 8)
    with pytest.raises(common.SimulationError):
        timing.duty_cycle(time, signal, 1.5)


@pytest.mark.parametrize("low, high, value", [(3.70, 3.75, 1.0), (3.20, 3.25, 0.0)])
def test_duty_refuses_a_glitch_inside_a_period(low, high, value):
    time, signal = pulses(0.5, 8)
    signal = np.where((time > low * PERIOD) & (time < high * PERIOD), value, signal)
    with pytest.raises(common.SimulationError):
        timing.duty_cycle(time, signal, 0.5)


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "time back", "two-dimensional", "text"])
def test_duty_refuses_garbled_input(case):
    time, signal = pulses(0.5, 8)
    if case == "empty":
        time, signal = np.array([]), np.array([])
    elif case == "lengths":
        signal = signal[:-1]
    elif case == "nan":
        signal = signal.copy()
        signal[500] = np.nan
    elif case == "time back":
        time = time.copy()
        time[[100, 101]] = time[[101, 100]]
    elif case == "two-dimensional":
        time, signal = np.vstack([time, time]), np.vstack([signal, signal])
    elif case == "text":
        time, signal = ["0", "1", "x"], ["a", "b", "c"]
    with pytest.raises(common.SimulationError):
        timing.duty_cycle(time, signal, 0.5)


# TIME-INTERVAL ERROR

def test_interval_error_of_a_sinusoidal_modulation():
    reference = np.arange(640) * PERIOD
    amplitude = 1.5e-12
    wander = amplitude * np.sin(2 * np.pi * 20e6 * reference)
    edges = reference + 40e-12 + wander
    error = timing.interval_error(edges, reference)
    assert np.allclose(error, wander - wander.mean(), atol=1e-18)
    assert timing.tie_peak_to_peak(edges, reference) == pytest.approx(2 * amplitude, rel=1e-3)


def test_interval_error_is_positive_for_a_late_edge():
    reference = np.arange(10) * PERIOD
    edges = reference.copy()
    edges[4] += 1e-12
    error = timing.interval_error(edges, reference)
    assert error[4] == pytest.approx(0.9e-12)
    assert error[0] == pytest.approx(-0.1e-12)


def test_interval_error_pairs_from_the_nearest_first_edge():
    reference = np.arange(50) * PERIOD
    edges = reference[7:30] + 100e-12
    edges[10] += 2e-12
    error = timing.interval_error(edges, reference)
    assert error.size == 23
    assert error[10] - error[9] == pytest.approx(2e-12)
    # the reference may also start later than the edges
    error = timing.interval_error(reference[:20], reference[3:] + 5e-12)
    assert error.size == 17
    assert np.allclose(error, 0, atol=1e-20)
    error = timing.interval_error(reference[:20] + 3e-12 * (np.arange(20) == 5), reference[3:])
    assert error.size == 17
    assert error[2] - error[1] == pytest.approx(3e-12)


def test_paired_interval_error_gives_the_times_of_its_edges():
    reference = np.arange(50) * PERIOD
    edges = reference[7:30] + 100e-12
    times, error = timing.paired_interval_error(edges, reference)
    assert np.array_equal(times, edges)
    times, error = timing.paired_interval_error(reference[:20], reference[3:] + 5e-12)
    assert np.array_equal(times, reference[3:20])
    assert error.size == times.size


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_spans_unequal_excursions_in_either_order(order):
    reference = np.arange(20) * PERIOD
    excursion = np.zeros(20)
    excursion[3], excursion[15] = 3e-12 * order, -1e-12 * order
    assert timing.tie_peak_to_peak(reference + excursion, reference) == pytest.approx(4e-12)
    assert timing.tie_peak_to_peak(reference + excursion[::-1], reference) == pytest.approx(4e-12)


def test_interval_error_refuses_a_missed_edge():
    reference = np.arange(30) * PERIOD
    edges = np.delete(reference, 12)
    with pytest.raises(common.SimulationError):
        timing.interval_error(edges, reference)


def test_interval_error_refuses_edges_outside_the_reference():
    reference = np.arange(30) * PERIOD
    with pytest.raises(common.SimulationError):
        timing.interval_error(reference + 40 * PERIOD, reference)


@pytest.mark.parametrize("case", ["empty", "short", "nan", "unsorted", "two-dimensional", "text"])
def test_interval_error_refuses_garbled_input(case):
    reference = np.arange(30) * PERIOD
    edges = reference + 1e-12
    if case == "empty":
        edges = np.array([])
    elif case == "short":
        edges = edges[:2]
    elif case == "nan":
        edges[5] = np.nan
    elif case == "unsorted":
        edges[[5, 6]] = edges[[6, 5]]
    elif case == "two-dimensional":
        edges = np.vstack([edges, edges])
    elif case == "text":
        edges = ["1e-12", "x", "3e-12"]
    with pytest.raises(common.SimulationError):
        timing.tie_peak_to_peak(edges, reference)
    with pytest.raises(common.SimulationError):
        timing.tie_peak_to_peak(reference, edges)


# SPUR

def modulated(beta, span=80e-9, step=1e-12, clock=False, jitter_seed=None):
    time = np.arange(0, span, step)
    if jitter_seed is not None:
        time = time + np.random.default_rng(jitter_seed).uniform(-0.3, 0.3, time.size) * step
    phase = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * OFFSET * time)
    signal = np.sin(phase)
    if clock:
        signal = 0.9 + 0.9 * np.clip(3 * signal, -1, 1)
    return time, signal


@pytest.mark.parametrize("beta", [0.02, 0.002])
def test_spur_of_phase_modulation(beta):
    time, signal = modulated(beta)
    expected = 20 * np.log10(bessel_ratio(beta))
    assert timing.spur_dbc(time, signal, CARRIER, OFFSET) == pytest.approx(expected, abs=0.05)


def test_spur_of_a_modulated_clock_on_an_uneven_grid():
    # A square clock's fundamental carries the same sideband ratio as the sine.
    time, signal = modulated(0.02, clock=True, jitter_seed=7)
    expected = 20 * np.log10(bessel_ratio(0.02))
    assert timing.spur_dbc(time, signal, CARRIER, OFFSET) == pytest.approx(expected, abs=0.1)


def test_spur_finds_a_carrier_given_slightly_off():
    time, signal = modulated(0.02)
    expected = 20 * np.log10(bessel_ratio(0.02))
    assert timing.spur_dbc(time, signal, CARRIER * (1 + 1e-3), OFFSET) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(0.03, 0.003), (0.003, 0.03)])
def test_spur_takes_the_larger_sideband_in_either_order(lower, upper):
    time = np.arange(0, 80e-9, 1e-12)
    signal = (np.cos(2 * np.pi * CARRIER * time) + lower * np.cos(2 * np.pi * (CARRIER - OFFSET) * time)
              + upper * np.cos(2 * np.pi * (CARRIER + OFFSET) * time))
    assert timing.spur_dbc(time, signal, CARRIER, OFFSET) == pytest.approx(20 * np.log10(0.03), abs=0.05)


def test_spur_of_a_clean_carrier_is_far_down():
    time, signal = modulated(0.0)
    # the Blackman-Harris window's sidelobes lie near -92 dB
    assert timing.spur_dbc(time, signal, CARRIER, OFFSET) < -85


def test_spur_refuses_a_window_too_short_to_resolve_the_offset():
    time, signal = modulated(0.02, span=40e-9)
    with pytest.raises(common.SimulationError):
        timing.spur_dbc(time, signal, CARRIER, OFFSET)


def test_spur_refuses_a_carrier_that_is_not_there():
    time, signal = modulated(0.02)
    with pytest.raises(common.SimulationError):
        timing.spur_dbc(time, signal, 2.5e9, OFFSET)
    with pytest.raises(common.SimulationError):
        timing.spur_dbc(time, np.full(time.size, 0.9), CARRIER, OFFSET)


@pytest.mark.parametrize("carrier, offset", [(CARRIER, 0.0), (CARRIER, -OFFSET), (OFFSET, CARRIER), (np.nan, OFFSET)])
def test_spur_refuses_an_offset_that_is_not_below_the_carrier(carrier, offset):
    time, signal = modulated(0.02)
    with pytest.raises(common.SimulationError):
        timing.spur_dbc(time, signal, carrier, offset)


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "time back"])
def test_spur_refuses_garbled_input(case):
    time, signal = modulated(0.02)
    if case == "empty":
        time, signal = np.array([]), np.array([])
    elif case == "lengths":
        time = time[1:]
    elif case == "nan":
        signal[1000] = np.inf
    elif case == "time back":
        time[2000] = time[1998]
    with pytest.raises(common.SimulationError):
        timing.spur_dbc(time, signal, CARRIER, OFFSET)
