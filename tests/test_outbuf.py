import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import outbuf  # noqa: E402

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i(vbuffer) = -3.25000e-08
v(clk_hs) = 1.20000e-05
v(clk_fb) = 3.00000e-06
"""


# POWER-DOWN

def test_powerdown_reads_the_current_into_the_buffer():
    found = outbuf.powerdown(PRINTOUT, 1.8)
    assert found["powerdown_ua"] == pytest.approx(0.0325)
    assert found["powerdown_clk_hs_v"] == pytest.approx(12e-6)
    assert found["powerdown_clk_fb_v"] == pytest.approx(3e-6)


def test_powerdown_keeps_the_clocks_apart():
    text = PRINTOUT.replace("v(clk_fb) = 3.00000e-06", "v(clk_fb) = 7.00000e-04")
    found = outbuf.powerdown(text, 1.8)
    assert found["powerdown_clk_fb_v"] == pytest.approx(7e-4)
    assert found["powerdown_clk_hs_v"] == pytest.approx(12e-6)


@pytest.mark.parametrize("line", ["i(vbuffer)", "v(clk_hs)", "v(clk_fb)"])
def test_powerdown_refuses_a_missing_value(line):
    text = "\n".join(row for row in PRINTOUT.splitlines() if not row.startswith(line))
    with pytest.raises(common.SimulationError):
        outbuf.powerdown(text, 1.8)


@pytest.mark.parametrize("level", ["2.5", "-0.3"])
def test_powerdown_refuses_a_clock_off_the_rails(level):
    with pytest.raises(common.SimulationError):
        outbuf.powerdown(PRINTOUT.replace("1.20000e-05", level), 1.8)


def test_powerdown_refuses_garbled_output():
    with pytest.raises(common.SimulationError):
        outbuf.powerdown("i(vbuffer) = nan-ish\n", 1.8)
