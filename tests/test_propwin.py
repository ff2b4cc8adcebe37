import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import propwin  # noqa: E402

VDD = 1.8


def pulses(t, moments, start_high=False, ramp=0.02):
    """A 0 to VDD waveform toggling at each moment (ramp midpoints), in ns."""
    times, levels = [t[0]], [VDD if start_high else 0.0]
    level = levels[0]
    for moment in moments:
        times += [moment - ramp / 2, moment + ramp / 2]
        levels += [level, VDD - level]
        level = VDD - level
    times.append(t[-1])
    levels.append(level)
    return np.interp(t, times, levels)


def test_windows_pair_each_rise_with_the_next_fall():
    t = np.linspace(0.0, 30.0, 30001)
    window = pulses(t, [7.5, 10.0, 17.5, 20.0])
    pairs = propwin.windows(t, window, VDD / 2)
    assert [(round(a, 6), round(b, 6)) for a, b in pairs] == [(7.5, 10.0), (17.5, 20.0)]


def test_windows_skip_a_window_open_at_the_start_or_end():
    t = np.linspace(0.0, 30.0, 30001)
    window = pulses(t, [2.0, 7.5, 10.0, 27.5], start_high=True)
    pairs = propwin.windows(t, window, VDD / 2)
    assert [(round(a, 6), round(b, 6)) for a, b in pairs] == [(7.5, 10.0)]


def test_windows_fail_on_a_flat_or_garbled_signal():
    t = np.linspace(0.0, 30.0, 301)
    with pytest.raises(ValueError):
        propwin.windows(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError):
        propwin.windows(t, pulses(t, [10.0]), VDD / 2)
    signal = pulses(t, [7.5, 10.0])
    signal[100] = np.nan
    with pytest.raises(ValueError):
        propwin.windows(t, signal, VDD / 2)


def test_cycle_position_counts_edges_and_the_share_of_a_cycle():
    clock = 0.1 + 0.3125 * np.arange(64)
    # 24 edges after the divided edge at 0.5 ns, then a quarter cycle
    moment = clock[25] + 0.3125 / 4
    assert propwin.cycle_position(clock, 0.5, moment) == pytest.approx(24.25)


def test_eight_cycle_window_reads_eight_and_a_doubled_clock_reads_sixteen():
    clock = 0.1 + 0.3125 * np.arange(64)
    open_, close = clock[25] + 0.05, clock[33] + 0.05
    length = propwin.cycle_position(clock, 0.5, close) - propwin.cycle_position(clock, 0.5, open_)
    assert length == pytest.approx(8.0)
    fast = 0.1 + 0.15625 * np.arange(128)
    doubled = propwin.cycle_position(fast, 0.5, close) - propwin.cycle_position(fast, 0.5, open_)
    assert doubled == pytest.approx(16.0)


def test_cycle_position_fails_outside_the_clock_edges():
    clock = 0.1 + 0.3125 * np.arange(8)
    with pytest.raises(ValueError):
        propwin.cycle_position(clock, 0.5, 0.55)
    with pytest.raises(ValueError):
        propwin.cycle_position(clock, 0.5, 5.0)


def test_last_change_is_the_entry_into_the_band():
    t = np.linspace(0.0, 10.0, 10001)
    early = pulses(t, [5.5])
    # the 20 ps ramp is centred on 5.5 ns, so 90% of the swing is reached 8 ps after its middle
    assert propwin.last_change(t, early, VDD, 0.1 * VDD, 7.5, 1.0) == pytest.approx(5.508)
    falling = pulses(t, [5.5], start_high=True)
    assert propwin.last_change(t, falling, 0.0, 0.1 * VDD, 7.5, 1.0) == pytest.approx(5.508)


def test_last_change_is_none_without_a_change_and_fails_between_the_rails():
    t = np.linspace(0.0, 10.0, 10001)
    early = pulses(t, [5.5])
    assert propwin.last_change(t, early, VDD, 0.1 * VDD, 7.5, 6.0) is None
    with pytest.raises(ValueError):
        propwin.last_change(t, early, VDD, 0.1 * VDD, 5.5, 1.0)


def test_runts_pass_clean_pulses_of_either_polarity():
    t = np.linspace(0.0, 30.0, 30001)
    pairs = [(7.5, 10.0), (17.5, 20.0)]
    low_pulse = pulses(t, [7.55, 10.05, 17.55, 20.05], start_high=True)
    high_pulse = pulses(t, [7.6, 10.1])
    assert propwin.runts(t, low_pulse, VDD / 2, True, pairs, 0.3) == 0
    assert propwin.runts(t, high_pulse, VDD / 2, False, pairs, 0.3) == 0


def test_runts_count_a_short_pulse_a_stray_edge_and_a_swapped_polarity():
    t = np.linspace(0.0, 30.0, 30001)
    pairs = [(7.5, 10.0), (17.5, 20.0)]
    # ends 1 ns into a 2.5 ns window
    assert propwin.runts(t, pulses(t, [7.55, 8.55]), VDD / 2, False, pairs, 0.3) == 2
    # a glitch between windows: a stray departure and a stray return
    assert propwin.runts(t, pulses(t, [13.0, 13.2]), VDD / 2, False, pairs, 0.3) == 2
    # a centre-off line read as centre-on: both edges belong to the wrong window edge
    assert propwin.runts(t, pulses(t, [7.55, 10.05]), VDD / 2, True, pairs, 0.3) >= 1


def test_off_centre_counts_samples_outside_the_windows_only():
    t = np.linspace(0.0, 30.0, 3001)
    pairs = [(7.5, 10.0)]
    centre_on = pulses(t, [7.55, 10.05], start_high=True)
    centre_off = pulses(t, [7.6, 10.1])
    assert propwin.off_centre(t, [centre_on, centre_off], VDD, pairs, 0.3) == 0
    # the same lines in the wrong order are off their centre everywhere outside the window
    swapped = propwin.off_centre(t, [centre_off, centre_on], VDD, pairs, 0.3)
    assert swapped > 2 * 2500


def test_expected_lines_follow_the_decision_for_enabled_pairs_only():
    late = propwin.expected_lines([True, True, False, False], early=False)
    assert late == [False, False, True, True, False, False, False, False]
    early = propwin.expected_lines([True, False, False, False], early=True)
    assert early == [True, True, True, True, True, False, False, False]


def test_schedule_places_the_reference_around_the_threshold():
    divided = np.array([2.0e-9, 12.0e-9])
    rises, changes = propwin.schedule(divided, 100e-12, 5e-12, [1, -1])
    # source midpoint = divided edge - threshold + sign * phase - buffer delay
    assert rises[0] == pytest.approx(2.0e-9 - 5e-12 + propwin.PHASE - 100e-12)
    assert rises[1] == pytest.approx(12.0e-9 - 5e-12 - propwin.PHASE - 100e-12)
    assert changes[0] == (pytest.approx(rises[0] + propwin.LOGIC_DELAY), propwin.ENABLES[0])


def test_enable_points_give_the_thermometer_inverted():
    changes = [(1e-9, 1), (11e-9, 2), (21e-9, 4), (31e-9, 0)]
    bit0 = propwin.enable_points(changes, 0)
    bit3 = propwin.enable_points(changes, 3)
    # the source holds the inverted level, which the logic inverter turns back
    assert [level for _, level in bit0] == [1, 1, 0, 0, 1]
    assert [level for _, level in bit3] == [1, 1, 0, 0, 1]
    assert bit0[1][0] == 1e-9 and bit3[1][0] == 21e-9
