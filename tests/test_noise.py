import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import phase_noise as noise  # noqa: E402

FIT = {"f0": 3.2e9, "ktrack": 170e3, "kprop": 85e3, "push": 15e6 / 3.2e9, "coarse": 13, "track": 181}


# KICKS

def test_kick_response_reads_a_known_sensitivity():
    f0, charge = 3.2e9, 1e-15
    period = 1 / f0
    plan = noise.kick_plan(period, phases=8, spacing=6)
    stop = plan[-1][0] + 6.5 * period
    time = np.arange(0, stop, period / 400)
    # Each kick moves every later edge by 0.1 ps cos(2 pi x) (+ 0.05 ps for the centre tap).
    shift = np.zeros_like(time)
    expected = {"ind_p": [], "ct": []}
    for instant, node in plan:
        phase = (instant * f0) % 1.0
        delay = 0.1e-12 * math.cos(2 * math.pi * phase) + (0.05e-12 if node == "ct" else 0.0)
        expected[node].append((phase, delay / charge))
        shift = shift + np.where(time > instant, delay, 0.0)
    reference = np.sin(2 * np.pi * f0 * time)
    kicked = np.sin(2 * np.pi * f0 * (time - shift))
    found = noise.kick_response(time, reference, time, kicked, plan, stop, period, charge)
    for node in ("ind_p", "ct"):
        phases, values = np.array(expected[node]).T
        distance = np.abs(found[node][:, 0] - phases)
        assert np.all(np.minimum(distance, 1 - distance) < 1e-3)
        assert found[node][:, 1] == pytest.approx(values, abs=2e-3 * 0.1e-12 / charge)


def ripple_run(sign, f0=3.2e9, vdd=1.8):
    time = np.arange(0, noise.RIPPLE_SETTLE + 1 / noise.SPUR_FREQUENCY, 1 / f0 / 400)
    angle = 2 * np.pi * noise.SPUR_FREQUENCY * (time - noise.RIPPLE_SETTLE)
    on = time > noise.RIPPLE_SETTLE
    supply = vdd + sign * noise.RIPPLE * np.where(on, np.sin(angle), 0.0)
    # 35 ps/V in phase and 10 ps/V in quadrature on about 100 ps of delay, which drifts by 3 ps over the run
    modulation = sign * noise.RIPPLE * np.where(on, -35e-12 * np.sin(angle) + 10e-12 * np.cos(angle), 10e-12)
    delay = 100e-12 + 3e-12 * time / time[-1] + modulation
    inputs = 0.4 * np.sin(2 * np.pi * f0 * time)
    output = supply / 2 + 0.9 * np.sin(2 * np.pi * f0 * (time - delay))
    return time, inputs, -inputs, output, supply


def test_ripple_sensitivity_reads_a_known_delay_modulation():
    found = noise.ripple_sensitivity(ripple_run(1), ripple_run(-1), 1 / 3.2e9)
    assert found["in_phase"] == pytest.approx(-35e-12, rel=0.02)
    assert found["quadrature"] == pytest.approx(10e-12, rel=0.05)
    assert found["delay"] == pytest.approx(101.5e-12, rel=0.02)
    swapped = noise.ripple_sensitivity(ripple_run(-1), ripple_run(1), 1 / 3.2e9)
    assert swapped["in_phase"] == pytest.approx(35e-12, rel=0.02)


def test_ripple_sensitivity_refuses_a_dead_output():
    time, inputs_p, inputs_n, output, supply = ripple_run(1)
    dead = (time, inputs_p, inputs_n, np.zeros_like(time), supply)
    with pytest.raises(noise.common.SimulationError):
        noise.ripple_sensitivity(dead, ripple_run(-1), 1 / 3.2e9)


def test_kick_response_refuses_a_tank_still_starting():
    f0 = 3.2e9
    plan = noise.kick_plan(1 / f0, phases=4, spacing=6)
    stop = plan[-1][0] + 6.5 / f0
    time = np.arange(0, stop, 1 / f0 / 200)
    growing = np.sin(2 * np.pi * f0 * time) * np.minimum(1.0, time / (stop / 2))
    with pytest.raises(noise.common.SimulationError):
        noise.kick_response(time, growing, time, growing, plan, stop, 1 / f0, 1e-15)


