import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402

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
    text = loop.reference_source(1e-9, 4, 30e-12, 2)
    times = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()[0::2]]
    rising = [times[index] for index in range(1, len(times), 6)]
    assert rising[:2] == pytest.approx([1e-9, 11e-9], abs=1e-18)
    assert rising[2:] == pytest.approx([21.03e-9, 31.03e-9], abs=1e-18)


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
