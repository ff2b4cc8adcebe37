import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import threshold  # noqa: E402

PERIOD = loop.REFERENCE_PERIOD


# PHASE ERRORS

def test_phase_error_is_positive_when_the_divided_edge_comes_first():
    reference = np.arange(1, 6) * PERIOD
    divided = reference - np.array([30e-12, 20e-12, 10e-12, 0.0, -5e-12])
    assert np.allclose(loop.phase_errors(reference, divided), [30e-12, 20e-12, 10e-12, 0.0, -5e-12], atol=1e-18)


def test_phase_error_pairs_each_reference_edge_with_the_nearest_divided_edge():
    reference = np.array([1.0, 2.0, 3.0]) * PERIOD
    divided = np.array([0.0, 0.999, 2.002, 3.0005, 4.0]) * PERIOD
    assert np.allclose(loop.phase_errors(reference, divided), np.array([0.001, -0.002, -0.0005]) * PERIOD)


def test_phase_error_fails_without_a_divided_edge_near_a_reference_edge():
    with pytest.raises(ValueError):
        loop.phase_errors(np.array([1.0, 2.0]) * PERIOD, np.array([1.0, 2.6]) * PERIOD)


@pytest.mark.parametrize("edges", [np.array([]), np.array([2.0, 1.0]), np.array([1.0, np.nan])])
def test_phase_error_refuses_garbled_edges(edges):
    with pytest.raises(ValueError):
        loop.phase_errors(edges * PERIOD, np.array([1.0, 2.0]) * PERIOD)


# HOLD CYCLES

def test_hold_counts_back_from_the_end():
    errors = np.array([30, 20, 11, 9, -9, 5, 0, 1]) * 1e-12
    locked = np.ones(8, bool)
    assert loop.hold_cycles(errors, locked) == 5


def test_hold_breaks_where_lock_is_low():
    errors = np.zeros(6)
    locked = np.array([1, 1, 1, 0, 1, 1], bool)
    assert loop.hold_cycles(errors, locked) == 2


def test_hold_judges_both_signs_of_error():
    errors = np.array([0, -10.5, 0, 0]) * 1e-12
    assert loop.hold_cycles(errors, np.ones(4, bool)) == 2
    assert loop.hold_cycles(-errors, np.ones(4, bool)) == 2


def test_hold_is_zero_when_the_last_cycle_fails():
    assert loop.hold_cycles(np.array([0.0, 0.0, 12e-12]), np.ones(3, bool)) == 0


