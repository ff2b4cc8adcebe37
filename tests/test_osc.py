import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import osc  # noqa: E402
import oscillator  # noqa: E402

BANK = "xvco.xcoarse."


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


def bank_wave(coarse, rail=1.8, swing=0.4, points=200):
    """A coarse bank in the state its code intends, with the plates of open bits swinging."""
    time = np.linspace(0.0, 3e-9, points)
    wave = {"time": time, "v(vdda_osc)": np.full(points, rail)}
    for bit in range(5):
        closed = bool(coarse >> bit & 1)
        rest = rail * (osc.CLOSED_REST if closed else osc.OPEN_REST)
        ripple = np.zeros(points) if closed else swing * np.sin(2 * np.pi * 3.2e9 * time)
        wave[f"v({BANK}gate{bit})"] = np.full(points, rail if closed else 0.0)
        wave[f"v({BANK}plate{bit}_p)"] = rest + ripple
        wave[f"v({BANK}plate{bit}_n)"] = rest - ripple
    return wave


def test_bank_in_its_intended_state_passes():
    wave = bank_wave(0b01101)
    window = wave["time"] > 1e-9
    lowest, stress = osc.bank_state(wave, 0b01101, window, BANK)
    assert lowest == pytest.approx(0.9 - 0.4, abs=0.01)
    # closed plates rest at 0.225 V under a gate at 1.8 V
    assert stress == pytest.approx(1.8 - 0.225)


def test_bank_with_a_gate_off_its_rail_fails():
    wave = bank_wave(0b01000)
    wave[f"v({BANK}gate3)"][:] = 0.9
    with pytest.raises(osc.common.SimulationError, match="bit 3"):
        osc.bank_state(wave, 0b01000, wave["time"] > 1e-9, BANK)


def test_bank_with_open_plates_at_the_closed_level_fails():
    wave = bank_wave(0)
    for side in "pn":
        wave[f"v({BANK}plate4_{side})"] -= 0.9 - 0.225
    with pytest.raises(osc.common.SimulationError, match="bit 4 \\(open\\) plates"):
        osc.bank_state(wave, 0, wave["time"] > 1e-9, BANK)


def test_bank_that_drifts_off_its_rest_after_the_operating_point_fails():
    wave = bank_wave(31)
    late = wave["time"] > 1e-9
    for side in "pn":
        wave[f"v({BANK}plate2_{side})"][late] += 0.3
    with pytest.raises(osc.common.SimulationError, match="over the measured cycles"):
        osc.bank_state(wave, 31, late, BANK)


def test_deck_writes_the_bank_and_the_tail_current():
    text = osc.deck([(16, 128, 4)], "case", 2.0)
    written = next(line for line in text.splitlines() if line.startswith("write "))
    for name in (f"v({BANK}gate4)", f"v({BANK}plate0_p)", f"v({BANK}plate3_n)", "v(xcoil.mid_p)"):
        assert name in written


