import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ampdet  # noqa: E402


def test_swing_is_the_differential_peak_in_the_window():
    t = np.linspace(0.0, 10e-9, 20001)
    sine = np.sin(2 * np.pi * 3.2e9 * t)
    p, n = 0.7 + 0.45 * sine, 0.7 - 0.45 * sine
    p[t > 5e-9] = 0.7 + 0.30 * sine[t > 5e-9]
    n[t > 5e-9] = 0.7 - 0.30 * sine[t > 5e-9]
    assert ampdet.swing(t, p, n, 0.0, 4.9e-9) == pytest.approx(0.90, abs=1e-3)
    assert ampdet.swing(t, p, n, 5.1e-9, 10e-9) == pytest.approx(0.60, abs=1e-3)
    # n above p reads as a negative swing, never as its size
    assert ampdet.swing(t, n - 1.0, p, 0.0, 4.9e-9) < 0


def test_swing_fails_on_an_empty_window():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        ampdet.swing(t, t, t, 2e-9, 3e-9)


def test_samples_read_each_moment():
    t = np.linspace(0.0, 10.0, 101)
    signal = np.where(t < 4.0, 0.0, 1.8)
    assert ampdet.samples(t, signal, [1.0, 5.0, 9.0], 0.9) == [0, 1, 1]
    assert ampdet.samples(t, 1.8 - signal, [1.0, 5.0, 9.0], 0.9) == [1, 0, 0]


def test_samples_fail_outside_the_waveform_or_on_garbled_input():
    t = np.linspace(0.0, 10.0, 101)
    with pytest.raises(ValueError):
        ampdet.samples(t, t, [11.0], 0.9)
    with pytest.raises(ValueError):
        ampdet.samples(t, t[:-1], [1.0], 0.9)
    bad = t.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        ampdet.samples(t, bad, [1.0], 0.9)


def test_quiet_before_is_the_shortest_gap_to_a_sample():
    t = np.linspace(0.0, 30.0, 3001)
    # rises at 3 ns, falls at 16 ns
    signal = np.interp(t, [0.0, 3.0, 3.01, 16.0, 16.01, 30.0], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    gap = ampdet.quiet_before(t, signal, [10.0, 20.0], 0.9)
    assert gap == pytest.approx(20.0 - 16.005, abs=0.01)
    assert ampdet.quiet_before(t, np.zeros_like(t), [10.0], 0.9) is None


def test_trip_interpolates_the_share_of_high_readings():
    swings = [0.90, 0.95, 1.00, 1.05]
    decisions = [[0, 0, 0], [0, 0, 0], [1, 1, 1], [1, 1, 1]]
    assert ampdet.trip(swings, decisions) == pytest.approx(0.975)
    # the order of the copies does not matter
    assert ampdet.trip(swings[::-1], decisions[::-1]) == pytest.approx(0.975)
    # a copy that reads high once in four moves the trip toward the next swing
    assert ampdet.trip(swings, [[0, 0, 0, 0], [0, 0, 0, 1], [1, 1, 1, 1], [1, 1, 1, 1]]) == pytest.approx(0.95 + 0.05 / 3)


def test_trip_fails_without_a_crossing_or_on_falling_decisions():
    with pytest.raises(ValueError):
        ampdet.trip([0.9, 1.0], [[1], [1]])
    with pytest.raises(ValueError):
        ampdet.trip([0.9, 1.0, 1.1], [[0], [1], [0]])
    with pytest.raises(ValueError):
        ampdet.trip([0.9, 1.0], [[0], []])
    with pytest.raises(ValueError):
        ampdet.trip([0.9, 1.0], [[0]])


def test_edges_to_fall_counts_the_first_low_reading():
    assert ampdet.edges_to_fall([1, 1, 0, 0, 0]) == 3
    assert ampdet.edges_to_fall([0, 0]) == 1
    assert ampdet.edges_to_fall([1, 1, 1]) is None
    with pytest.raises(ValueError):
        ampdet.edges_to_fall([1, 0, 1])
    with pytest.raises(ValueError):
        ampdet.edges_to_fall([])


def test_capacitance_of_a_known_capacitor_and_resistor():
    frequency = 3.2e9
    t = np.linspace(0.0, 5.3 / frequency, 5301)
    voltage = 0.7 + 0.4 * np.sin(2 * np.pi * frequency * t)
    slope = 0.4 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * t)
    # 3 fF in parallel with 20 kohm; the resistor's in-phase current must not count
    current = 3e-15 * slope + (voltage - 0.7) / 20e3
    assert ampdet.capacitance(t, voltage, current, frequency) == pytest.approx(3e-15, rel=0.01)
    assert ampdet.capacitance(t, voltage, -current, frequency) == pytest.approx(-3e-15, rel=0.01)
    with pytest.raises(ValueError):
        ampdet.capacitance(t[:100], voltage[:100], current[:100], frequency)
    with pytest.raises(ValueError):
        ampdet.capacitance(t, voltage, current[:-1], frequency)


def test_subckt_ports_joins_continuations():
    text = ".subckt bias en amp0 amp1\n+ amp2 amp3 settle_n pbias nbias vdda vss\n.ends\n"
    assert ampdet.subckt_ports(text, "bias") == ["en", "amp0", "amp1", "amp2", "amp3", "settle_n", "pbias", "nbias",
                                                 "vdda", "vss"]
    with pytest.raises(ValueError):
        ampdet.subckt_ports(text, "nokit")
