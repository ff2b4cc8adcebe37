#!/usr/bin/env python3

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import phase_noise  # noqa: E402
import osc  # noqa: E402

RIPPLE = 0.02  # peak on the buffer's VDDA
RIPPLE_FREQUENCIES = (20e6, 100e6)
STEP = 1.5e-12
SETTLE = 8e-9  # oscillator start-up before the ripple starts, 5.7 ns at ss, -40 C and 1.71 V
SIGNS = (("plus", 1), ("minus", -1))
BIAS_NODES = ("v(xbuf.rep)", "v(xbuf.biasp)", "v(xbuf.biasn)")


# DECK

def deck(frequency, tag):
    """The oscillator at the preset codes with the buffer and its first divider on a rippled VDDA, run with the
    ripple in both signs for one ripple period. The divider has its own branch so the buffer's current is read
    alone, and the bias stays on the steady VDDA."""
    codes = dict(zip(("coarse", "track", "prop"), osc.PRESET))
    lines = phase_noise.bench_lines(codes, f"outbuf bench {tag}", "ripple=0")
    lines = phase_noise.buffer_on(lines, "vdda_buf")
    divider = [index for index, line in enumerate(lines) if line.lower().startswith("x") and line.split()[-1] == "div2"]
    if len(divider) != 1:
        raise ValueError("the oscillator bench's deck no longer has one divider on the buffer")
    lines[divider[0]] = lines[divider[0]].replace(" vdda_buf ", " vdda_div ")
    lines.append(f"vbuffer vdda_buf vss dc {{vdd}} sin({{vdd}} {{ripple}} {frequency:.6e} {SETTLE:.6e} 0 0)")
    lines.append("vdivider vdda_div vdda_buf 0")
    stop = SETTLE + 1 / frequency
    saves = "v(ind_p) v(ind_n) v(outp) v(outn) v(clk_hs) v(clk_fb) i(vbuffer) i(vdivider) " + " ".join(BIAS_NODES)
    runs = [([("ripple", sign * RIPPLE)], stop, f"write {tag}_{name}.raw {saves}") for name, sign in SIGNS]
    return "\n".join(lines + phase_noise.transient_control(STEP, runs)) + "\n"


def powerdown_deck():
    """The same circuit with the oscillator's enable low: the operating point gives the buffer's own current."""
    codes = dict(zip(("coarse", "track", "prop"), osc.PRESET))
    lines = phase_noise.bench_lines(codes, "outbuf bench powerdown", "ripple=0")
    lines = [line.replace(" vdda_buf ", " vdda ") if line.split()[-1:] == ["div2"] else line
             for line in phase_noise.buffer_on(lines, "vdda_buf")]
    enable = [index for index, line in enumerate(lines) if line.split()[:3] == ["venable", "en", "vss"]]
    if len(enable) != 1:
        raise ValueError("the oscillator bench's deck no longer has one enable source")
    lines[enable[0]] = "venable en vss 0"
    lines += ["vbuffer vdda_buf vss {vdd}",
              ".control", "op",
              "print i(vbuffer) v(clk_hs) v(clk_fb)",
              "rusage", ".endc", ".end"]
    return "\n".join(line for line in lines if not line.startswith(".ic ")) + "\n"


# MEASUREMENT

