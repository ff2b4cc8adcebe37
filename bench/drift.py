#!/usr/bin/env python3

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402

COLD, HOT = -40.0, 125.0
TARGET_GHZ = 3.2
PROP = 4  # proportional half-units on, the window's centre
MID = 128
COARSE_CODES = 32
STEP_PS = 2.0  # the trapezoidal rule's slowing is 0.43 MHz here, and is taken off every frequency

# Settling time, cycles counted and stop time (ns). The band and code searches read within about 2 MHz of the
# settled frequency after 3 ns (coarse 0, ff); the held-code runs read within 0.1 MHz of their 20 to 30 ns
# frequency from 15 ns (runs explore_ff_*, extracted core).
SEARCH_WINDOW = (3.0, 8, 6.6)  # nine crossings at 2.6 GHz
HELD_WINDOW = (15.0, 20, 23.5)


# THE LOGIC'S EDGES

def loss_edges(text=None):
    """The last tracking codes clear of loss of lock at each end, from the logic's own constants: a code of
    EDGE_MARGIN or fewer units, or UNITS - EDGE_MARGIN or more, drops lock."""
    text = (common.ROOT / "rtl" / "pll_ctrl.sv").read_text() if text is None else text
    found = {}
    for name in ("UNITS", "EDGE_MARGIN"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"the logic has no localparam int {name}")
        found[name] = int(match[1])
    units, margin = found["UNITS"], found["EDGE_MARGIN"]
    if not 0 < margin < units // 2:
        raise ValueError(f"an edge margin of {margin} units leaves no room in {units}")
    return margin + 1, units - margin - 1


# DECK

def tank_loads():
    """ampdet on the tank as pll_top places it. Its comparator is held cleared (ref_a high), since nothing here
    reads amp_high, and only its followers load the tank."""
    return ["xamp ind_p ind_n ref_a nbias amp_high vdda vss ampdet",
            "vref_a ref_a vss {vdd}",
            "cw_amp_high amp_high vss 20f"]  # wire estimate as at the top level


def trapezoid_corrected(f_ghz, step_ps=STEP_PS):
    """Frequency with the trapezoidal rule's slowing, (w h)^2 / 12 at the largest step, taken off."""
    slowing = (2 * math.pi * f_ghz * 1e9 * step_ps * 1e-12) ** 2 / 12
    if not 0 <= slowing < 0.05:
        raise ValueError(f"a step of {step_ps} ps is too coarse for {f_ghz} GHz")
    return f_ghz / (1 - slowing)


def run(states, temperatures, tag, window):
    """Each state's figures, with the frequency corrected for the integration."""
    found, cpu = osc.simulate(states, tag, window, osc.workers(), STEP_PS, temperatures=temperatures, merged=True,
                              extra=tank_loads())
    for entry in found:
        entry["f_ghz"] = trapezoid_corrected(entry["f_ghz"])
    return found, cpu


# SEARCHES

def interpolated_code(f_low_code, f_high_code, low, high, target=TARGET_GHZ):
    """The code between low and high at which the target falls, with the tank's capacitance (1/f^2) linear in the
    code; f_low_code is the frequency at the low code, which is the higher one."""
    if not f_low_code > f_high_code > 0:
        raise ValueError(f"frequencies {f_low_code} and {f_high_code} GHz do not fall as the code rises")
    inverse = 1 / target ** 2
    first, last = 1 / f_low_code ** 2, 1 / f_high_code ** 2
    return low + (inverse - first) / (last - first) * (high - low)


def nearest_band(bands, frequencies, target=TARGET_GHZ):
    """The band whose frequency at mid tracking lies nearest the target, as the logic's band choice keeps it."""
    if len(bands) != len(frequencies) or not bands:
        raise ValueError("one frequency a band is needed")
    errors = [abs(frequency - target) for frequency in frequencies]
    return bands[int(np.argmin(errors))]