def test_hold_refuses_missing_or_unequal_input():
    with pytest.raises(ValueError):
        loop.hold_cycles(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        loop.hold_cycles(np.zeros(3), np.ones(2, bool))
    with pytest.raises(ValueError):
        loop.hold_cycles(np.array([0.0, np.nan]), np.ones(2, bool))


# DIGITAL LEVELS

def test_levels_hold_until_the_next_change():
    levels = loop.levels_at(np.array([0.0, 5.0, 9.0]), np.array([0, 1, 0]), np.array([1.0, 5.0, 8.9, 10.0]))
    assert list(levels) == [0, 1, 1, 0]


def test_levels_refuse_an_instant_before_the_first_change():
    with pytest.raises(ValueError):
        loop.levels_at(np.array([1.0]), np.array([1]), np.array([0.5]))


def test_events_are_read_from_an_eprint_listing():
    text = "**** Results Data ****\nlock\n0.000000000e+00    0s\n2.500000000e-08    1s\n3.100000000e-08    Us\n"
    times, levels = loop.read_events(text)
    assert list(times) == [0.0, 25e-9, 31e-9]
    assert list(levels) == [0, 1, -1]
    assert list(loop.rising_edges(times, levels)) == [25e-9]


def test_events_fail_on_an_empty_listing():
    with pytest.raises(ValueError):
        loop.read_events("**** Results Data ****\nlock\n")


# DIVIDED COUNTS

def test_counts_clock_edges_in_each_divided_period():
    clock = np.arange(200) * loop.OSCILLATOR_PERIOD + 1e-12
    divided = np.array([0.0, 32, 64, 95]) * loop.OSCILLATOR_PERIOD
    assert list(loop.divided_counts(clock, divided)) == [32, 32, 31]


def test_counts_need_two_divided_edges():
    with pytest.raises(ValueError):
        loop.divided_counts(np.arange(10.0), np.array([3.0]))


# REFERENCE SOURCE

def test_reference_step_moves_only_the_later_edges():
    edges = loop.reference_edges(5, [(3, 30e-12)])
    assert edges[1:3] - edges[0] == pytest.approx([loop.RELEASE_EDGE - loop.FIRST_EDGE,
                                                    loop.RELEASE_EDGE - loop.FIRST_EDGE + PERIOD], abs=1e-18)
    assert edges[3:] - edges[1] == pytest.approx([2 * PERIOD + 30e-12, 3 * PERIOD + 30e-12], abs=1e-18)


def test_reference_steps_add_up():
    edges = loop.reference_edges(5, [(2, 10e-12), (3, -4e-12)])
    plain = loop.reference_edges(5)
    assert edges - plain == pytest.approx([0, 0, 10e-12, 6e-12, 6e-12], abs=1e-18)


def test_reference_source_has_a_corner_at_every_edge_midpoint():
    text = loop.reference_source(loop.reference_edges(3, [(2, 30e-12)]))
    words = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word) for word in words[0::2]]
    assert times == sorted(times)
    middles = [times[index] for index, level in enumerate(words[1::2]) if level == "{0.5*vdd}"]
    rising = middles[0::2]
    expected = loop.reference_edges(3, [(2, 30e-12)]) + loop.REFERENCE_EDGE / 2
    assert rising == pytest.approx(list(expected), abs=1e-17)


# DETECTOR THRESHOLD

def test_threshold_lies_between_the_two_decisions():
    errors = np.array([30, 20, -40, -50, -48, -52]) * 1e-12
    decisions = np.array([1, 1, 1, 0, 1, 0])
    threshold, overlap = loop.decision_threshold(errors, decisions)
    assert threshold == pytest.approx(-49e-12)
    assert overlap == 0.0


def test_threshold_flips_with_the_sense_of_the_decisions():
    errors = np.array([-5, -3, 3, 5]) * 1e-12
    assert loop.decision_threshold(errors, np.array([0, 0, 1, 1]))[0] == pytest.approx(0.0)
    assert loop.decision_threshold(errors + 10e-12, np.array([0, 0, 1, 1]))[0] == pytest.approx(10e-12)


def test_threshold_with_overlapping_decisions_reports_the_overlap():
    errors = np.array([-3, -1, 1, 3, 0.5, -0.5]) * 1e-12
    decisions = np.array([0, 0, 1, 1, 0, 1])
    threshold, overlap = loop.decision_threshold(errors, decisions)
    assert -1e-12 <= threshold <= 1e-12
    assert overlap == pytest.approx(1e-12)


def test_threshold_is_unknown_when_the_detector_never_changes_its_mind():
    with pytest.raises(ValueError):
        loop.decision_threshold(np.array([1.0, 2.0]), np.array([1, 1]))
    with pytest.raises(ValueError):
        loop.decision_threshold(np.array([1.0, np.nan]), np.array([1, 0]))


def test_threshold_refuses_a_garbled_decision():
    with pytest.raises(ValueError):
        loop.decision_threshold(np.array([1.0, 2.0, 3.0]), np.array([1, 0, 2]))


# SETTLING

def test_settling_counts_up_to_the_last_cycle_outside():
    errors = np.array([30, 20, 12, 8, -11, 4, 2, -1]) * 1e-12
    assert loop.settling_cycles(errors) == 5
    assert loop.settling_cycles(-errors) == 5
    assert loop.settling_cycles(np.zeros(4)) == 0


def test_overshoot_is_read_on_the_far_side_of_the_start():
    errors = np.array([30, 10, -4, -6.5, -2, 1]) * 1e-12
    assert loop.overshoot(errors) == pytest.approx(6.5e-12)
    assert loop.overshoot(-errors) == pytest.approx(6.5e-12)
    assert loop.overshoot(np.array([30, 20, 1]) * 1e-12) == 0.0


