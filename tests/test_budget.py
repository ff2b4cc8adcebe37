import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

FIT = {"f0": 3.2e9, "ktrack": 170e3, "kprop": 84e3, "push": -2.5e6 / 3.2e9, "coarse": 13, "track": 181}
MEASURED = {"white": 6e-20, "flicker": 2.6e-13, "buffer_hs": complex(-7e-12, -38e-12), "buffer_fb": complex(-44e-12, -1.5e-12)}
QUIET = dict(white=0.0, flicker=0.0, push=0.0, buffer_hs=0.0, buffer_fb=0.0, supply=0.0, unit=0.0, f0=3.2e9)


def whole_band(inputs, name, gain):
    """A term's variance from 1 Hz to half the reference rate."""
    f = budget.grid(1.0, budget.REFERENCE_FREQUENCY / 2, 400)
    return budget.integrate(f, budget.densities(inputs, f, gain)[name], f[0], f[-1])


# SPECTRA

def test_integral_of_white_frequency_noise():
    f = budget.grid(1e3, 1e8)
    level = 1e-30
    assert budget.integrate(f, level / f ** 2, 1e4, 4e7) == pytest.approx(level * (1 / 1e4 - 1 / 4e7), rel=1e-4)
    assert budget.integrate(f, np.full_like(f, level), 1e4, 4e7) == pytest.approx(level * (4e7 - 1e4), rel=1e-4)


def test_free_oscillator_term_without_loop_gain():
    inputs = budget.Inputs(white=1e-18, flicker=0.0, push=0.0, buffer_hs=0.0, buffer_fb=0.0, supply=0.0,
                          proportional=1e-13, integral=0.0, unit=0.0, f0=3.2e9)
    f = budget.grid(*budget.BAND)
    part = budget.densities(inputs, f, 1e-9)["oscillator"]
    expected = 1e-18 / (2 * math.pi) ** 2 * (1 / budget.BAND[0] - 1 / budget.BAND[1])
    assert budget.integrate(f, part, *budget.BAND) == pytest.approx(expected, rel=1e-3)


def test_modulator_residue_above_the_loop_is_one_unit_over_root_twelve():
    inputs = budget.Inputs(white=0.0, flicker=0.0, push=0.0, buffer_hs=0.0, buffer_fb=0.0, supply=0.0,
                          proportional=1e-13, integral=0.0, unit=0.5e-12, f0=3.2e9)
    f = budget.grid(1e3, budget.REFERENCE_FREQUENCY / 2)
    part = budget.densities(inputs, f, 1e-9)["modulator"]
    assert math.sqrt(budget.integrate(f, part, f[0], f[-1])) == pytest.approx(0.5e-12 / math.sqrt(12), rel=1e-3)


def test_step_modulator_residue_in_a_proportional_loop():
    # With K a = 0.3 the edge follows x[n+1] = 0.7 x[n] + r[n], whose variance is r^2 / (1 - 0.7^2).
    inputs = budget.Inputs(**QUIET, proportional=0.1e-12, integral=0.0, residue=0.05e-12)
    gain = 0.3 / inputs.proportional
    expected = 0.05e-12 ** 2 / (1 - 0.7 ** 2)
    assert whole_band(inputs, "step_modulator", gain) == pytest.approx(expected, rel=2e-3)
    assert whole_band(inputs.moved(residue=0.1e-12), "step_modulator", gain) == pytest.approx(4 * expected, rel=2e-3)


def test_reference_floor_as_timing_density():
    # -150 dBc/Hz is 2e-15 rad^2/Hz, over (2 pi 100 MHz)^2
    assert budget.reference_density(-150.0) == pytest.approx(2e-15 / (2 * math.pi * 1e8) ** 2, rel=1e-12)
    assert budget.reference_density(-140.0) == pytest.approx(10 * budget.reference_density(-150.0), rel=1e-12)