def powerdown(text, vdd):
    """Buffer current (A) and both clocks (V) from the power-down operating point's printout."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([iv]\(\w+\))\s*=\s*({common.NUMBER})\s*$", text):
        found[name.lower()] = float(number)
    missing = [name for name in ("i(vbuffer)", "v(clk_hs)", "v(clk_fb)") if name not in found]
    if missing:
        raise common.SimulationError(f"the power-down run printed no {', '.join(missing)}")
    current = -found["i(vbuffer)"]
    for name in ("v(clk_hs)", "v(clk_fb)"):
        if not -0.05 <= found[name] <= vdd + 0.05:
            raise common.SimulationError(f"{name} sits at {found[name]:.3g} V in power-down, off the rails")
    return {"powerdown_ua": current * 1e6, "powerdown_clk_hs_v": found["v(clk_hs)"], "powerdown_clk_fb_v": found["v(clk_fb)"]}

def supply_wave(time, vdd, sign, frequency):
    return vdd + sign * RIPPLE * np.where(time > SETTLE, np.sin(2 * np.pi * frequency * (time - SETTLE)), 0.0)


def duty(time, wave, level):
    """High time over period, from every full cycle in the window, in percent."""
    rising = common.crossings(time, wave - level, 0.0, True)
    falling = common.crossings(time, wave - level, 0.0, False)
    if rising.size < 10 or falling.size < 10:
        raise common.SimulationError("an output does not toggle")
    falling = falling[falling > rising[0]]
    cycles = min(rising.size - 1, falling.size)
    highs = falling[:cycles] - rising[:cycles]
    periods = rising[1:cycles + 1] - rising[:cycles]
    if np.any(highs <= 0) or np.any(highs >= periods):
        raise common.SimulationError("an output's edges do not alternate")
    return float(np.mean(highs) / np.mean(periods) * 100)


def measure(place, tag, frequency, here):
    figures = {}
    waves = {name: common.read_raw(place / f"{tag}_{name}.raw") for name, _ in SIGNS}

    # When gmin and source stepping both fail, ngspice falls back to its transient operating point without an
    # error. At ff, -40 C and 1.89 V with high passives that left the buffer's bias nodes at over 100 V and both
    # outputs still, so a run whose bias nodes leave the rails is refused.
    for name, wave in waves.items():
        for node in BIAS_NODES:
            if np.any(wave[node] < -0.1) or np.any(wave[node] > here["vdd"] + 0.1):
                raise common.SimulationError(f"{tag}_{name}: {node} leaves the rails, the operating point failed")
    stop = SETTLE + 1 / frequency
    tanks = {name: (wave["time"], wave["v(ind_p)"] - wave["v(ind_n)"]) for name, wave in waves.items()}
    settled, swing = phase_noise.settled_time(*tanks["plus"])
    if settled > SETTLE:
        raise common.SimulationError(f"{tag}: the tank's swing settles at {settled * 1e9:.2f} ns, after the ripple starts")
    oscillation = np.mean([phase_noise.mean_frequency(*tanks[name], SETTLE, stop) for name, _ in SIGNS])
    period = 1 / oscillation

    # Edges against the tank, where the receivers switch
    # clk_hs is read at half the steady VDDD, as in the duty below, and clk_fb at half the rippled VDDA.
    runs = {}
    for name, sign in SIGNS:
        wave = waves[name]
        levels = {"clk_hs": np.full_like(wave["time"], here["vddd"]),
                  "clk_fb": supply_wave(wave["time"], here["vdd"], sign, frequency)}
        for output in ("clk_hs", "clk_fb"):
            runs[output, name] = (wave["time"], wave["v(outp)"], wave["v(outn)"], wave[f"v({output})"], levels[output])
    label = f"{frequency / 1e6:.0f}mhz"
    for output in ("clk_hs", "clk_fb"):
        found = phase_noise.ripple_sensitivity(runs[output, "plus"], runs[output, "minus"], period, SETTLE, frequency, RIPPLE)
        figures[f"{output}_ps_per_v_{label}"] = found["in_phase"] * 1e12
        figures[f"{output}_quadrature_ps_per_v_{label}"] = found["quadrature"] * 1e12
        figures[f"{output}_delay_ps_{label}"] = found["delay"] * 1e12

    # Duty over the ripple period, both signs together, so the ripple drops out to first order.
    # clk_hs is read at half VDDD, where its receivers switch, and clk_fb at half the rippled VDDA of the divider.
    hs, fb, power = [], [], []
    for name, sign in SIGNS:
        wave = waves[name]
        window = wave["time"] >= SETTLE
        time = wave["time"][window]
        supply = supply_wave(time, here["vdd"], sign, frequency)
        hs.append(duty(time, wave["v(clk_hs)"][window], here["vddd"] / 2))
        fb.append(duty(time, wave["v(clk_fb)"][window], supply / 2))
        current = -(wave["i(vbuffer)"] - wave["i(vdivider)"])[window]
        power.append(np.trapezoid(current * supply, time) / (time[-1] - time[0]))
    figures[f"clk_hs_duty_pct_{label}"] = float(np.mean(hs))
    figures[f"clk_fb_duty_pct_{label}"] = float(np.mean(fb))
    figures[f"power_mw_{label}"] = float(np.mean(power) * 1e3)
    figures[f"f_ghz_{label}"] = float(oscillation / 1e9)
    figures[f"swing_v_{label}"] = swing
    clk_fb = waves["plus"]["v(clk_fb)"][waves["plus"]["time"] >= SETTLE]
    figures[f"clk_fb_low_v_{label}"] = float(clk_fb.min())
    figures[f"clk_fb_high_v_{label}"] = float(clk_fb.max())
    return figures


def simulate(frequency, place, here):
    tag = f"ripple{frequency / 1e6:.0f}"
    common.run(deck(frequency, tag), place, tag)
    return measure(place, tag, frequency, here)


def simulate_powerdown(place, here):
    return powerdown(common.run(powerdown_deck(), place, "powerdown"), here["vdd"])


def main():
    parser = argparse.ArgumentParser(description="Output buffer bench at the current corner, driven by the oscillator")
    parser.add_argument("--frequency", type=float, action="append", help="ripple frequency in Hz (20e6 and 100e6 if none)")
    options = parser.parse_args()
    frequencies = options.frequency or list(RIPPLE_FREQUENCIES)
    here = common.corner()
    place = common.folder("outbuf")
    figures = {}
    before = osc.child_cpu()
    try:
        with ThreadPoolExecutor(max_workers=min(2, len(frequencies))) as pool:
            for found in pool.map(lambda frequency: simulate(frequency, place, here), frequencies):
                figures.update(found)
        figures.update(simulate_powerdown(place, here))
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"outbuf: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"outbuf: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    common.report("cpu_s", osc.child_cpu() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