def test_settling_refuses_missing_input():
    with pytest.raises(ValueError):
        loop.settling_cycles(np.array([]))
    with pytest.raises(ValueError):
        loop.overshoot(np.array([0.0, 1e-12]))
    with pytest.raises(ValueError):
        loop.overshoot(np.array([1e-12, np.nan]))


# COUNT ERRORS

def clock_and_divided(periods, counts):
    """Oscillator edges and divided edges with the given counts of clock edges in each divided period."""
    clock, divided, moment = [], [0.2e-9], 0.2e-9
    for count in counts:
        step = PERIOD / count
        clock += [moment + (k + 0.5) * step for k in range(count)]
        moment += PERIOD
        divided.append(moment)
    return np.array(clock), np.array(divided)


def test_count_errors_is_zero_for_ten_periods_of_32():
    clock, divided = clock_and_divided(10, [32] * 10)
    reference = divided + 5e-12
    assert loop.count_errors(clock, divided, reference, 10) == 0


def test_count_errors_counts_each_period_off_32():
    clock, divided = clock_and_divided(10, [32, 31, 32, 33, 32, 32, 32, 32, 32, 16])
    reference = divided - 3e-12
    assert loop.count_errors(clock, divided, reference, 10) == 3


def test_count_errors_takes_a_missing_divided_edge_as_errors():
    clock, divided = clock_and_divided(10, [32] * 10)
    reference = divided.copy()
    assert loop.count_errors(clock, np.delete(divided, 4), reference, 10) == 2
    assert loop.count_errors(clock, np.array([]), reference, 10) == 10
    assert loop.count_errors(np.array([]), divided, reference, 10) == 10


def test_count_errors_takes_an_extra_divided_edge_as_an_error():
    clock, divided = clock_and_divided(10, [32] * 10)
    extra = np.sort(np.append(divided, divided[3] + 1e-9))
    assert loop.count_errors(clock, extra, divided, 10) == 2


def test_count_errors_refuses_garbled_input():
    clock, divided = clock_and_divided(10, [32] * 10)
    with pytest.raises(ValueError):
        loop.count_errors(clock, divided, divided[:5], 10)
    with pytest.raises(ValueError):
        loop.count_errors(clock, divided[::-1], divided, 10)
    with pytest.raises(ValueError):
        loop.count_errors(np.append(clock, np.nan), divided, divided, 10)


# PERIOD STEP

def test_period_step_compares_the_mean_after_with_the_last_before():
    periods = np.array([10000.0, 10000.5, 10000.6, 10000.7]) * 1e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.period_step(edges, 1, 1) == pytest.approx(0.6e-12, abs=1e-18)
    assert loop.period_step(edges, 1, -1) == pytest.approx(-0.6e-12, abs=1e-18)
    assert loop.period_step(edges, 2, 1) == pytest.approx(0.15e-12, abs=1e-18)


def test_period_step_is_negative_when_the_period_moves_away_from_the_threshold():
    periods = np.array([10000.0, 9999.5, 9999.5]) * 1e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.period_step(edges, 1, 1) == pytest.approx(-0.5e-12, abs=1e-18)


def test_period_step_refuses_missing_or_garbled_input():
    with pytest.raises(ValueError):
        loop.period_step(np.array([0.0, 10e-9]), 1, 1)
    with pytest.raises(ValueError):
        loop.period_step(np.array([0.0, 10e-9, 20e-9, 30e-9]), 0, 1)
    with pytest.raises(ValueError):
        loop.period_step(np.array([0.0, 10e-9, 20e-9, 30e-9]), 1, 0)
    with pytest.raises(ValueError):
        loop.period_step(np.array([0.0, 10e-9, np.nan, 30e-9]), 1, 1)