def test_kick_response_refuses_a_dead_tank():
    time = np.linspace(0, 20e-9, 20001)
    flat = np.full_like(time, 0.1)
    with pytest.raises(noise.common.SimulationError):
        noise.kick_response(time, flat, time, flat, noise.kick_plan(1 / 3.2e9, 4, 4), 19e-9, 1 / 3.2e9, 1e-15)


def test_fourier_fit_recovers_a_series():
    phase = np.arange(20) / 20
    value = 0.3 + 1.5 * np.cos(2 * np.pi * phase) - 0.7 * np.sin(4 * np.pi * phase)
    coefficients = noise.fourier_fit(phase, value, 4)
    assert coefficients[:5] == pytest.approx([0.3, 1.5, 0.0, 0.0, -0.7], abs=1e-9)
    assert noise.fourier_value(coefficients, 0.125) == pytest.approx(0.3 + 1.5 * math.cos(math.pi / 4) - 0.7, abs=1e-9)


# NETLIST AND NOISE VECTORS

def deck_lines(text):
    """Deck lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def names_of(lines):
    return {line.split()[0] for line in lines if not line.startswith("*")}


def test_kick_deck_takes_the_binary_vco_and_the_receivers_at_the_fit_codes():
    plan = noise.kick_plan(1 / 3.2e9)
    lines = deck_lines(noise.kick_deck(FIT, plan, 1.5e-12, plan[-1][0] + 1e-9, "kicked"))
    instances = [line for line in lines if line.startswith("xvco ")]
    assert len(instances) == 1 and instances[0].split()[-1] == "vco_binary"
    assert sum(line.startswith(".subckt vco_binary ") for line in lines) == 1
    names = names_of(lines)
    assert {f"v{group}" for group in noise.oscillator.TRACK_GROUPS + noise.oscillator.PROP_GROUPS} <= names
    assert not {"vtrack0", "vprop0", "xpost", "xmux", "xpad"} & names
    assert names_of(noise.oscillator.receiver_lines()) <= names
    assert f".param code_c={FIT['coarse']} code_t={FIT['track']} code_p=4 supply_dv=0.0 tank_cm=0.8" in lines
    assert "write kicked.raw v(ind_p) v(ind_n)" in lines
    bench = deck_lines(noise.osc.deck([(FIT["coarse"], FIT["track"], 4)], "check", 1.0, binary=True, receivers=True))
    for prefix in (".options", ".ic"):
        assert [line for line in lines if line.startswith(prefix)] == [line for line in bench if line.startswith(prefix)]


@pytest.mark.parametrize("run, sign, end", [("reference", 1, 40e-9), ("kicked", 1, 40e-9), ("ripple_minus", -1, 13e-9)])
def test_every_kick_run_ripples_the_driver_alone_for_one_period(run, sign, end):
    plan = noise.kick_plan(1 / 3.2e9, settle=3e-9)
    text = noise.kick_deck(FIT, plan, 1.5e-12, 40e-9, run)
    lines = deck_lines(text)
    named = {line.split()[0]: line for line in lines}
    assert named["xbuf"].split()[7] == "vdda_buf"
    assert named["xdivider"].split()[6] == "vdda_buf"
    assert named["xbias"].split()[4] == "vdda"
    assert "(time > 3.000000e-09) * (time < 1.300000e-08)" in named["bbuffer"]
    assert f"alterparam ripple={sign * noise.RIPPLE:.6e}" in lines
    assert f"tran 1.5p {end * 1e9:.4f}n 0 1.5p" in lines
    assert names_of(noise.oscillator.receiver_lines()) <= set(named)


def test_ripple_runs_take_one_period_of_each_sign(tmp_path, monkeypatch):
    start, stop = 3e-9, 3e-9 + 1 / noise.SPUR_FREQUENCY
    calls = []

    def fake_raw(path):
        calls.append(Path(path).name)
        time = np.linspace(0, 40e-9 if "reference" in str(path) else stop, 4001)
        return {"time": time, **{f"v({node})": np.zeros_like(time) for node in
                                 ("ind_p", "ind_n", "outp", "outn", "clk_hs", "clk_fb")}}

    monkeypatch.setattr(noise.common, "read_raw", fake_raw)
    runs = noise.ripple_runs(tmp_path, 1.8, start)
    assert calls == ["reference.raw", "ripple_minus.raw"]
    for name, sign in (("plus", 1), ("minus", -1)):
        time, *_, supply = runs["clk_hs", name]
        assert time[-1] == pytest.approx(stop, rel=1e-6)
        quarter = np.argmin(np.abs(time - (start + 0.25 / noise.SPUR_FREQUENCY)))
        assert supply[quarter] == pytest.approx(1.8 + sign * noise.RIPPLE, abs=1e-4)


def test_a_ripple_run_cut_short_fails(tmp_path, monkeypatch):
    def short_raw(path):
        time = np.linspace(0, 8e-9, 801)
        return {"time": time, **{f"v({node})": np.zeros_like(time) for node in
                                 ("ind_p", "ind_n", "outp", "outn", "clk_hs", "clk_fb")}}

    monkeypatch.setattr(noise.common, "read_raw", short_raw)
    with pytest.raises(noise.common.SimulationError):
        noise.ripple_runs(tmp_path, 1.8, 3e-9)


def test_noise_deck_holds_the_binary_vco_on_the_default_solver():
    text = noise.noise_deck(FIT, [(0.9, 0.7, 0.6)], [(1.0, -1.0, 0.5)])
    lines = deck_lines(text)
    instances = [line for line in lines if line.startswith("xvco ")]
    assert len(instances) == 1 and instances[0].split()[-1] == "vco_binary"
    assert "vtrack_group0" in names_of(lines) and "vtrack0" not in names_of(lines)
    assert "klu" not in text.lower()


def test_an_extracted_core_is_merged_into_groups(tmp_path, monkeypatch):
    # The schematic's vco flattened to kit devices, with Magic's names for its inner nets, and one marker capacitor.
    ports, elements = noise.oscillator.flat_vco(noise.oscillator.vco_text())
    body = "\n".join(element.text() for element in elements)
    flat = tmp_path / "vco.spice"
    flat.write_text(f".subckt vco {' '.join(ports)}\n{body}\ncmarker ind_p vss 1.234f\n.ends vco\n")
    monkeypatch.setenv("VCO_NETLIST", str(flat))
    plan = noise.kick_plan(1 / 3.2e9)
    for text in (noise.kick_deck(FIT, plan, 1.5e-12, plan[-1][0] + 1e-9, "reference"),
                 noise.noise_deck(FIT, [(0.9, 0.7, 0.6)], [(1.0, -1.0, 0.5)])):
        assert f'.include "{flat}"' in text and "spice/vco.sp" not in text
        binary = text.split(".subckt vco_binary", 1)[1].split(".ends vco_binary", 1)[0]
        assert "cmarker ind_p vss 1.234f" in binary
        assert "m=128" in binary and "vco_track_unit" not in binary


def test_settled_time_finds_the_swing_within_tolerance():
    f0 = 3.2e9
    time = np.arange(0, 30e-9, 1 / f0 / 200)
    # swing overshoots by 10 % and decays with 2 ns, so it is within 2 % after 2 ns ln 5 = 3.2 ns
    swing = 0.9 * (1 + 0.1 * np.exp(-time / 2e-9))
    settled, final = noise.settled_time(time, swing * np.sin(2 * np.pi * f0 * time))
    assert final == pytest.approx(0.9, rel=1e-3)
    assert settled == pytest.approx(2e-9 * math.log(5), abs=0.2e-9)


def test_leaf_sources_drop_the_totals():
    names = ["onoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.id", "onoise.m.x1.mn.1overf", "onoise_r1",
             "onoise_r1_thermal", "onoise_r2"]
    assert sorted(noise.leaf_sources(names)) == ["onoise.m.x1.mn.1overf", "onoise.m.x1.mn.id", "onoise_r1_thermal",
                                                 "onoise_r2"]
    assert noise.device_of("onoise.m.x1.mn.1overf") == "onoise.m.x1.mn"
    assert noise.device_of("onoise_r1_thermal") == "onoise_r1"