def test_reference_reaches_the_detector_through_the_error_and_the_output_through_the_loop():
    # Proportional loop with pole c = 1 - K a: the closed loop K a z^-1 / (1 - c z^-1) passes (K a)^2 / (1 - c^2)
    # of a white input's variance, and the detector sees the rest less the cross term, 2 / (1 + c).
    density = budget.reference_density(-150.0)
    inputs = budget.Inputs(**QUIET, proportional=0.1e-12, integral=0.0, reference=density)
    gain = 0.3 / inputs.proportional
    pole = 0.7
    white = density * budget.REFERENCE_FREQUENCY / 2
    assert whole_band(inputs, "reference", gain) == pytest.approx(white * 0.3 ** 2 / (1 - pole ** 2), rel=2e-3)
    assert whole_band(inputs, "detector_reference", gain) == pytest.approx(white * 2 / (1 + pole), rel=2e-3)
    assert whole_band(inputs, "step_modulator", gain) == 0.0


def test_spur_ripple_from_buffer_and_pushing():
    # 2 pi 3.2 GHz 35 ps/V = 0.7037 rad/V; -40 dBc is beta = 0.02
    assert budget.spur_ripple(0.0, 3.2e9, 35e-12) == pytest.approx(0.02 / (2 * math.pi * 3.2e9 * 35e-12), rel=1e-9)
    assert budget.spur_ripple(15e6 / 3.2e9, 3.2e9, 0.0) == pytest.approx(0.02 / 0.15, rel=1e-9)
    assert budget.spur_ripple(-15e6 / 3.2e9, 3.2e9, -35e-12) == budget.spur_ripple(15e6 / 3.2e9, 3.2e9, 35e-12)


def test_supply_margin_scales_the_supply_term_to_the_limit():
    inputs = budget.Inputs(white=1e-19, flicker=0.0, push=15e6 / 3.2e9, buffer_hs=25e-12, buffer_fb=25e-12,
                          supply=100e-9, proportional=0.2656e-12, integral=0.0083e-12, unit=0.53e-12, f0=3.2e9)
    factor = budget.largest_before_failure(inputs, "supply", 2.5e-12)
    assert factor > 1
    assert budget.total_jitter(inputs.moved(supply=inputs.supply * factor))[0] == pytest.approx(2.5e-12, rel=1e-3)
    assert budget.largest_before_failure(inputs.moved(supply=inputs.supply * factor * 2), "supply", 2.5e-12) \
        == pytest.approx(0.5, rel=1e-3)


# GARBLED INPUTS

def test_garbled_spectra_fail():
    f = budget.grid(1e3, 1e8)
    with pytest.raises(ValueError):
        budget.integrate(f, np.ones(f.size - 1), 1e4, 1e7)
    with pytest.raises(ValueError):
        budget.integrate(f, -np.ones_like(f), 1e4, 1e7)
    with pytest.raises(ValueError):
        budget.integrate(f, np.ones_like(f), 1e2, 1e7)
    with pytest.raises(ValueError):
        budget.Inputs(white=float("nan"), flicker=0.0, push=0.0, buffer_hs=0.0, buffer_fb=0.0, supply=0.0,
                     proportional=1e-13, integral=0.0, unit=0.0, f0=3.2e9)


@pytest.mark.parametrize("pairs", [1.625, 1.3, 4.5, 0.5])
def test_the_quantised_loop_refuses_a_step_the_logic_cannot_set(pairs):
    inputs = budget.loop_inputs(FIT, MEASURED, "tracking", 0x85)
    if pairs == 1.625:
        budget.quantised_loop(inputs, pairs, 8, cycles=64)
        return
    with pytest.raises(ValueError):
        budget.quantised_loop(inputs, pairs, 8, cycles=64)


