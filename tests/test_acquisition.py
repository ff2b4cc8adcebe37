import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import acquisition  # noqa: E402

QUIET = dict(frequency=0.0, sigma=0.0)


# LOOP STEPS

def test_a_decision_moves_the_next_edge_through_the_window():
    lateness, decisions = acquisition.simulate(8, phase=1e-12, step=0.2e-12, unit=1e-18, shift=12, slew=0, **QUIET)
    assert lateness[:6] == pytest.approx([1.0e-12, 0.8e-12, 0.6e-12, 0.4e-12, 0.2e-12, 0.0], abs=1e-16)
    assert list(decisions[:5]) == [-1] * 5


def test_the_integral_moves_the_edge_one_cycle_later():
    lateness, _ = acquisition.simulate(4, phase=1e-12, step=1e-18, unit=1e-12, shift=0, slew=0, **QUIET)
    assert lateness == pytest.approx([1e-12, 1e-12, 0.0, -2e-12], abs=1e-16)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_slew_term_starts_after_six_agreeing_decisions(sign):
    # An early edge (sign -1) adds units, which make the edges later. The run without the slew term keeps the
    # integrator's own moves out of the comparison.
    settings = dict(phase=sign * 100e-12, step=1e-18, unit=1e-12, shift=12, **QUIET)
    lateness, decisions = acquisition.simulate(10, slew=8, **settings)
    plain, _ = acquisition.simulate(10, slew=0, **settings)
    assert list(decisions) == [-sign] * 10
    moves = np.diff(lateness - plain) * 1e12
    assert moves[:6] == pytest.approx([0.0] * 6, abs=1e-3)
    assert moves[6:] == pytest.approx([-sign * 8.0] * 3, abs=1e-3)


def test_the_slew_term_waits_for_the_logic_s_run_of_twelve():
    settings = dict(phase=100e-12, step=1e-18, unit=1e-12, shift=12, **QUIET)
    lateness, _ = acquisition.simulate(16, slew=4, run_to_slew=12, **settings)
    plain, _ = acquisition.simulate(16, slew=0, **settings)
    moves = np.diff(lateness - plain) * 1e12
    assert moves[:12] == pytest.approx([0.0] * 12, abs=1e-3)
    assert moves[12:] == pytest.approx([-4.0] * 3, abs=1e-3)
    with pytest.raises(ValueError):
        acquisition.simulate(16, slew=4, run_to_slew=0, **settings)


def test_the_slew_term_stops_at_the_first_disagreeing_decision():
    # Four units a cycle from the seventh period carry the edge through the threshold at the 26th edge.
    lateness, decisions = acquisition.simulate(40, phase=-80e-12, step=1e-18, unit=1e-12, shift=12, slew=4, **QUIET)
    flip = int(np.nonzero(decisions < 0)[0][0])
    assert flip == 26
    moves = np.diff(lateness) * 1e12
    assert moves[flip] == pytest.approx(4.0, abs=1e-3)       # code set at the flip's edge from the decision before
    assert moves[flip + 1] == pytest.approx(0.0, abs=1e-3)


def test_frequency_error_moves_the_edges_each_cycle():
    lateness, _ = acquisition.simulate(3, phase=100e-12, frequency=1e6, sigma=0.0, step=1e-18, unit=1e-18, slew=0)
    assert np.diff(lateness) == pytest.approx([-3.125e-12] * 2, rel=1e-6)
    lateness, _ = acquisition.simulate(3, phase=100e-12, frequency=-2e6, sigma=0.0, step=1e-18, unit=1e-18, slew=0)
    assert np.diff(lateness) == pytest.approx([6.25e-12] * 2, rel=1e-6)


def test_runs_repeat_with_their_seed():
    first, _ = acquisition.simulate(300, seed=3)
    again, _ = acquisition.simulate(300, seed=3)
    other, _ = acquisition.simulate(300, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# SETTLING

def test_settling_is_the_last_exit_from_the_window():
    trace = np.array([20, 15, 5, 12, 3, 0, -9, 4] + [1] * 10) * 1e-12
    assert acquisition.settling_cycles(trace, limit=10) == 4
    assert acquisition.settling_cycles(np.zeros(12), limit=10) == 0
    late = np.concatenate([np.zeros(11), [11e-12], np.zeros(3)])
    assert acquisition.settling_cycles(late, limit=10) is None
    assert acquisition.settling_cycles(-late, limit=12) == 12


@pytest.mark.parametrize("trace", [np.zeros(10), np.array([0.0] * 20 + [np.nan]), np.zeros((20, 2))])
def test_a_garbled_or_short_trace_fails(trace):
    with pytest.raises(ValueError):
        acquisition.settling_cycles(trace, limit=10)


@pytest.mark.parametrize("options", [dict(step=-0.2e-12), dict(unit=0.0), dict(sigma=float("nan")), dict(shift=13),
                                     dict(slew=-4), dict(slew=8.0), dict(phase="312e-12")])
def test_garbled_loop_settings_fail(options):
    with pytest.raises(ValueError):
        acquisition.simulate(10, **options)


# ACQUISITION FROM ONE CYCLE AND 1 MHZ

@pytest.mark.parametrize("phase", [312e-12, -312e-12])
def test_four_slew_units_acquire_within_the_integral_ramp(phase):
    for seed in (1, 2, 3):
        found = acquisition.acquire(4, phase, seed)
        assert found["settled"] is not None and found["settled"] < 300
        assert found["tail"] < 8e-12


def test_sixteen_slew_units_leave_a_limit_cycle():
    for seed in (1, 2, 3):
        found = acquisition.acquire(16, 312e-12, seed)
        assert found["settled"] is None
        assert found["tail"] > 15e-12


def test_no_slew_term_does_not_acquire_within_the_limit():
    found = acquisition.acquire(0, 312e-12, 1)
    assert found["settled"] is None and found["tail"] > 100e-12