def write_raw(path, wave):
    """A binary rawfile in ngspice's layout, for measure()."""
    names = list(wave)
    head = ["Title: case", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(wave['time'])}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([wave[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.tobytes())


def oscillator_wave(coarse, probe=0.01, tail_ma=6.8):
    wave = bank_wave(coarse, points=3000)
    time = wave["time"]
    phase = 2 * np.pi * 3.2e9 * time
    resistance = osc.winding_resistance()
    drop = tail_ma * 1e-3 / 2 * resistance
    wave.update({"v(outp)": 0.8 + 0.5 * np.sin(phase), "v(outn)": 0.8 - 0.5 * np.sin(phase),
                 "v(ind_p)": 0.8 + 0.5 * np.sin(phase), "v(ind_n)": 0.8 - 0.5 * np.sin(phase),
                 "v(ct)": np.full(time.size, 0.8), "i(vosc)": np.full(time.size, -7e-3),
                 "v(xcoil.mid_p)": np.full(time.size, 0.8 - drop), "v(xcoil.mid_n)": np.full(time.size, 0.8 - drop),
                 "v(xbias.start)": np.full(time.size, probe)})
    return wave


def test_measure_reads_frequency_swing_and_tail_current(tmp_path):
    write_raw(tmp_path / "case.raw", oscillator_wave(5))
    found = osc.measure(tmp_path / "case.raw", 1.0, 4, 5, BANK)
    assert found["f_ghz"] == pytest.approx(3.2, rel=1e-4)
    assert found["swing_v"] == pytest.approx(1.0, rel=1e-3)
    assert found["tail_ma"] == pytest.approx(6.8, rel=1e-6)
    assert found["supply_ma"] == pytest.approx(7.0)


def test_measure_refuses_a_bias_whose_probe_is_still_on(tmp_path):
    write_raw(tmp_path / "case.raw", oscillator_wave(5, probe=1.4))
    with pytest.raises(osc.common.SimulationError, match="start-up probe"):
        osc.measure(tmp_path / "case.raw", 1.0, 4, 5, BANK)


def test_measure_refuses_a_bank_off_its_code(tmp_path):
    write_raw(tmp_path / "case.raw", oscillator_wave(5))
    with pytest.raises(osc.common.SimulationError, match="coarse code 7"):
        osc.measure(tmp_path / "case.raw", 1.0, 4, 7, BANK)


# NETLIST NAMES

EXTRACTED = """* vco, extracted
.subckt vco ind_p ind_n ct outp outn en coarse0 vdda vss
X3 xcoarse_plate0_n xcoarse_gate0 xcoarse_plate0_p vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15
X4 xcoarse_gate0 xcoarse_gate0_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
C1 xcoarse_plate0_p vss 1.5f
.ends vco
"""


def test_schematic_bank_is_a_subcircuit_instance():
    assert osc.bank_path(osc.netlist_text()) == "xvco.xcoarse."


def test_extracted_bank_nets_are_flat():
    assert osc.bank_path(EXTRACTED) == "xvco.xcoarse_"


def test_bank_path_reads_only_the_vco():
    # a cell of a similar name that holds the nets does not count
    text = EXTRACTED.replace(".subckt vco ", ".subckt vco_copy ")
    with pytest.raises(ValueError, match="no vco subcircuit"):
        osc.bank_path(text)


def test_vco_without_the_bank_nets_is_refused():
    text = EXTRACTED.replace("xcoarse_plate0_p", "net17")
    with pytest.raises(ValueError, match="neither"):
        osc.bank_path(text)


def test_deck_saves_the_flat_names_of_an_extracted_core(tmp_path, monkeypatch):
    extracted = tmp_path / "vco.spice"
    extracted.write_text(EXTRACTED)
    monkeypatch.setenv("VCO_NETLIST", str(extracted))
    text = osc.deck([(16, 128, 4)], "case", 2.0)
    assert f'.include "{extracted}"' in text and "spice/vco.sp" not in text
    written = next(line for line in text.splitlines() if line.startswith("write "))
    assert "v(xvco.xcoarse_gate4)" in written and "v(xvco.xcoarse_plate0_p)" in written
    assert "xvco.xcoarse." not in text


def test_stand_in_points_the_decks_at_the_core(tmp_path, monkeypatch):
    monkeypatch.setenv("VCO_NETLIST", "")  # restored after the test, which stand_in() alone would not do
    extracted = tmp_path / "vco.spice"
    extracted.write_text(EXTRACTED)
    assert osc.stand_in(extracted, tmp_path / "run") == extracted
    assert f'.include "{extracted}"' in osc.netlist_lines()
    assert "X3 xcoarse_plate0_n" in osc.netlist_text()


def test_stand_in_refuses_a_file_without_a_vco(tmp_path, monkeypatch):
    monkeypatch.setenv("VCO_NETLIST", "")
    other = tmp_path / "other.spice"
    other.write_text(EXTRACTED.replace(".subckt vco ", ".subckt vco_copy "))
    with pytest.raises(ValueError, match="no vco subcircuit"):
        osc.stand_in(other, tmp_path)
    assert osc.os.environ["VCO_NETLIST"] == ""


# BINARY DECKS

def test_binary_deck_holds_one_cell_for_every_code():
    text = osc.deck([(16, 128, 4), (3, 40, 4), (31, 256, 8)], "case", 2.0, binary=True, receivers=True)
    assert text.count(".subckt vco_binary") == 1
    assert "vco_binary\n" in text and "vtrack_group0 track_group0 vss" in text
    assert "vtrack0 " not in text
    assert [line for line in text.splitlines() if line.startswith("alterparam code_t=")] == [
        "alterparam code_t=128", "alterparam code_t=40", "alterparam code_t=256"]
    written = next(line for line in text.splitlines() if line.startswith("write "))
    assert "v(xvco.xcoarse_gate4)" in written and "xvco.xcoarse." not in written


def test_binary_deck_loads_clk_hs_with_the_receivers_only():
    text = osc.deck([(16, 128, 4)], "case", 2.0, binary=True, receivers=True)
    assert "xpost_div2 clk_hs vss post_d2 post_run0 vddd vss postdiv_first" in text
    assert "xmux_c0n clk_hs mux_c0n vddd vss outmux_inv" in text
    assert "xbuf outp outn en clk_fb clk_hs nbias vdda vss outbuf" in text
    assert "xdivider clk_fb divider_rst vss fb_q fb_qb vdda vss div2" in text
    assert "xpost clk_hs" not in text and "xmux clk_hs" not in text and ".nodeset" not in text


def test_first_divider_starts_in_reset_and_leaves_it_before_any_window():
    lines = osc.receiver_lines()
    divider = next(line.split() for line in lines if line.split()[0] == "xdivider")
    source = next(line for line in lines if line.startswith("v") and line.split()[1] == divider[2])
    points = re.fullmatch(r"\S+ \S+ vss pwl\((.*)\)", source)[1].split()
    times = [oscillator.number(time) for time in points[::2]]
    assert times[0] == 0 and points[1] == "{vddd}" and points[-1] == "0"
    assert times == sorted(times)
    assert times[-1] < min(osc.RANGE_WINDOW[0], osc.PRESET_WINDOW[0]) * 1e-9
