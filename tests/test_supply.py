import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import supply  # noqa: E402

CARRIER = 3e9
RIPPLE = 0.02
RIPPLE_HZ = 20e6
START = 5e-9
LEVEL = 0.9
DELAY = 150e-12


def waves(pushing=0.0, in_phase=0.0, quadrature=0.0):
    """Tank and clk_hs of a run from 25 to 77.5 ns whose tank frequency moves by pushing (Hz/V) and whose buffer
    delay moves by in_phase and quadrature (s/V) under a ripple of RIPPLE from START."""
    time = np.arange(25e-9, 77.5e-9, 1e-12)
    omega = 2 * np.pi * RIPPLE_HZ
    angle = omega * (time - START)

    def phase(at):
        return 2 * np.pi * CARRIER * at + 2 * np.pi * pushing * RIPPLE / omega * (1 - np.cos(omega * (at - START)))

    delay = DELAY + RIPPLE * (in_phase * np.sin(angle) + quadrature * np.cos(angle))
    tank = 0.4 * np.sin(phase(time))
    clock = LEVEL + LEVEL * np.tanh(4 * np.sin(phase(time - delay)))
    return {"time": time, "v(ind_p)": 0.8 + tank, "v(ind_n)": 0.8 - tank, "v(clk_hs)": clock}


def sources(**rippled):
    return supply.tie_sources(waves(), waves(**rippled), LEVEL, RIPPLE, RIPPLE_HZ, START)


def test_pushing_alone_stays_in_the_tank():
    found = sources(pushing=10e6)
    expected = 2 * 10e6 * RIPPLE / (CARRIER * 2 * np.pi * RIPPLE_HZ)
    assert found["pushing_mhz_per_v"] == pytest.approx(10.0, rel=0.02)
    assert found["tank_tie_pp_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert found["buffer_tie_pp_ps"] < 0.02
    assert abs(found["buffer_ps_per_v"]) < 1 and abs(found["buffer_quadrature_ps_per_v"]) < 1


@pytest.mark.parametrize("in_phase, quadrature", [(-60e-12, 30e-12), (30e-12, -60e-12)])
def test_buffer_delay_alone_keeps_its_sign_and_phase(in_phase, quadrature):
    found = sources(in_phase=in_phase, quadrature=quadrature)
    assert found["buffer_ps_per_v"] == pytest.approx(in_phase * 1e12, abs=1)
    assert found["buffer_quadrature_ps_per_v"] == pytest.approx(quadrature * 1e12, abs=1)
    assert found["buffer_tie_pp_ps"] == pytest.approx(2 * RIPPLE * np.hypot(in_phase, quadrature) * 1e12, rel=0.03)
    assert found["tank_tie_pp_ps"] < 0.02 and found["pushing_mhz_per_v"] < 0.2


def test_both_sources_add_up_to_the_clock():
    clean, rippled = waves(), waves(pushing=-20e6, in_phase=-50e-12)
    found = supply.tie_sources(clean, rippled, LEVEL, RIPPLE, RIPPLE_HZ, START)
    assert found["pushing_mhz_per_v"] == pytest.approx(20.0, rel=0.02)
    assert found["buffer_ps_per_v"] == pytest.approx(-50, abs=1)
    clock = supply.timing.tie_peak_to_peak(supply.rising_edges(rippled, "clk_hs", LEVEL),
                                           supply.rising_edges(clean, "clk_hs", LEVEL)) * 1e12
    # a quarter cycle apart, so the peaks add as a root sum of squares
    assert clock == pytest.approx(np.hypot(found["tank_tie_pp_ps"], found["buffer_tie_pp_ps"]), rel=0.03)


def test_ripple_terms_of_a_known_sine():
    times = np.linspace(10e-9, 70e-9, 400)
    angle = 2 * np.pi * RIPPLE_HZ * (times - START)
    error = 1e-12 + RIPPLE * (-40e-12 * np.sin(angle) + 15e-12 * np.cos(angle))
    in_phase, quadrature = supply.ripple_terms(times, error, RIPPLE, RIPPLE_HZ, START)
    assert in_phase == pytest.approx(-40e-12, rel=1e-6)
    assert quadrature == pytest.approx(15e-12, rel=1e-6)


def test_split_fails_without_the_tank():
    rippled = waves(pushing=10e6)
    del rippled["v(ind_n)"]
    with pytest.raises(KeyError):
        supply.tie_sources(waves(), rippled, LEVEL, RIPPLE, RIPPLE_HZ, START)
    still = waves()
    still["v(ind_p)"] = still["v(ind_n)"] = np.full(still["time"].size, 0.8)
    with pytest.raises(common.SimulationError):
        supply.tie_sources(waves(), still, LEVEL, RIPPLE, RIPPLE_HZ, START)