def lock_codes(place_tag):
    """(coarse, track) of a lock at each temperature: the band search's estimate, the logic's choice among it and
    its neighbours at mid tracking, and the tracking code that puts the oscillator on the target in that band.
    Also the mean tracking unit of each lock's band at its temperature (kHz)."""
    temperatures = [COLD, COLD, HOT, HOT]
    cpu = 0.0
    ends, seconds = run([(0, MID, PROP), (COARSE_CODES - 1, MID, PROP)] * 2, temperatures, place_tag + "ends", SEARCH_WINDOW)
    cpu += seconds
    estimates = {}
    for index, temperature in enumerate((COLD, HOT)):
        high, low = ends[2 * index]["f_ghz"], ends[2 * index + 1]["f_ghz"]
        middle = interpolated_code(high, low, 0, COARSE_CODES - 1)
        estimates[temperature] = int(np.clip(round(middle), 1, COARSE_CODES - 2))

    states, heat = [], []
    for temperature in (COLD, HOT):
        for band in range(estimates[temperature] - 1, estimates[temperature] + 2):
            states.append((band, MID, PROP))
            heat.append(temperature)
    found, seconds = run(states, heat, place_tag + "bands", SEARCH_WINDOW)
    cpu += seconds
    bands = {}
    for index, temperature in enumerate((COLD, HOT)):
        chosen = slice(3 * index, 3 * index + 3)
        bands[temperature] = nearest_band([state[0] for state in states[chosen]], [entry["f_ghz"] for entry in found[chosen]])

    units = oscillator.TRACK_UNITS
    states = [(bands[temperature], code, PROP) for temperature in (COLD, HOT) for code in (0, units)]
    found, seconds = run(states, temperatures, place_tag + "track", SEARCH_WINDOW)
    cpu += seconds
    codes, unit_khz = {}, {}
    for index, temperature in enumerate((COLD, HOT)):
        unit_khz[temperature] = mean_unit_khz(found[2 * index]["f_ghz"], found[2 * index + 1]["f_ghz"], 0, units)
        code = interpolated_code(found[2 * index]["f_ghz"], found[2 * index + 1]["f_ghz"], 0, units)
        if not 0 <= code <= units:
            raise common.SimulationError(f"the target lies outside band {bands[temperature]} at {temperature:g} C "
                                         f"(code {code:.1f})")
        codes[temperature] = (bands[temperature], int(round(code)))
    return codes, unit_khz, cpu


# FIGURES

def mean_unit_khz(f_first_ghz, f_second_ghz, first, second):
    """The mean frequency step of one tracking unit between two codes (kHz), positive as units slow the tank."""
    if first == second:
        raise ValueError("a unit needs two different codes")
    return (f_first_ghz - f_second_ghz) / (second - first) * 1e6


def reach(lock_ghz, far_edge_ghz, heating):
    """How far (MHz) the oscillator at the far temperature, at the last code clear of loss of lock, reaches past the
    lock frequency: at the low edge it must stay as fast as the lock when the die heats, and at the high edge as
    slow as it when the die cools. Negative where the loop would run out of tracking code."""
    difference = (far_edge_ghz - lock_ghz) * 1e3
    return difference if heating else -difference


def figures(codes, unit_khz, held, edges):
    """The row figures, the held code's drift and the tracking units at both ends from the held-code runs, in the
    order held_states() gives."""
    results = {}
    for index, (name, lock) in enumerate((("heating", COLD), ("cooling", HOT))):
        at_lock, far_code, far_edge = held[3 * index:3 * index + 3]
        edge = edges[index]
        coarse, track = codes[lock]
        results[f"{name}_coarse"] = coarse
        results[f"{name}_track"] = track
        results[f"{name}_lock_ghz"] = at_lock["f_ghz"]
        results[f"{name}_drift_mhz"] = (far_code["f_ghz"] - at_lock["f_ghz"]) * 1e3
        results[f"{name}_swing_lock_v"] = at_lock["swing_v"]
        results[f"{name}_swing_far_v"] = far_code["swing_v"]
        results[f"{name}_tail_lock_ma"] = at_lock["tail_ma"]
        results[f"{name}_tail_far_ma"] = far_code["tail_ma"]
        results[f"{name}_unit_lock_khz"] = unit_khz[lock]
        results[f"{name}_unit_far_khz"] = mean_unit_khz(far_edge["f_ghz"], far_code["f_ghz"], edge, track)
        results[f"reach_{name}_mhz"] = reach(at_lock["f_ghz"], far_edge["f_ghz"], name == "heating")
    return results


def held_states(codes, edges):
    """For each direction: the lock, its code at the far temperature, and the far temperature at the edge."""
    states, heat = [], []
    for lock, far, edge in ((COLD, HOT, edges[0]), (HOT, COLD, edges[1])):
        coarse, track = codes[lock]
        states += [(coarse, track, PROP), (coarse, track, PROP), (coarse, edge, PROP)]
        heat += [lock, far, far]
    return states, heat


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="Held lock code over the temperature range at the current corner")
    parser.add_argument("--vco", type=Path, help="by hand, a vco netlist (an extracted one) in place of spice/vco.sp")
    options = parser.parse_args()
    place = common.folder("drift")
    before = child_cpu()
    try:
        if options.vco and not common.under_signoff():
            oscillator.stand_in(options.vco, place)
        edges = loss_edges()
        codes, unit_khz, _ = lock_codes("search")
        states, heat = held_states(codes, edges)
        held, _ = run(states, heat, "held", HELD_WINDOW)
        found = figures(codes, unit_khz, held, edges)
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"drift: {failure}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"drift: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    common.report("cpu_s", child_cpu() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
