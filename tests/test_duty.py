import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import duty  # noqa: E402


def square(high_fraction, period=312.5e-12, cycles=14, delay=0.0, points=400):
    """A trapezoid clock between 0 and 1.8 V with 20 ps edges, high for the given fraction of each period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) % period) / period
    edge = 20e-12 / period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_fraction) / edge, 0, 1)
    return time, 1.8 * (rise - fall)


# WINDOW

def test_window_spans_the_cycles_after_settling():
    time, signal = square(0.5)
    start, stop = duty.window(time, signal, 0.9, 1e-9, 5)
    # rising crossings at 10 ps past each period start
    assert start == pytest.approx(4 * 312.5e-12 + 10e-12, abs=1e-14)
    assert stop - start == pytest.approx(5 * 312.5e-12, abs=1e-14)


def test_window_fails_when_too_few_edges_follow_settling():
    time, signal = square(0.5, cycles=6)
    with pytest.raises(common.SimulationError):
        duty.window(time, signal, 0.9, 1e-9, 5)


def test_window_fails_on_a_stopped_clock():
    time = np.linspace(0, 5e-9, 2001)
    with pytest.raises(common.SimulationError):
        duty.window(time, np.full_like(time, 1.8), 0.9, 1e-9, 5)


# WORST SAMPLE

def test_worst_is_the_sample_farthest_from_half_in_either_direction():
    assert duty.worst([50.5, 48.7, 51.2]) == 1
    assert duty.worst([51.2, 48.7, 50.5]) == 1
    assert duty.worst([49.0, 51.4, 50.1]) == 1
    assert duty.worst([50.1, 48.8, 51.3]) == 2
    assert duty.worst([51.3, 48.8, 50.1]) == 0


def test_worst_refuses_empty_or_garbled_input():
    with pytest.raises(ValueError):
        duty.worst([])
    with pytest.raises(ValueError):
        duty.worst([50.0, float("nan")])


# DECK

def test_hand_header_loads_the_mismatch_section_and_the_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "ss_hot")
    text = duty.header(7)
    assert text.startswith(f".lib {common.KIT / 'sky130.lib.spice'} ss_mm\n")
    assert ".option seed=7\n" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert ".temp 125" in text
    assert duty.header(8) != text


def test_signoff_header_is_taken_as_given(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert duty.header(3) == f'.include "{tmp_path / "header.spice"}"\n'


def test_deck_runs_the_output_path_into_the_pad_and_writes_clk_out(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    text = duty.deck(4, "case", stop_ns=6, step_ps=2)
    assert "xmux clk_hs d2 d4 d8 vss vss vss vss vss rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux" in text
    assert "xreset reset_source rst_n vddd vss duty_inv" in text
    assert "xpad clk_out vss" in text
    assert "tran 2p 6n 0 2p" in text
    assert "write case.raw v(clk_out)" in text
    assert ".option seed=4" in text


def test_deck_holds_the_converter_outputs_through_the_operating_point_and_kicks_the_tank(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    text = duty.deck(4, "case", stop_ns=6, step_ps=2)
    lines = text.splitlines()
    assert ".ic v(xbuf.bp)={vdd} v(xbuf.bn)=0 v(xbuf.vfil)=1.645" in lines
    kick = [line for line in lines if line.startswith("ikick ind_p ind_n pwl(")]
    assert len(kick) == 1 and " 2m " in kick[0]
    # the transient's own operating point is the only one, and nothing pins the tank
    assert "\nop\n" not in text and "v(ind_p)=" not in text and "tank_cm" not in text
    assert text.index("ikick ") < text.index(".control") < text.index("\ntran ")


def test_each_locked_corner_takes_its_own_codes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    found = {}
    for name in ("tt", "ss_hot", "ff_cold", "ss_cold"):
        monkeypatch.setenv("CORNER", name)
        found[name] = duty.corner_codes()
    assert found["tt"] == (13, 159, 4) and found["ss_hot"] == (5, 123, 4) and found["ff_cold"] == (24, 98, 4)
    assert found["ss_cold"] == duty.osc.PRESET


def test_deck_runs_the_binary_grouped_core_at_the_corner_codes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "ss_hot")
    text = duty.deck(2, "case", stop_ns=6, step_ps=2)
    assert ".subckt vco_binary" in text and " vco_binary\n" in text
    assert ".param code_c=5 code_t=123 code_p=4\n" in text
    assert "vtrack_group0 " in text and "vtrack0 " not in text


# MEASUREMENT

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    head = ["Title: duty case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.tobytes())


def test_measure_reads_both_clocks_after_settling(tmp_path):
    time, out = square(0.47, cycles=30)
    _, fast = square(0.53, cycles=30, delay=40e-12)
    # clk_out sits high before the multiplexer opens, which must not count
    out[time < 2e-9] = 1.8
    write_raw(tmp_path / "case.raw", {"time": time, "v(clk_out)": out, "v(clk_hs)": fast, "v(xbuf.vfil)": np.full_like(time, 1.6)})
    found = duty.measure(tmp_path / "case.raw", 1.8, settle_ns=3.0, cycles=12)
    assert found["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert found["clk_hs_duty_pct"] == pytest.approx(53.0, abs=0.05)
    assert found["f_ghz"] == pytest.approx(3.2, rel=1e-6)
    assert found["mux_share_pct"] == pytest.approx(-6.0, abs=0.05)
    assert found["rail_drift_mv"] == pytest.approx(0.0, abs=1e-9)


# RAIL

def test_rail_drift_is_the_last_period_less_the_first():
    time = np.linspace(0, 10e-9, 10001)
    # falls by 1 mV a ns, with a 3.2 GHz ripple that whole periods average out
    rail = 1.6 - 1e6 * time + 0.02 * np.sin(2 * np.pi * 3.2e9 * time)
    start, cycles = 4e-9, 8
    stop = start + cycles * 312.5e-12
    # the two period means are 7 periods apart, 2.1875 ns
    assert duty.rail_drift(time, rail, start, stop, cycles) == pytest.approx(-2.1875, abs=0.01)
    assert duty.rail_drift(time, rail[::-1].copy(), start, stop, cycles) == pytest.approx(2.1875, abs=0.01)


def test_measure_fails_while_the_rail_still_settles(tmp_path):
    time, out = square(0.5, cycles=30)
    rail = 1.6 - 1e6 * time  # 1 mV a ns, so about 3.4 mV across twelve periods
    write_raw(tmp_path / "case.raw", {"time": time, "v(clk_out)": out, "v(clk_hs)": out, "v(xbuf.vfil)": rail})
    with pytest.raises(common.SimulationError, match="rail"):
        duty.measure(tmp_path / "case.raw", 1.8, settle_ns=3.0, cycles=12)


def test_rail_drift_refuses_a_window_without_samples():
    time = np.linspace(0, 1e-9, 3)
    with pytest.raises(common.SimulationError):
        duty.rail_drift(time, np.full_like(time, 1.6), 4e-9, 6.5e-9, 8)


def test_each_locked_corner_holds_its_rail_and_a_crossing_does_not(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    for name, level in (("tt", "1.645"), ("ss_hot", "1.544"), ("ff_cold", "1.752")):
        monkeypatch.setenv("CORNER", name)
        assert f" v(xbuf.vfil)={level}" in duty.operating_point_lines()[0]
    monkeypatch.setenv("CORNER", "ss_cold")
    assert "vfil" not in duty.operating_point_lines()[0]


def test_measure_fails_when_clk_out_stays_high(tmp_path):
    time, fast = square(0.5, cycles=30)
    write_raw(tmp_path / "case.raw", {"time": time, "v(clk_out)": np.full_like(time, 1.8), "v(clk_hs)": fast,
                                      "v(xbuf.vfil)": np.full_like(time, 1.6)})
    with pytest.raises(common.SimulationError):
        duty.measure(tmp_path / "case.raw", 1.8, settle_ns=3.0, cycles=12)


def test_measure_fails_on_a_missing_vector(tmp_path):
    time, out = square(0.5, cycles=30)
    write_raw(tmp_path / "case.raw", {"time": time, "v(clk_out)": out})
    with pytest.raises(KeyError):
        duty.measure(tmp_path / "case.raw", 1.8, settle_ns=3.0, cycles=12)


def test_seed_zero_draws_no_mismatch(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    text = duty.header(0)
    assert text == common.header()
    assert "_mm" not in text and "seed" not in text


# RUNS BY HAND

def test_a_failed_sample_is_returned_with_its_reason(monkeypatch, tmp_path):
    def broken(*arguments, **keywords):
        raise common.SimulationError("ngspice case: exit 1")
    monkeypatch.setattr(duty.common, "run", broken)
    figures, failure = duty.sample(3, tmp_path, (16, 128, 4), 11.0, 6.0, 12, 5.0)
    assert figures is None and "exit 1" in failure


def fake_samples(monkeypatch, table):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(duty, "sample", lambda seed, *rest: table[seed])
    monkeypatch.setattr(duty.common, "folder", lambda name: Path("."))


def test_by_hand_the_worst_sample_is_printed(monkeypatch, capsys):
    def figures(duty_pct, hs):
        return {"duty_pct": duty_pct, "clk_hs_duty_pct": hs, "mux_share_pct": duty_pct - hs, "f_ghz": 3.2,
                "rail_drift_mv": 0.4, "ngspice_s": 90.0}, None
    fake_samples(monkeypatch, {1: figures(50.4, 49.0), 2: figures(48.2, 50.3), 3: figures(51.1, 52.5)})
    monkeypatch.setattr(sys, "argv", ["duty.py", "--samples", "3"])
    assert duty.main() == 0
    found = common.values(capsys.readouterr().out)
    assert found["duty_pct"] == pytest.approx(48.2)
    assert found["clk_hs_duty_pct"] == pytest.approx(52.5)
    assert found["mux_share_pct"] == pytest.approx(-2.1)


def test_by_hand_a_failed_sample_fails_the_run_and_gives_no_figure(monkeypatch, capsys):
    good = {"duty_pct": 50.4, "clk_hs_duty_pct": 49.0, "mux_share_pct": 1.4, "f_ghz": 3.2, "rail_drift_mv": 0.4,
            "ngspice_s": 90.0}
    fake_samples(monkeypatch, {1: (good, None), 2: (None, "SimulationError: 0 rising edges"), 3: (good, None)})
    monkeypatch.setattr(sys, "argv", ["duty.py", "--samples", "3"])
    assert duty.main() == 1
    out = capsys.readouterr().out
    assert "seed   2: failed" in out
    assert "duty_pct" not in common.values(out)


def test_cells_may_come_from_a_folder_of_copies(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ValueError):
        duty.netlist(tmp_path)
    for name in ("bias", "coil", "vco", "outbuf", "ampdet", "div2", "refbuf", "bbpd", "propwin", "postdiv", "outmux"):
        (tmp_path / f"{name}.sp").write_text("")
    text = duty.netlist(tmp_path)
    assert f'.include "{tmp_path.resolve() / "outbuf"}.sp"' in text
    assert str(common.ROOT / "spice") not in text