def test_step_against_twin_removes_a_drift_that_both_runs_share():
    drift = np.array([10000.0, 9999.8, 9999.6, 9999.4]) * 1e-12
    correction = np.array([0.1, 0.5, 0.6, 0.8]) * 1e-12
    twin = np.concatenate([[0.0], np.cumsum(drift)])
    run = np.concatenate([[0.0], np.cumsum(drift + correction)])
    assert loop.step_against_twin(run, twin, 1) == pytest.approx(0.5e-12, abs=1e-18)
    assert loop.step_against_twin(run, twin, -1) == pytest.approx(-0.5e-12, abs=1e-18)
    assert loop.step_against_twin(twin, run, 1) == pytest.approx(-0.5e-12, abs=1e-18)
    # a factor of two in the correction doubles the step
    doubled = np.concatenate([[0.0], np.cumsum(drift + 2 * correction)])
    assert loop.step_against_twin(doubled, twin, 1) == pytest.approx(1.0e-12, abs=1e-18)


def test_step_against_twin_refuses_unequal_or_garbled_runs():
    edges = np.arange(6) * 10e-9
    with pytest.raises(ValueError):
        loop.step_against_twin(edges, edges[:5], 1)
    with pytest.raises(ValueError):
        loop.step_against_twin(edges, edges, 0)
    with pytest.raises(ValueError):
        loop.step_against_twin(np.where(edges == 20e-9, np.nan, edges), edges, 1)


def test_with_previous_puts_the_edge_before_the_first_in_front():
    divided = np.array([3.0, 13.0, 23.0, 33.0]) * 1e-9
    assert loop.with_previous(divided, divided[1:]) == pytest.approx(divided)
    with pytest.raises(ValueError):
        loop.with_previous(divided[1:], divided[1:])


def test_phase_edges_recover_exact_periods_from_late_digital_edges():
    frequency = 3.2e9
    time = np.linspace(0, 100e-9, 20001)
    angle = 2 * np.pi * frequency * time + 0.3
    exact = (np.arange(1, 10) * 32 * 2 * np.pi - 0.3 + 1.0) / (2 * np.pi * frequency)
    late = exact + np.array([0.0, 3e-12, 1e-12, 4.5e-12, 0.5e-12, 2e-12, 4e-12, 0.2e-12, 3.3e-12])
    found = loop.phase_edges(time, angle, late)
    assert np.allclose(np.diff(found), 10e-9, atol=1e-16)
    assert np.mean(found) == pytest.approx(np.mean(late), abs=1e-18)


def test_phase_edges_refuse_a_falling_phase_or_edges_outside_it():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        loop.phase_edges(time, -time, np.array([5e-9]))
    with pytest.raises(ValueError):
        loop.phase_edges(time, time * 2e10, np.array([11e-9]))


def test_phase_edges_refuse_edges_at_scattered_phases():
    time = np.linspace(0, 100e-9, 20001)
    angle = 2 * np.pi * 3.2e9 * time
    edges = np.array([10e-9, 20e-9 + 150e-12, 30e-9])
    with pytest.raises(ValueError):
        loop.phase_edges(time, angle, edges)


# DECISIONS

def test_decisions_are_read_a_quarter_period_before_the_next_edge():
    time = np.linspace(0, 40e-9, 40001)
    reference = np.array([1e-9, 11e-9, 21e-9])
    # Retimed decisions change 5 ns after their edge: early, late, early.
    early = np.where(time < 6e-9, 0.0, np.where(time < 16e-9, 1.8, np.where(time < 26e-9, 0.0, 1.8)))
    assert list(threshold.decisions_at(time, early, reference, 1.8)) == [1, 0, 1]


def test_decisions_refuse_a_level_between_the_rails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        threshold.decisions_at(time, np.full(time.size, 0.9), np.array([1e-9]), 1.8)


def test_sweep_offsets_alternate_from_the_ends():
    assert threshold.interleaved([3, 1, 2, 5, 4]) == [1, 5, 2, 4, 3]


# MERGED OSCILLATOR

