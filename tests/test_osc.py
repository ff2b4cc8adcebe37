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
