import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import drift  # noqa: E402
import osc  # noqa: E402


def test_loss_edges_come_from_the_logic():
    assert drift.loss_edges() == (9, 247)
    text = "localparam int UNITS = 512;\n    localparam int EDGE_MARGIN = 16;\n"
    assert drift.loss_edges(text) == (17, 495)


def test_loss_edges_refuse_a_missing_or_impossible_margin():
    with pytest.raises(ValueError):
        drift.loss_edges("localparam int UNITS = 256;\n")
    with pytest.raises(ValueError):
        drift.loss_edges("localparam int UNITS = 256; localparam int EDGE_MARGIN = 200;")


def test_trapezoid_correction_is_the_known_slowing():
    # (2 pi 3.2 GHz 2 ps)^2 / 12 = 1.35e-4, 0.43 MHz at 3.2 GHz; at 1 ps a quarter of it
    measured = 3.2 * (1 - (2 * math.pi * 3.2e9 * 2e-12) ** 2 / 12)
    assert drift.trapezoid_corrected(measured) == pytest.approx(3.2, abs=2e-6)
    assert drift.trapezoid_corrected(3.2, 1.0) - 3.2 == pytest.approx(0.108e-3, rel=0.02)
    with pytest.raises(ValueError):
        drift.trapezoid_corrected(3.2, 100.0)


def test_interpolated_code_is_linear_in_capacitance():
    # 1/f^2 from 1/3.3^2 at code 0 to 1/3.1^2 at code 256
    code = drift.interpolated_code(3.3, 3.1, 0, 256)
    share = (1 / 3.2 ** 2 - 1 / 3.3 ** 2) / (1 / 3.1 ** 2 - 1 / 3.3 ** 2)
    assert code == pytest.approx(256 * share)
    assert 120 < code < 135
    assert drift.interpolated_code(3.3, 3.1, 0, 256, target=3.3) == pytest.approx(0)
    assert drift.interpolated_code(3.3, 3.1, 0, 256, target=3.1) == pytest.approx(256)


def test_interpolated_code_refuses_a_rising_or_garbled_pair():
    with pytest.raises(ValueError):
        drift.interpolated_code(3.1, 3.3, 0, 256)
    with pytest.raises(ValueError):
        drift.interpolated_code(3.2, 3.2, 0, 256)
    with pytest.raises(ValueError):
        drift.interpolated_code(3.3, -1.0, 0, 256)


def test_nearest_band_in_either_order():
    assert drift.nearest_band([12, 13, 14], [3.215, 3.198, 3.180]) == 13
    assert drift.nearest_band([14, 13, 12], [3.180, 3.198, 3.215]) == 13
    assert drift.nearest_band([12, 13], [3.203, 3.190]) == 12
    with pytest.raises(ValueError):
        drift.nearest_band([12, 13], [3.2])


def test_reach_signs():
    # heating: the hot oscillator at the low edge must stay at or above the lock
    assert drift.reach(3.2000, 3.2100, heating=True) == pytest.approx(10.0)
    assert drift.reach(3.2000, 3.1850, heating=True) == pytest.approx(-15.0)
    # cooling: the cold oscillator at the high edge must stay at or below the lock
    assert drift.reach(3.2000, 3.1900, heating=False) == pytest.approx(10.0)
    assert drift.reach(3.2000, 3.2240, heating=False) == pytest.approx(-24.0)


def entry(f_ghz, swing=0.9, tail=6.0):
    return {"f_ghz": f_ghz, "swing_v": swing, "tail_ma": tail}


def test_figures_take_each_direction_from_its_own_runs():
    codes = {drift.COLD: (24, 93), drift.HOT: (21, 155)}
    held = [entry(3.2003), entry(3.1653, 1.33), entry(3.1817, 1.34),
            entry(3.2001, 1.36), entry(3.2396, 0.90), entry(3.2244, 0.91)]
    found = drift.figures(codes, {drift.COLD: 170.0, drift.HOT: 190.0}, held, (9, 247))
    assert (found["heating_coarse"], found["heating_track"]) == (24, 93)
    assert (found["cooling_coarse"], found["cooling_track"]) == (21, 155)
    assert found["heating_drift_mhz"] == pytest.approx(-35.0)
    assert found["cooling_drift_mhz"] == pytest.approx(39.5)
    assert found["reach_heating_mhz"] == pytest.approx(-18.6)
    assert found["reach_cooling_mhz"] == pytest.approx(-24.3)
    assert found["heating_swing_far_v"] == pytest.approx(1.33)
    assert found["heating_unit_lock_khz"] == pytest.approx(170.0)
    assert found["cooling_unit_lock_khz"] == pytest.approx(190.0)
    # hot, band 24: 3.1817 GHz at code 9 and 3.1653 at 93
    assert found["heating_unit_far_khz"] == pytest.approx(16.4e3 / 84)
    # cold, band 21: 3.2396 GHz at code 155 and 3.2244 at 247
    assert found["cooling_unit_far_khz"] == pytest.approx(15.2e3 / 92)


def test_mean_unit_is_positive_in_either_order():
    assert drift.mean_unit_khz(3.2, 3.1744, 0, 128) == pytest.approx(200.0)
    assert drift.mean_unit_khz(3.1744, 3.2, 128, 0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        drift.mean_unit_khz(3.2, 3.1, 5, 5)


def test_held_states_pair_codes_and_temperatures():
    states, heat = drift.held_states({drift.COLD: (24, 93), drift.HOT: (21, 155)}, (9, 247))
    assert states == [(24, 93, 4), (24, 93, 4), (24, 9, 4), (21, 155, 4), (21, 155, 4), (21, 247, 4)]
    assert heat == [drift.COLD, drift.HOT, drift.HOT, drift.HOT, drift.COLD, drift.COLD]


def test_deck_sets_each_state_temperature_after_every_reset():
    text = osc.deck([(16, 128, 4), (16, 9, 4)], "case", 2.0, temperatures=[-40.0, 125.0])
    control = text.split(".control", 1)[1].splitlines()
    for index, line in enumerate(control):
        if line.strip() == "reset":
            assert control[index + 1].startswith("option temp=")
    assert [line for line in control if line.startswith("option temp=")] == [
        "option temp=-40", "option temp=-40", "option temp=125", "option temp=125"]
    with pytest.raises(ValueError):
        osc.deck([(16, 128, 4)], "case", 2.0, temperatures=[-40.0, 125.0])


def test_deck_without_temperatures_is_unchanged():
    text = osc.deck([(16, 128, 4)], "case", 2.0)
    assert "option temp" not in text
