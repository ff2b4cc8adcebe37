import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mux  # noqa: E402

NS = 1e-9


def square(period, start, stop, step=1e-12):
    time = np.arange(start, stop, step)
    return time, np.where(((time - start) % period) < period / 2, 1.8, 0.0)


# RUNT PULSES

def test_a_300_ps_pulse_is_a_runt_between_the_slowest_divided_clock_and_the_reference():
    # change at 10 ns from d8 (0.4 GHz, 1.25 ns half period) to the reference
    pulses = [(10.5 * NS, 0.3 * NS, True), (20 * NS, 5 * NS, True)]
    count, found = mux.runts(pulses, [(10 * NS, 3, 4)], 40 * NS)
    assert count == 1 and found[0][1] == pytest.approx(0.3 * NS)


def test_the_same_pulse_counts_in_either_direction_of_the_change():
    pulses = [(10.5 * NS, 0.3 * NS, False)]
    assert mux.runts(pulses, [(10 * NS, 4, 3)], 40 * NS)[0] == 1


def test_a_300_ps_pulse_is_legal_between_the_fastest_clocks():
    # between clk_hs and d2 the limit is 90% of 156 ps
    pulses = [(10.5 * NS, 0.3 * NS, True), (11 * NS, 0.13 * NS, False)]
    count, found = mux.runts(pulses, [(10 * NS, 0, 1)], 40 * NS)
    assert count == 1 and found[0][1] == pytest.approx(0.13 * NS)


def test_off_is_judged_by_the_clock_that_was_running():
    pulses = [(10.5 * NS, 1.0 * NS, True)]
    assert mux.runts(pulses, [(10 * NS, 3, mux.OFF)], 40 * NS)[0] == 1
    assert mux.runts(pulses, [(10 * NS, 4, mux.OFF)], 40 * NS)[0] == 1
    assert mux.runts([(10.5 * NS, 2.0 * NS, True)], [(10 * NS, 3, mux.OFF)], 40 * NS)[0] == 0


# PHASES

def test_phases_of_a_clean_clock_are_half_periods():
    time, signal = square(2.5 * NS, 0.1 * NS, 20 * NS)
    widths = [width for _, width, _ in mux.phases(time, signal, 0.9)]
    assert np.allclose(widths, 1.25 * NS, atol=2e-12)


def test_phases_refuse_a_garbled_waveform():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        mux.phases(time, np.array([0.0, 1.8, 0.0, np.nan, 1.8]), 0.9)
