import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402


# CROSSINGS

def test_crossings_of_a_sine_fall_on_its_known_times():
    time = np.linspace(0, 1e-9, 2001)
    signal = np.sin(2 * np.pi * 3.2e9 * time)
    rising = common.crossings(time, signal, 0.0)
    falling = common.crossings(time, signal, 0.0, rising=False)
    period = 1 / 3.2e9
    assert np.allclose(np.diff(rising), period, rtol=1e-4)
    assert np.allclose(falling[:2], [period / 2, 1.5 * period], atol=1e-14)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0])
    assert common.crossings(time, np.array([0.0, 0.0, 1.0]), 0.25)[0] == pytest.approx(1.25)
    assert common.crossings(time, np.array([1.0, 1.0, 0.0]), 0.25, rising=False)[0] == pytest.approx(1.75)
    assert common.crossings(time, np.array([1.0, 1.0, 0.0]), 0.25).size == 0


def test_crossings_refuse_a_signal_that_is_not_finite():
    with pytest.raises(ValueError):
        common.crossings(np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0]), 0.5)


def test_crossings_refuse_arrays_of_different_length():
    with pytest.raises(ValueError):
        common.crossings(np.arange(4.0), np.arange(3.0), 1.0)


# VALUES

def test_values_read_names_and_numbers():
    text = "fpreset_ghz = 3.2015\nnoise line\nswing_v = 8.1e-01\nswing_v = 0.79  \n"
    assert common.values(text) == {"fpreset_ghz": 3.2015, "swing_v": 0.79}


def test_values_skip_words_that_are_no_number():
    assert common.values("hold_cycles = nan\nlock = high\n") == {}


# RAW FILES

def write_raw(path, names, table, flags="real"):
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_read_raw_returns_each_vector(tmp_path):
    table = np.array([[0.0, 1.0, -1.0], [1e-12, 2.0, -2.0], [2e-12, 3.0, -3.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], table)
    data = common.read_raw(tmp_path / "a.raw")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["v(b)"], [-1.0, -2.0, -3.0])


def test_read_raw_fails_on_a_cut_file(tmp_path):
    table = np.zeros((4, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    (tmp_path / "a.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(ValueError):
        common.read_raw(tmp_path / "a.raw")


def test_read_raw_fails_on_a_file_with_no_data(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\n")
    with pytest.raises(ValueError):
        common.read_raw(tmp_path / "a.raw")


# HEADERS

def test_by_hand_header_loads_the_corner_and_its_passives(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "ss_hot")
    text = common.header()
    assert "sky130.lib.spice ss" in text
    assert "parameters_res_high" in text and "parameters_cap_high" in text
    assert ".temp 125" in text and "vdd=1.71" in text


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("CORNER", "nokit")
    with pytest.raises(KeyError):
        common.header()


def test_mismatch_header_takes_the_kit_mismatch_section_and_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "ss_hot")
    lines = common.mismatch_header(7).splitlines()
    assert lines[0].endswith(" ss_mm")
    assert lines[-1] == ".option seed=7"
    assert any("parameters_res_high" in line for line in lines)


def test_mismatch_header_refuses_an_unexpected_model_line(monkeypatch):
    monkeypatch.setattr(common, "header", lambda: ".include nokit.spice\n")
    with pytest.raises(common.SimulationError):
        common.mismatch_header(1)