def test_static_lines_are_the_coarse_code_and_the_window_edges():
    lines = loop.static_lines({"coarse": 13}, (196, 212))
    assert lines == {"coarse0": 1, "coarse1": 0, "coarse2": 1, "coarse3": 1, "coarse4": 0, "track195": 1, "track212": 0}
    assert loop.static_lines({"coarse": 0}, (0, 16))["track16"] == 0 and "track-1" not in loop.static_lines({"coarse": 0}, (0, 16))


def test_a_phase_step_moves_no_earlier_corner():
    plain = loop.reference_source(loop.reference_edges(4))
    stepped = loop.reference_source(loop.reference_edges(4, [(2, 30e-12)]))
    corners = [text.split("pwl(")[1].split(")")[0].split()[0::2] for text in (plain, stepped)]
    assert corners[0][:12] == corners[1][:12]
    assert corners[0][12:] != corners[1][12:]


# FINE WINDOWS

def test_fine_marks_cover_each_window_on_the_grid():
    marks = loop.Fine(2e-12, 10e-12, 20e-12).marks([1e-9, 2e-9])
    assert marks[0] == pytest.approx(0.99e-9) and marks[-1] == pytest.approx(2.02e-9)
    assert marks.size == 2 * 16
    assert np.allclose(np.diff(marks[:16]), 2e-12)
    assert np.allclose(marks * 1e14, np.round(marks * 1e14))


def test_fine_marks_join_overlapping_windows_and_ignore_the_order_of_edges():
    fine = loop.Fine(2e-12, 10e-12, 20e-12)
    marks = fine.marks([1.02e-9, 1e-9])
    assert np.all(np.diff(marks) > 0)
    assert marks[0] == pytest.approx(0.99e-9) and marks[-1] == pytest.approx(1.04e-9)
    assert np.allclose(marks, fine.marks([1e-9, 1.02e-9]))


def test_fine_marks_never_reach_time_zero():
    assert loop.Fine(2e-12, 1e-9, 1e-12).marks([0.5e-9])[0] > 0


@pytest.mark.parametrize("window", [(0.0, 1e-12, 1e-12), (2e-12, -1e-12, 1e-12), (2e-12, 0.0, 0.0)])
def test_fine_window_refuses_an_empty_or_backward_window(window):
    with pytest.raises(ValueError):
        loop.Fine(*window)


def test_grid_source_alternates_at_every_mark():
    text = loop.grid_source([1e-9], loop.Fine(2e-12, 0.0, 10e-12))
    words = text.split("pwl(", 1)[1].split(")", 1)[0].replace("+", " ").split()
    assert words[:2] == ["0", "0"]
    assert words[2::2] == [f"{100000 + 200 * index}e-14" for index in range(6)]
    assert words[3::2] == ["0m", "1m", "0m", "1m", "0m", "1m"]


# TEN-CYCLE START

def test_clock_frequency_counts_the_edges_in_the_window():
    period = 1 / 3.2e9
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    assert loop.clock_frequency(time, wave, 0.9, 5e-9, 15e-9) == pytest.approx(3.2e9, rel=1e-5)
    assert loop.clock_frequency(time, wave, 0.9, 5e-9, 15e-9) == pytest.approx(
        loop.clock_frequency(time, wave, 0.9, 10e-9, 20e-9), rel=1e-5)


def test_clock_frequency_needs_edges_in_the_window():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        loop.clock_frequency(time, np.zeros_like(time), 0.9, 5e-9, 15e-9)
    with pytest.raises(ValueError):
        loop.clock_frequency(time, np.where(time > 1e-9, np.nan, 0.0), 0.9, 5e-9, 15e-9)


def test_start_code_adds_capacitance_to_a_fast_oscillator():
    code, fraction, exact = loop.start_code(130, 3.2e9 + 3.25 * 170e3, 170e3)
    assert exact == pytest.approx(133.25) and code == 133 and fraction == 1024
    code, fraction, exact = loop.start_code(130, 3.2e9 - 3.25 * 170e3, 170e3)
    assert exact == pytest.approx(126.75) and code == 127 and fraction == 0


