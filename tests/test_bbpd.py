import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bbpd  # noqa: E402


def trapezoid(t, rise, fall, high=1.8):
    """0 V, a 0.1 ns ramp up at rise, high, a 0.1 ns ramp down at fall."""
    return np.interp(t, [0.0, rise, rise + 0.1, fall, fall + 0.1, 20.0], [0.0, 0.0, high, high, 0.0, 0.0])


def test_settled_is_the_entry_into_the_band():
    t = np.linspace(0.0, 10.0, 1001)
    signal = trapezoid(t, 2.0, 30.0)
    # 90% of 1.8 V is reached 0.09 ns into the ramp
    assert bbpd.settled(t, signal, 1.8, 0.18, 1.0) == pytest.approx(2.09)


def test_settled_is_the_start_when_the_signal_never_leaves():
    t = np.linspace(0.0, 10.0, 1001)
    signal = trapezoid(t, 2.0, 30.0)
    assert bbpd.settled(t, signal, 1.8, 0.18, 3.0) == 3.0


def test_settled_takes_the_last_entry_after_a_glitch():
    t = np.linspace(0.0, 10.0, 1001)
    signal = trapezoid(t, 2.0, 30.0) - trapezoid(t, 5.0, 5.3, 0.9)
    # the dip to 0.9 V ends with a ramp back to 1.8 V from 5.3 to 5.4 ns
    assert bbpd.settled(t, signal, 1.8, 0.18, 1.0) == pytest.approx(5.38)


def test_steady_measures_both_sides_of_the_moment():
    t = np.linspace(0.0, 12.0, 1201)
    signal = trapezoid(t, 2.0, 8.0)
    before, after = bbpd.steady(t, signal, 1.8, 0.18, 5.0)
    # in the band from 2.09 ns to 8.01 ns
    assert before == pytest.approx(5.0 - 2.09)
    assert after == pytest.approx(8.01 - 5.0)


def test_steady_is_none_on_a_side_that_never_leaves():
    t = np.linspace(0.0, 12.0, 1201)
    signal = np.interp(t, [0.0, 8.0, 8.1, 20.0], [1.8, 1.8, 0.0, 0.0])
    before, after = bbpd.steady(t, signal, 1.8, 0.18, 5.0)
    assert before is None
    assert after == pytest.approx(3.01)
