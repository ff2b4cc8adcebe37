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
    """The oscillator at the preset codes, its banks in binary groups and its fingers merged, with the output buffer
    and the receivers on clk_hs, VDDA carrying a sine from the window's start."""
    start, measure, stop = window
    coarse, track, prop = osc.PRESET

    # The extracted core's tail, pair and coarse switches are merged finger by finger, since this deck has no
    # mismatch. At ss_hot that cut the CPU from 1,423 to 1,102 s and moved no figure by more than 0.02 dB or 0.001 ps.
    lines = [f"supply bench {tag}", common.header(), oscillator.netlist_lines(),
             oscillator.fingers_merged(oscillator.binary_cell()),
             f".param code_c={coarse} code_t={track} code_p={prop} tank_cm=0.8",
             *oscillator.supply_lines(f"dc {{vdd}} sin({{vdd}} {ripple_v:g} {ripple_hz:.6e} {start:g}n 0 0)", rail=False,
                                      binary=True)]
    lines += oscillator.core_lines("vdda", binary=True)
    lines += oscillator.receiver_lines()
    lines += oscillator.start_lines() + oscillator.CENTRE
    lines += [f"tran {step_ps:g}p {stop:g}n {measure:g}n {step_ps:g}p",
              f"write {tag}.raw v(clk_hs) v(vdda) v(ind_p) v(ind_n)",
              "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def rising_edges(wave, node, level):
    edges = common.crossings(wave["time"], wave[f"v({node})"], level, rising=True)
    if edges.size < 100:
        raise common.SimulationError(f"{node} crosses {level:g} V rising {edges.size} times in the window")
    return edges


def tank_edges(wave):
    edges = common.crossings(wave["time"], wave["v(ind_p)"] - wave["v(ind_n)"], 0.0, rising=True)
    if edges.size < 100:
        raise common.SimulationError(f"the tank crosses zero rising {edges.size} times in the window")
    return edges


def ripple_terms(times, error, amplitude, frequency, start):
    """Least-squares terms of an error per volt of ripple, in phase with a ripple that starts at start and a quarter
    cycle after it, as (in phase, quadrature)."""
    angle = 2 * np.pi * frequency * (times - start)
    design = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(design, error, rcond=None)
    return in_phase / amplitude, quadrature / amplitude


def tie_sources(clean, rippled, level, amplitude, frequency, start):
    """The TIE of clk_hs split into the tank's own, which is the oscillator's pushing, and the buffer's change of
    delay, which is the rest at each clk_hs edge. The two add up to the TIE of clk_hs edge by edge.

    Pushing is the magnitude of the frequency swing per volt at the ripple's frequency. A path that lags the ripple
    (the coarse plates' dividers, for instance) puts part of it in phase with the ripple."""
    tank_times, tank = timing.paired_interval_error(tank_edges(rippled), tank_edges(clean))
    clock_times, clock = timing.paired_interval_error(rising_edges(rippled, "clk_hs", level),
                                                      rising_edges(clean, "clk_hs", level))
    if clock_times[0] < tank_times[0] - 1 / frequency / 20 or clock_times[-1] > tank_times[-1] + 1 / frequency / 20:
        raise common.SimulationError("the clk_hs edges reach beyond the tank's edges")

    # Each clk_hs edge takes the tank's error where the tank crossed, a buffer delay (modulo a period) earlier
    after = np.searchsorted(tank_times, clock_times) - 1
    lag = np.median(clock_times[after >= 0] - tank_times[after[after >= 0]])
    delay = clock - np.interp(clock_times - lag, tank_times, tank)
    carrier = (tank_times.size - 1) / (tank_times[-1] - tank_times[0])
    tank_terms = ripple_terms(tank_times, tank, amplitude, frequency, start)
    pushing = 2 * np.pi * frequency * carrier * np.hypot(*tank_terms)
    buffer_in_phase, buffer_quadrature = ripple_terms(clock_times, delay, amplitude, frequency, start)
    return {"tank_tie_pp_ps": np.ptp(tank) * 1e12, "buffer_tie_pp_ps": np.ptp(delay) * 1e12,
            "pushing_mhz_per_v": pushing / 1e6, "buffer_ps_per_v": buffer_in_phase * 1e12,
            "buffer_quadrature_ps_per_v": buffer_quadrature * 1e12}


def check_ripple(wave, amplitude):
    """VDDA must swing by the ripple asked for within the saved window, so a source that did not start fails."""
    supply = wave["v(vdda)"]
    swing = (supply.max() - supply.min()) / 2
    if abs(swing - amplitude) > 0.05 * max(amplitude, 0.002):
        raise common.SimulationError(f"VDDA swings {swing * 1e3:.3g} mV peak in the window, not {amplitude * 1e3:.3g} mV")


def figures(waves, level):
    """TIE of clk_hs against the clean run, and the larger spur in the spectrum of clk_hs.

    clk_hs swings from ground to the buffer's filtered rail, which follows VDDA, so each sideband of its spectrum
    holds amplitude modulation as well as phase modulation."""
    for name, (amplitude, _, _) in RUNS.items():
        check_ripple(waves[name], amplitude)
    reference = rising_edges(waves["clean"], "clk_hs", level)
    tie = timing.tie_peak_to_peak(rising_edges(waves["tie"], "clk_hs", level), reference)
    clean = (reference.size - 1) / (reference[-1] - reference[0])
    amplitude, frequency, (start, _, _) = RUNS["tie"]
    sources = tie_sources(waves["clean"], waves["tie"], level, amplitude, frequency, start * 1e-9)

    wave = waves["spur"]
    edges = rising_edges(wave, "clk_hs", level)
    carrier = (edges.size - 1) / (edges[-1] - edges[0])
    keep = wave["time"] >= edges[0]
    spur = timing.spur_dbc(wave["time"][keep], wave["v(clk_hs)"][keep], carrier, SPUR_HZ)
    return {"tie_pp_ps": tie * 1e12, "spur_dbc": spur, "clean_ghz": clean / 1e9, "spur_carrier_ghz": carrier / 1e9,
            **sources}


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