def test_start_code_rounds_to_the_nearest_unit():
    assert loop.start_code(130, 3.2e9 + 0.4 * 170e3, 170e3)[:2] == (130, 1638)
    assert loop.start_code(130, 3.2e9 + 0.6 * 170e3, 170e3)[:2] == (131, 0)


@pytest.mark.parametrize("frequency, ktrack", [(3.2e9, 0.0), (3.2e9, -170e3), (np.nan, 170e3), (-1.0, 170e3)])
def test_start_code_refuses_a_garbled_frequency_or_gain(frequency, ktrack):
    with pytest.raises(ValueError):
        loop.start_code(130, frequency, ktrack)


def test_next_divided_edge_is_32_clock_periods_on():
    clock = 1e-9 + np.arange(12) * 312.5e-12
    assert loop.next_divided(2e-9, clock) == pytest.approx(12e-9)
    assert loop.next_divided(2e-9, clock, 16) == pytest.approx(7e-9)


def test_next_divided_edge_needs_a_clean_clock():
    with pytest.raises(ValueError):
        loop.next_divided(2e-9, np.array([1e-9, 1.3e-9]))
    with pytest.raises(ValueError):
        loop.next_divided(2e-9, np.array([1.0, 1.3, 1.2, 1.6, 1.9, 2.2]) * 1e-9)


def test_start_period_error_is_the_mean_of_the_periods_before_the_correction():
    edges = np.cumsum([0.0, 10e-9 + 0.2e-12, 10e-9 - 0.1e-12, 10e-9 + 0.54e-12])
    assert loop.start_period_error(edges, 2) == pytest.approx(0.05e-12, abs=1e-18)
    assert loop.start_period_error(edges, 1) == pytest.approx(0.2e-12, abs=1e-18)
    assert loop.start_period_error(-edges[::-1], 2) == pytest.approx(0.22e-12, abs=1e-18)


def test_start_period_error_refuses_missing_or_garbled_edges():
    with pytest.raises(ValueError):
        loop.start_period_error(np.array([0.0, 10e-9]), 2)
    with pytest.raises(ValueError):
        loop.start_period_error(np.array([0.0, 10e-9, 5e-9]), 2)
    with pytest.raises(ValueError):
        loop.start_period_error(np.array([0.0, 10e-9, 25e-9]), 2)


def test_reference_corners_come_back_as_numbers_for_alter():
    edges = np.array([1e-9, 11e-9, 28.5e-9, 40.2e-9])
    points = loop.reference_points(edges)
    assert points[0] == (0.0, 0.0)
    assert [time for time, level in points if level == 0.5][::2] == pytest.approx(list(edges + 100e-12), abs=1e-17)
    text = loop.pwl_values(points, 1.8).split()
    assert text[:4] == ["0e-14", "0", "100000e-14", "0"] and "0.9" in text and "1.8" in text


def test_test_sources_carry_the_code_and_fraction_bits():
    text = loop.load_sources({"coarse": 13, "track": 133, "fraction": 256, "residue": 0, "prop": 3, "gear": 0,
                              "lock": 1, "div": 28})
    levels = dict(re.findall(r"(?m)^v(test_\w+) \S+ vss \{vddd\*(\d)\}", text))
    assert sum(int(levels[f"test_track{bit}"]) << bit for bit in range(9)) == 133
    assert sum(int(levels[f"test_fraction{bit}"]) << bit for bit in range(10)) == 256
    assert len(levels) == len(loop.ALTERABLE)


# OSCILLATOR FIT IN ONE BAND

def band_tank():
    found = {"l_tank": 1e-9, "c_fixed": 1.6e-12, "c_track": 0.27e-15, "c_prop": 0.135e-15, "push": 0.0, "vdda_nom": 1.8}
    found.update({f"c_coarse{bit}": 28e-15 * 2 ** bit for bit in range(5)})
    return found


def band_frequencies(known, coarse):
    ends = [fit.frequency_of(known, *state) for state in fit.coarse_states()]
    track = [fit.frequency_of(known, *state) for state in fit.track_states(coarse)]
    prop = [fit.frequency_of(known, *state) for state in fit.prop_states(coarse)]
    return ends, track, prop


