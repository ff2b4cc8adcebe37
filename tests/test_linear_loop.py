import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import linear_loop as loop  # noqa: E402

PERIOD = 1 / loop.REFERENCE_FREQUENCY
FIT = {"f0": 3.2e9, "ktrack": 170e3, "kprop": 85e3, "push": 15e6 / 3.2e9, "coarse": 13, "track": 181}


# GEAR

def test_gear_register_fields():
    assert loop.gear_steps("tracking", 0x85) == (1.75, 8)
    assert loop.gear_steps("acquisition", 0x85) == (4, 5)
    assert loop.slew_units(0x85) == 8
    assert loop.gear_steps("tracking", 0xFF) == (2.0, 10)
    assert loop.gear_steps("acquisition", 0xFF) == (4, 8)
    assert loop.slew_units(0xFF) == 12
    assert loop.gear_steps("tracking", 0x00) == (1.625, 7)
    assert loop.gear_steps("acquisition", 0x00) == (4, 5)
    assert loop.slew_units(0x00) == 0
    assert loop.gear_steps("tracking", 0x06) == (1.875, 8)
    assert loop.gear_steps("acquisition", 0x60) == (4, 7)
    assert loop.slew_units(0x40) == 4


RESET = """always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            gear_setting <= 8'h5A;
        end else begin
            if (wr) gear_setting <= 8'h11;
        end
"""


def test_gear_reset_is_the_value_in_the_reset_branch():
    assert loop.gear_reset(RESET) == 0x5A
    assert loop.gear_reset(RESET.replace("8'h5A", "8'hA5")) == 0xA5


@pytest.mark.parametrize("text", [
    RESET.replace("gear_setting <= 8'h5A;", ""),
    RESET.replace("gear_setting <= 8'h5A;", "gear_setting <= 8'h5A;\n            gear_setting <= 8'h6B;"),
    RESET.replace("8'h5A", "GEAR_RESET"),
    "",
])
def test_a_missing_or_doubled_gear_reset_fails(text):
    with pytest.raises(ValueError):
        loop.gear_reset(text)


def test_the_loop_takes_gear_from_the_logic_unless_given(monkeypatch):
    monkeypatch.setattr(loop, "gear_reset", lambda text=None: 0x97)
    assert loop.gear_steps("tracking") == (2.0, 8)
    assert loop.gear_steps("acquisition") == (4, 6)
    assert loop.slew_units() == 8
    assert loop.bandwidth(FIT, "tracking", 1.5e-12)["pairs"] == 2.0
    assert loop.bandwidth(FIT, "tracking", 1.5e-12, 0x68)["pairs"] == 1.625


# STEPS

def test_proportional_step_is_the_window_over_f0_squared():
    pair = 8 * 85e3 / 3.2e9 ** 2
    assert loop.pair_step(FIT) == pytest.approx(pair, rel=1e-12)
    assert loop.pair_step(dict(FIT, kprop=78e3)) == pytest.approx(8 * 78e3 / 3.2e9 ** 2, rel=1e-12)
    tracking = loop.loop_steps(FIT, "tracking", 0x85)
    assert tracking == pytest.approx((1.75 * pair, 170e3 * 2.0 ** -8 / 3.2e9 * PERIOD), rel=1e-12)
    acquisition = loop.loop_steps(FIT, "acquisition", 0x85)
    assert acquisition == pytest.approx((4 * pair, 170e3 * 2.0 ** -5 / 3.2e9 * PERIOD), rel=1e-12)
    assert loop.loop_steps(FIT, "tracking", 0x03)[0] == pytest.approx(2 * pair, rel=1e-12)


def test_pair_residue_of_the_step_modulator():
    assert loop.pair_residue(1.625) == pytest.approx(math.sqrt(0.625 * 0.375), rel=1e-12)
    assert loop.pair_residue(1.875) == pytest.approx(math.sqrt(0.875 * 0.125), rel=1e-12)
    assert loop.pair_residue(2.0) == 0.0
    assert loop.pair_residue(4) == 0.0
    for pairs in (0.5, 4.5, "1.75"):
        with pytest.raises(ValueError):
            loop.pair_residue(pairs)


# LINEARISED LOOP

