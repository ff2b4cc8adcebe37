import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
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
    drift = np.array([10000.0, 9999.8, 9999.6, 9999.4, 9999.2]) * 1e-12
    correction = np.array([0.0, 0.5, 0.5, 0.6, 0.7]) * 1e-12
    twin = np.concatenate([[0.0], np.cumsum(drift)])
    run = np.concatenate([[0.0], np.cumsum(drift + correction)])
    assert loop.step_against_twin(run, twin, 1, 1) == pytest.approx(0.575e-12, abs=1e-18)
    assert loop.step_against_twin(run, twin, 1, -1) == pytest.approx(-0.575e-12, abs=1e-18)
    assert loop.step_against_twin(twin, run, 1, 1) == pytest.approx(-0.575e-12, abs=1e-18)


def test_step_against_twin_refuses_unequal_runs():
    edges = np.arange(6) * 10e-9
    with pytest.raises(ValueError):
        loop.step_against_twin(edges, edges[:5], 1, 1)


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

CELL = """* a cell in the shape of the vco
.subckt vco_track_unit tank_p tank_n ctrl vdda vss
xbuf plate ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ comment
xvar plate tank_p plate vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.31
.ends vco_track_unit
.subckt vco_track_row tank_p tank_n t0 t1 vdda vss
xunit0 tank_p tank_n t0 vdda vss vco_track_unit
xunit1 tank_p tank_n t1 vdda vss vco_track_unit
c_row tank_p vss 2f
.ends vco_track_row
.subckt vco ind_p ind_n track0 track1 track2 track3 vdda vss
xrow0 ind_p ind_n track0 track1 vdda vss vco_track_row
xrow1 ind_p ind_n track2 track3 vdda vss vco_track_row
xpair ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends vco
"""


def test_merged_cell_keeps_the_window_and_groups_the_rest(monkeypatch):
    monkeypatch.setattr(loop, "TRACK", [f"track{i}" for i in range(4)])
    text = loop.merged_vco(CELL, 1, 2)
    cells = loop.subcircuits(text)
    body = cells["vco_merged"][2]
    assert [line.split()[3] for line in body if line.split()[-1] == "vco_track_unit"] == ["track1"]
    assert any(line.endswith("vco_track_group n=1") and " track0 " in line for line in body)
    assert any(line.endswith("vco_track_group n=2") and " track3 " in line for line in body)
    assert sum(1 for line in body if line.startswith("c_row_")) == 2
    assert "xpair ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15" in body
    group = cells["vco_track_group"]
    assert group[1].endswith("n=1")
    assert all(line.endswith("m={n}") for line in group[2]) and len(group[2]) == 2
    assert "l=0.31 m={n}" in group[2][1]


def test_merged_cell_refuses_a_unit_holding_a_subcircuit(monkeypatch):
    monkeypatch.setattr(loop, "TRACK", [f"track{i}" for i in range(4)])
    with pytest.raises(ValueError):
        loop.merged_vco(CELL.replace("sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $", "own_switch w=0.42 $"), 1, 2)


def test_merged_cell_needs_the_cells():
    with pytest.raises(ValueError):
        loop.merged_vco(CELL.replace("vco_track_row", "other_row"), 1, 2)


def test_merged_cell_of_the_project_draws_the_window():
    text = loop.merged_vco((Path(__file__).resolve().parent.parent / "spice" / "vco.sp").read_text(), 100, 116)
    body = loop.subcircuits(text)["vco_merged"][2]
    drawn = [line.split()[3] for line in body if line.split()[-1] == "vco_track_unit"]
    assert drawn == [f"track{i}" for i in range(100, 116)]
    assert any(line.endswith("n=100") for line in body) and any(line.endswith("n=140") for line in body)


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