def test_band_fit_recovers_a_binary_tank_and_its_codes():
    known = band_tank()
    coarse = fit.nearest_band(band_frequencies(known, 0)[0])
    assert coarse == fit.nearest_codes(known)[0]
    found = fit.solve_band(coarse, *band_frequencies(known, coarse), 1.8)
    for name in ("c_track", "c_prop", "c_fixed", "c_coarse0", "c_coarse4"):
        assert found[name] == pytest.approx(known[name], rel=1e-9), name
    track = fit.track_for(found, coarse)
    assert fit.frequency_of(found, coarse, track, 4) == pytest.approx(3.2e9, rel=1e-12)
    assert round(track) == fit.nearest_codes(known)[1]


def test_band_fit_is_exact_in_its_band_for_a_bank_off_its_binary_weights():
    known = band_tank()
    known["c_coarse3"] *= 1.1
    coarse = fit.nearest_band(band_frequencies(known, 0)[0])
    found = fit.solve_band(coarse, *band_frequencies(known, coarse), 1.8)
    for track in (0, 100, 256):
        assert fit.frequency_of(found, coarse, track, 4) == pytest.approx(fit.frequency_of(known, coarse, track, 4), rel=1e-9)


def test_nearest_band_moves_with_the_target():
    ends = band_frequencies(band_tank(), 0)[0]
    assert fit.nearest_band(ends, ends[0]) == 0 and fit.nearest_band(ends, ends[1]) == 31
    assert fit.nearest_band(ends, 3.1e9) > fit.nearest_band(ends, 3.3e9)


@pytest.mark.parametrize("ends", [[3.0e9, 3.4e9], [3.4e9], [3.4e9, np.nan], [3.4e9, -1.0]])
def test_nearest_band_refuses_garbled_ends(ends):
    with pytest.raises(ValueError):
        fit.nearest_band(ends)


def test_band_fit_refuses_a_bank_that_tunes_the_wrong_way():
    known = band_tank()
    ends, track, prop = band_frequencies(known, 16)
    with pytest.raises(ValueError):
        fit.solve_band(16, ends, track[::-1], prop, 1.8)
    with pytest.raises(ValueError):
        fit.solve_band(16, ends, track, prop[::-1], 1.8)
    with pytest.raises(ValueError):
        fit.solve_band(16, ends, track[:1], prop, 1.8)


def test_fixed_capacitance_can_match_a_proportional_preset():
    known = band_tank()
    moved = dict(known, c_fixed=fit.fixed_for(known, 16, 128, 3.21e9, 3))
    assert fit.frequency_of(moved, 16, 128, 3) == pytest.approx(3.21e9, rel=1e-12)
    assert fit.frequency_of(moved, 16, 128, 4) < 3.21e9


def test_toggles_start_at_their_level_and_alternate():
    points = loop.toggles([1e-9, 3e-9], 1.0, 10e-12)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1.01e-9, 1.0), (3e-9, 1.0), (3.01e-9, 0.0)]
    assert loop.toggles([1e-9, math.inf], 1.0, 10e-12, 1.0) == [(0.0, 1.0), (1e-9, 1.0), (1.01e-9, 0.0)]


def test_toggles_refuse_times_out_of_order():
    with pytest.raises(ValueError):
        loop.toggles([3e-9, 1e-9], 1.0)
    with pytest.raises(ValueError):
        loop.toggles([1e-9, 1.05e-9], 1.0)


def test_short_highs_halve_a_short_gap_only():
    highs = loop.short_highs(np.array([1e-9, 4e-9, 14e-9, 16e-9]))
    assert highs == pytest.approx([1.5e-9, 5e-9, 1e-9, 5e-9])
    points = loop.reference_points(np.array([1e-9, 4e-9, 14e-9, 16e-9]), highs)
    assert np.all(np.diff([time for time, _ in points]) > 0)