def test_proportional_loop_margin_and_crossover_in_closed_form():
    # L = K a z^-1 / (1 - z^-1) = K a / (z - 1): |L| = 1 where 2 sin(theta/2) = K a, and the phase there is
    # -90 - theta/2.
    gain, step = 0.5e12, 0.2e-12
    product = gain * step
    theta = 2 * math.asin(product / 2)
    found = loop.closed_loop(gain, step, 0.0)
    assert found["unity_hz"] == pytest.approx(theta / (2 * math.pi * PERIOD), rel=1e-4)
    assert found["phase_margin_deg"] == pytest.approx(90 - 0.5 * math.degrees(theta), abs=0.01)
    assert found["stable"]


def test_proportional_loop_bandwidth_in_closed_form():
    # H = K a / (z - c) with c = 1 - K a, so |H|^2 = 1/2 where 1 - 2 c cos(theta) + c^2 = 2 (K a)^2.
    gain, step = 0.5e12, 0.2e-12
    product = gain * step
    pole = 1 - product
    cosine = (1 + pole ** 2 - 2 * product ** 2) / (2 * pole)
    expected = math.acos(cosine) / (2 * math.pi * PERIOD)
    assert loop.closed_loop(gain, step, 0.0)["bw_hz"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("gain, proportional, integral", [(1.2e12, 0.1e-12, 0.004e-12), (0.8e12, 0.25e-12, 0.02e-12),
                                                          (2e12, 0.12e-12, 0.0)])
def test_poles_are_where_the_loop_gain_is_minus_one(gain, proportional, integral):
    for pole in loop.characteristic_roots(gain, proportional, integral):
        accumulate = 1 / (pole - 1)
        assert gain * accumulate * (proportional + integral * accumulate) == pytest.approx(-1, abs=1e-9)


def test_one_cycle_of_latency_in_the_proportional_path():
    # A single early decision moves the next divided edge by a, and the integral starts a cycle later.
    frequency = np.fft.fftfreq(64, PERIOD)
    frequency[0] = 1e-3
    step = 0.1e-12
    path = loop.filter_path(frequency, step, 0.0) * (1 - np.exp(-2j * np.pi * frequency * PERIOD))
    moves = np.real(np.fft.ifft(path))
    assert moves[1] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(np.delete(moves, 1))) < 1e-6 * step
    path = loop.filter_path(frequency, 0.0, step) * (1 - np.exp(-2j * np.pi * frequency * PERIOD)) ** 2
    moves = np.real(np.fft.ifft(path))
    assert moves[2] == pytest.approx(step, rel=1e-6)
    assert np.max(np.abs(np.delete(moves, 2))) < 1e-6 * step


def test_bandwidth_halves_with_twice_the_jitter():
    narrow = loop.bandwidth(FIT, "tracking", 3e-12, 0x85)["unity_mhz"]
    wide = loop.bandwidth(FIT, "tracking", 1.5e-12, 0x85)["unity_mhz"]
    assert wide / narrow == pytest.approx(2.0, rel=0.1)


def test_integral_step_lowers_the_margin():
    plain = loop.closed_loop(0.5e12, 0.2e-12, 0.0)
    integral = loop.closed_loop(0.5e12, 0.2e-12, 0.02e-12)
    assert integral["phase_margin_deg"] < plain["phase_margin_deg"] - 5


@pytest.mark.parametrize("integral", [0.0, 0.02e-12])
def test_large_gain_is_unstable(integral):
    found = loop.closed_loop(12e12, 0.2e-12, integral)
    assert not found["stable"]
    assert found["phase_margin_deg"] <= 0


# GARBLED INPUTS

@pytest.mark.parametrize("fit", [
    {key: value for key, value in FIT.items() if key != "kprop"},
    dict(FIT, kprop=-85e3),
    dict(FIT, ktrack=float("nan")),
    dict(FIT, f0="3.2e9"),
    [3.2e9, 170e3],
])
def test_a_garbled_fit_fails(fit):
    with pytest.raises(ValueError):
        loop.bandwidth(fit, "tracking", 1.5e-12)


@pytest.mark.parametrize("gear, setting, sigma", [
    ("fast", 0x68, 1.5e-12),
    ("tracking", 0x168, 1.5e-12),
    ("tracking", 0x68, 0.0),
    ("tracking", 0x68, -1.5e-12),
    ("tracking", 1.5, 1.5e-12),
    ("acquisition", 0x68, float("inf")),
])
def test_garbled_loop_settings_fail(gear, setting, sigma):
    with pytest.raises(ValueError):
        loop.bandwidth(FIT, gear, sigma, setting)
