import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402


def test_overlap_is_the_shared_share_of_the_narrower_band():
    high = np.array([3.30, 3.25])
    low = np.array([3.20, 3.10])
    # bands 3.20-3.30 and 3.10-3.25 share 0.05 of the narrower 0.10
    assert osc.overlap(high, low) == pytest.approx(0.5)


def test_overlap_takes_the_worst_pair_in_either_order():
    high = np.array([3.40, 3.32, 3.25])
    low = np.array([3.30, 3.20, 3.12])
    forward = osc.overlap(high, low)
    assert forward == pytest.approx(min((3.32 - 3.30) / 0.10, (3.25 - 3.20) / 0.12))
    assert osc.overlap(high[::-1], low[::-1]) == pytest.approx(forward)


def test_overlap_is_negative_for_a_gap():
    assert osc.overlap(np.array([3.3, 3.1]), np.array([3.2, 3.0])) == pytest.approx(-1.0)


def test_overlap_refuses_garbled_bands():
    with pytest.raises(ValueError):
        osc.overlap(np.array([3.2, 3.1]), np.array([3.3, 3.0]))
    with pytest.raises(ValueError):
        osc.overlap(np.array([3.2]), np.array([3.1]))


def test_a_state_may_carry_a_supply_offset():
    assert osc.state_codes((16, 128, 4)) == (16, 128, 4, 0.0)
    assert osc.state_codes((16, 128, 4, -0.05)) == (16, 128, 4, -0.05)
    with pytest.raises(ValueError):
        osc.state_codes((16, 128))


def test_deck_moves_both_oscillator_supplies_and_takes_the_step():
    text = osc.deck([(16, 128, 4), (16, 100, 4), (16, 128, 4, 0.05)], "case", 2.0, step_ps=0.5)
    assert "vsupply vdda vss {vdd+supply_dv}" in text
    assert "vosc vdda_osc vss {vdd+supply_dv}" in text
    # one operating point for each supply level, in order
    assert text.count("\nop\n") == 2
    assert text.index("alterparam supply_dv=0.0\n") < text.index("alterparam supply_dv=0.05\n")
    assert text.count("tran 0.5p 2.0n 0 0.5p") == 3


def test_deck_loads_clk_hs_with_the_output_path():
    text = osc.deck([(16, 128, 4)], "case", 2.0)
    assert "xpost clk_hs vss vss vss d2 d4 d8 vddd vss postdiv" in text
    assert "xmux clk_hs d2 d4 d8 vss vss vss vss vss vddd ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux" in text
    assert f"tran {osc.STEP_PS:g}p 2.0n 0 {osc.STEP_PS:g}p" in text