def test_reference_pulses_that_overlap_are_refused():
    with pytest.raises(ValueError):
        loop.reference_points(np.array([1e-9, 4e-9]), [5e-9, 5e-9])
    with pytest.raises(ValueError):
        loop.reference_points(np.array([1e-9, 4e-9]), [1e-9])


def test_load_level_is_the_thermometer_of_the_test_load():
    state = {"track": 151, "prop": 3}
    assert [loop.load_level(state, name) for name in ("track150", "track151", "prop2", "prop3")] == [1, 0, 1, 0]
    with pytest.raises((TypeError, AttributeError, KeyError)):
        loop.load_level(state, "coarse2")


def test_spare_reference_sources_stand_in_series_at_zero():
    text = loop.reference_source(np.array([1e-9, 4e-9]), None, 2)
    lines = text.splitlines()
    assert lines[0].startswith("vreference reference_source late0 pwl(")
    assert lines[1:3] == ["vlate0 late0 late1 0", "vlate1 late1 vss 0"]
    assert loop.reference_source(np.array([1e-9, 4e-9])).splitlines()[0].startswith("vreference reference_source vss ")


def test_a_late_pulse_fits_one_alter_command():
    edges = np.array(loop.WARMUP_EDGES + (50.3e-9,))
    text = loop.pwl_values(loop.reference_points([edges[-1]], loop.short_highs(edges)[-1:]), 1.8)
    assert len(text) < loop.COMMAND_LIMIT
    assert text.split()[2:6] == ["5030000e-14", "0", "5040000e-14", "0.9"]


def test_operating_point_holds_only_the_first_divider_clock():
    text = "xdiv0 clk_fb div_rst div_pre0 div0 div0b vdda vss div2\nxdiv1 div0 div_rst div_pre1 div1 div1b vdda vss div2\n"
    held = loop.clock_held(text)
    assert held.splitlines()[0] == "xdiv0 op_clock_held div_rst div_pre0 div0 div0b vdda vss div2"
    assert held.splitlines()[1].startswith("xdiv1 div0 ")
    assert "vop_clock_held op_clock_held vss 0" in held


def test_operating_point_holds_nothing_with_a_behavioural_divider():
    assert loop.clock_held("xdivider d_clk_fb d_div_rst fb fbb vdda vss div_behav\n") is None


def test_operating_point_holds_the_divider_reset_high_in_place_of_its_bridge():
    text = ("adiv_pre0_out [d_div_pre0] [div_pre0] bridge_vddd_out_100\n"
            "adiv_rst_out [d_div_rst] [div_rst] bridge_vddd_out_100\n"
            "xdiv0 clk_fb div_rst div_pre0 div0 div0b vdda vss div2\n")
    held = loop.reset_held(text).splitlines()
    assert held == ["adiv_pre0_out [d_div_pre0] [div_pre0] bridge_vddd_out_100", "vop_reset_held div_rst vss {vddd}",
                    "xdiv0 clk_fb div_rst div_pre0 div0 div0b vdda vss div2"]
    assert loop.reset_held("xdivider d_clk_fb d_div_rst fb fbb vdda vss div_behav\n").count("vop_reset_held") == 0
    with pytest.raises(ValueError):
        loop.reset_held("vdiv_rst div_rst vss 0\nxdiv0 clk_fb div_rst div_pre0 div0 div0b vdda vss div2\n")


def test_divider_ic_takes_only_the_stages_dynamic_nodes():
    nodeset = (".nodeset v(clk_fb)=1.8 v(xdiv0.x)=0.1 v(xdiv0.y)=1.7 v(xdiv0.ck)=1.8\n"
               ".nodeset v(xdiv4.s3)=1.2 v(xdiv4.y4)=0 v(xdiv4.x1)=1.1 v(xbuf.x)=0.5\n")
    assert loop.divider_ic(nodeset) == ".ic v(xdiv0.x)=0.1 v(xdiv0.y)=1.7 v(xdiv4.s3)=1.2 v(xdiv4.y4)=0 v(xdiv4.x1)=1.1\n"
    assert loop.divider_ic(".nodeset v(fb)=0 v(fbb)=1.8\n") == ""