def test_garbled_limits_fail(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    monkeypatch.setattr(budget.common, "LIMITS", limits)
    limits.write_text('[[spec]]\nname = "bw_tracking"\nfigure = "model.bw_tracking_mhz"\nmin = 1.4\nmax = 2.8\n')
    with pytest.raises(ValueError):
        budget.bandwidth_limits()
    limits.write_text(limits.read_text() + '[[spec]]\nname = "bw_acquisition"\nfigure = "model.bw_acquisition_mhz"\n')
    with pytest.raises(ValueError):
        budget.bandwidth_limits()
    limits.write_text(limits.read_text() + "max = 8\n")
    assert budget.bandwidth_limits() == {"tracking": (1.4e6, 2.8e6), "acquisition": (None, 8e6)}
    with pytest.raises(ValueError):
        budget.jitter_limit()


# LOOP AND BUDGET TOGETHER

@pytest.mark.parametrize("setting", [0x80, 0x8F])
def test_linearised_loop_agrees_with_the_quantised_loop(setting):
    inputs = budget.loop_inputs(FIT, MEASURED, "tracking", setting)
    jitter, sigma, _ = budget.total_jitter(inputs)
    pairs, shift = budget.gear_steps("tracking", setting)
    check = budget.time_domain_check(inputs, pairs, shift)
    assert check["sigma"] == pytest.approx(sigma, rel=0.15)
    assert check["jitter"] == pytest.approx(jitter, rel=0.25)


def test_loop_inputs_carry_the_gear_and_the_floor():
    tracking = budget.loop_inputs(FIT, MEASURED, "tracking", 0x80)
    pair = 8 * 84e3 / 3.2e9 ** 2
    assert tracking.proportional == pytest.approx(1.625 * pair, rel=1e-12)
    assert tracking.residue == pytest.approx(math.sqrt(0.625 * 0.375) * pair, rel=1e-12)
    assert tracking.reference == pytest.approx(budget.reference_density(-150.0), rel=1e-12)
    assert budget.loop_inputs(FIT, MEASURED, "tracking", 0x83).residue == 0.0
    acquisition = budget.loop_inputs(FIT, MEASURED, "acquisition", 0x80, floor_dbc=-140.0)
    assert acquisition.proportional == pytest.approx(4 * pair, rel=1e-12)
    assert acquisition.residue == 0.0
    assert acquisition.reference == pytest.approx(10 * tracking.reference, rel=1e-12)


LIMITS = {"jitter": 2.5e-12, "tracking": (1.4e6, 2.8e6), "acquisition": (None, 8e6)}


def test_floor_margins_stop_where_a_row_fails():
    tracking = budget.loop_inputs(FIT, MEASURED, "tracking", 0x85)
    acquisition = budget.loop_inputs(FIT, MEASURED, "acquisition", 0x85)
    found = budget.floor_margins(tracking, acquisition, LIMITS)
    assert 0 < found["rise_db"] < 60
    assert found["rise_row"] == "bw_tracking"

    def rows(change):
        scale = 10 ** (change / 10)
        return budget.rows_at(tracking.moved(reference=tracking.reference * scale),
                              acquisition.moved(reference=acquisition.reference * scale), LIMITS)
    held, missed = rows(found["rise_db"] - 0.05), rows(found["rise_db"] + 0.05)
    assert held[1] == [] and missed[1] == ["bw_tracking"]
    assert missed[0]["bw_tracking"] < 1.4e6 < held[0]["bw_tracking"]
    # the tighter the bandwidth row's floor, the less the floor may rise
    tighter = budget.floor_margins(tracking, acquisition, dict(LIMITS, tracking=(1.8e6, 2.8e6)))
    assert tighter["rise_db"] < found["rise_db"]


def test_floor_margins_are_zero_when_a_row_fails_as_assumed():
    tracking = budget.loop_inputs(FIT, MEASURED, "tracking", 0x85)
    acquisition = budget.loop_inputs(FIT, MEASURED, "acquisition", 0x85)
    found = budget.floor_margins(tracking, acquisition, dict(LIMITS, jitter=0.1e-12))
    assert (found["rise_db"], found["fall_db"], found["rise_row"]) == (0.0, 0.0, "jitter")
    with pytest.raises(ValueError):
        budget.floor_margins(tracking.moved(reference=0.0), acquisition, LIMITS)
