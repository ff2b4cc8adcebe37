import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import amplitude  # noqa: E402
import oscillator  # noqa: E402


def linear_swing(first, step):
    tried = []

    def swing_of(code):
        tried.append(code)
        return first + step * code
    return swing_of, tried


@pytest.mark.parametrize("first, step, code", [(0.50, 0.04, 10), (0.95, 0.04, 0), (0.30, 0.04, 15), (0.88, 0.02, 1),
                                               (0.60, 0.02, 15)])
def test_search_finds_the_smallest_code_that_reaches_the_target(first, step, code):
    swing_of, tried = linear_swing(first, step)
    found, seen = amplitude.search(swing_of)
    assert found == code
    assert len(tried) == 4
    assert set(seen) == set(tried)
    if found < amplitude.FULL:
        assert first + step * found >= amplitude.TARGET_V
    if found > 0:
        assert first + step * (found - 1) < amplitude.TARGET_V


def test_search_clears_the_top_bit_first():
    swing_of, tried = linear_swing(0.50, 0.04)
    amplitude.search(swing_of)
    assert tried == [7, 11, 9, 10]


def test_a_swing_exactly_at_the_target_is_enough():
    found, _ = amplitude.search(lambda code: 0.90 if code >= 6 else 0.80)
    assert found == 6


@pytest.mark.parametrize("bad", [math.nan, None, "0.9"])
def test_search_refuses_a_garbled_swing(bad):
    with pytest.raises(ValueError):
        amplitude.search(lambda code: bad)


def test_given_code_is_taken_and_checked(monkeypatch):
    monkeypatch.setenv("AMP_CODE", "12")
    amplitude.fixed_code.cache_clear()
    assert amplitude.fixed_code() == 12
    monkeypatch.setenv("AMP_CODE", "16")
    amplitude.fixed_code.cache_clear()
    with pytest.raises(ValueError):
        amplitude.fixed_code()


def test_amplitude_lines_drive_each_bit_and_hold_settle_high():
    lines = oscillator.amplitude_lines(6)
    assert lines[0] == ".param code_a=6"
    assert "vamp1 amp1 vss {vddd*(floor(code_a/2)-2*floor(code_a/4))}" in lines
    assert "vamp3 amp3 vss {vddd*(floor(code_a/8)-2*floor(code_a/16))}" in lines
    assert "vsettle settle_n vss {vddd}" in lines
    with pytest.raises(ValueError):
        oscillator.amplitude_lines(16)


def test_core_connects_the_bias_to_the_code_and_settle_lines():
    assert oscillator.core_lines()[0] == "xbias en amp0 amp1 amp2 amp3 settle_n pbias nbias vdda vss bias"
