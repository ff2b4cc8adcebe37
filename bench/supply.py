#!/usr/bin/env python3

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402
import timing  # noqa: E402

RIPPLE_V = 0.02  # peak, on VDDA only
TIE_HZ = 20e6
SPUR_HZ = 100e6
STEP_PS = 1.5  # 200 points a cycle at 3.2 GHz

# Ripple start, measurement start and stop (ns). The ripple starts once the tank has reached its swing, and
# the measurement waits 20 ns more for the buffer's input coupling (about 19 ns) and the coarse plates' rest level.
# One period of 20 MHz holds the peak-to-peak of a sinusoidal error, so the TIE window is one period and a little.
TIE_WINDOW = (5.0, 25.0, 77.5)
SPUR_WINDOW = (5.0, 25.0, 90.0)  # 65 ns resolves 15 MHz

RUNS = {"clean": (0.0, TIE_HZ, TIE_WINDOW),
        "tie": (RIPPLE_V, TIE_HZ, TIE_WINDOW),
        "spur": (RIPPLE_V, SPUR_HZ, SPUR_WINDOW)}


# DECK

def deck(tag, ripple_v, ripple_hz, window, step_ps=STEP_PS):
    """The oscillator at the preset codes, its banks in binary groups, with the output buffer and the receivers on
    clk_hs, VDDA carrying a sine from the window's start."""
    start, measure, stop = window
    coarse, track, prop = osc.PRESET
    lines = [f"supply bench {tag}", common.header(), oscillator.netlist_lines(), oscillator.binary_cell(),
             f".param code_c={coarse} code_t={track} code_p={prop} tank_cm=0.8",
             *oscillator.supply_lines(f"dc {{vdd}} sin({{vdd}} {ripple_v:g} {ripple_hz:.6e} {start:g}n 0 0)", rail=False,
                                      binary=True)]
    lines += oscillator.core_lines("vdda", binary=True)
    lines += oscillator.receiver_lines()
    lines += oscillator.start_lines() + oscillator.CENTRE
    lines += [f"tran {step_ps:g}p {stop:g}n {measure:g}n {step_ps:g}p",
              f"write {tag}.raw v(clk_hs) v(vdda)",
              "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def rising_edges(wave, node, level):
    edges = common.crossings(wave["time"], wave[f"v({node})"], level, rising=True)
    if edges.size < 100:
        raise common.SimulationError(f"{node} crosses {level:g} V rising {edges.size} times in the window")
    return edges


def check_ripple(wave, amplitude):
    """VDDA must swing by the ripple asked for within the saved window, so a source that did not start fails."""
    supply = wave["v(vdda)"]
    swing = (supply.max() - supply.min()) / 2
    if abs(swing - amplitude) > 0.05 * max(amplitude, 0.002):
        raise common.SimulationError(f"VDDA swings {swing * 1e3:.3g} mV peak in the window, not {amplitude * 1e3:.3g} mV")


def figures(waves, level):
    """TIE of clk_hs against the clean run, and the larger spur in the spectrum of clk_hs.

    clk_hs swings from rail to rail of the rippled VDDA, so each sideband of its spectrum holds amplitude
    modulation as well as phase modulation."""
    for name, (amplitude, _, _) in RUNS.items():
        check_ripple(waves[name], amplitude)
    reference = rising_edges(waves["clean"], "clk_hs", level)
    tie = timing.tie_peak_to_peak(rising_edges(waves["tie"], "clk_hs", level), reference)
    clean = (reference.size - 1) / (reference[-1] - reference[0])

    wave = waves["spur"]
    edges = rising_edges(wave, "clk_hs", level)
    carrier = (edges.size - 1) / (edges[-1] - edges[0])
    keep = wave["time"] >= edges[0]
    spur = timing.spur_dbc(wave["time"][keep], wave["v(clk_hs)"][keep], carrier, SPUR_HZ)
    return {"tie_pp_ps": tie * 1e12, "spur_dbc": spur, "clean_ghz": clean / 1e9, "spur_carrier_ghz": carrier / 1e9}


# RUNS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(place, runs=RUNS, step_ps=STEP_PS):
    def one(name):
        amplitude, frequency, window = runs[name]
        common.run(deck(name, amplitude, frequency, window, step_ps), place, name)
        return name, common.read_raw(place / f"{name}.raw")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, runs))


def main():
    parser = argparse.ArgumentParser(description="Supply ripple bench at the current corner")
    parser.add_argument("--vco", type=Path, help="by hand, a vco netlist (an extracted one) in place of spice/vco.sp")
    options = parser.parse_args()
    place = common.folder("supply")
    # clk_hs is read at half VDDD, where its receivers switch
    level = common.corner()["vddd"] / 2
    before = child_cpu()
    try:
        if options.vco and not common.under_signoff():
            oscillator.stand_in(options.vco, place)
        found = figures(simulate(place), level)
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"supply: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"supply: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    common.report("cpu_s", child_cpu() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
