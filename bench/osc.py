#!/usr/bin/env python3

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import oscillator  # noqa: E402
from oscillator import (CENTRE, KICK_V, PROP_UNITS, TRACK_UNITS, bank_path, binary_cell, buffer_lines,  # noqa: E402,F401
                        control_sources, core_lines, netlist_lines, netlist_text, receiver_lines, stand_in, start_lines,
                        supply_lines)

PRESET = (16, 128, 4)  # coarse code, tracking units on, proportional half-units on
COARSE_CODES = 32

STEP_PS = 5.0  # at least 50 points a cycle up to 4 GHz

# Intended state of the coarse bank, as shares of VDDA, and how far a state may stray from it (V)
OPEN_REST = 1 / 2
CLOSED_REST = 1 / 8
GATE_TOLERANCE = 0.05  # at the operating point and as a mean over the measured cycles
REST_TOLERANCE = 0.05  # at the operating point
WINDOW_TOLERANCE = 0.2  # mean over the measured cycles, while the plates recover from the start-up
PROBE_LIMIT = 0.3  # the bias's start-up probe must have let go (V)

# Settling time, cycles counted and stop time (ns), each with room for its cycles at 2.6 GHz.
# The frequency still creeps for tens of ns while the coarse plates recover from the start. Against the last
# cycles of 12 ns runs of the extracted core at tt, ss_hot and ff_cold, the range window reads the high ends
# of the range up to 4.3 MHz low and the low ends up to 2.4 MHz high, so the range rows read pessimistic.
# The gains are differences, which a window of 10 cycles after 2 ns moves by under 0.3%.
PRESET_WINDOW = (1.5, 6, 4.2)
RANGE_WINDOW = (0.6, 3, 2.2)


# NETLIST

def bank(binary=False):
    """Prefix of the coarse bank's nets in the decks, in the binary cell or in the vco as included."""
    return bank_path(binary_cell(), "vco_binary") if binary else bank_path(netlist_text())


def bank_node(path, node, bit, side=""):
    return f"v({path}{node}{bit}{side})"


# DECK

def saved(path):
    """Vectors that each state writes. The tail current is read across the series resistors of the coil's two
    half-windings, which carry it from the centre tap."""
    return (["v(outp)", "v(outn)", "v(ind_p)", "v(ind_n)", "v(ct)", "v(vdda_osc)", "i(vosc)", "v(xcoil.mid_p)", "v(xcoil.mid_n)",
             "v(xbias.start)"]
            + [bank_node(path, node, bit, side) for bit in range(5) for node, side in (("gate", ""), ("plate", "_p"), ("plate", "_n"))])


def state_codes(state):
    """(coarse, track, prop) or (coarse, track, prop, supply offset in volts), as four numbers."""
    if len(state) not in (3, 4):
        raise ValueError(f"a state holds three codes and an optional supply offset, not {state}")
    coarse, track, prop = state[:3]
    return coarse, track, prop, float(state[3]) if len(state) == 4 else 0.0


def deck(states, tag, stop_ns, step_ps=STEP_PS, binary=False, receivers=False, temperatures=None, merged=False,
         extra=()):
    """One ngspice session that runs each state from its own start, with step_ps as the largest time step.

    With binary, the vco is the binary-grouped cell, so that the codes change by alterparam alone; with
    receivers, clk_hs drives its receivers' input stages in place of the running output path. temperatures, one
    a state, override the corner's; merged stands the core's parallel fingers as one device each (no mismatch);
    extra lines join the circuit."""
    codes = [state_codes(state) for state in states]
    if temperatures is not None and len(temperatures) != len(codes):
        raise ValueError(f"{len(temperatures)} temperatures for {len(codes)} states")
    coarse, track, prop, shift = codes[0]
    names = " ".join(saved(bank(binary)))
    lines = [f"osc bench {tag}", common.header(), netlist_lines()]
    if binary:
        lines.append(oscillator.fingers_merged(binary_cell()) if merged else binary_cell())
    elif merged:
        raise ValueError("fingers are merged only in the binary-grouped cell")
    lines += [f".param code_c={coarse} code_t={track} code_p={prop} supply_dv={shift} tank_cm=0.8",
              *supply_lines("{vdd+supply_dv}", binary=binary)]
    lines += core_lines(binary=binary)
    lines += receiver_lines() if receivers else buffer_lines()
    lines += list(extra)
    lines += start_lines() + [f"save {names}"]
    # The tank's common mode follows the supply and the temperature but not the codes, so the operating point
    # is found again only when one of those changes. reset restores the deck's own temperature.
    centred = None
    for index, (coarse, track, prop, shift) in enumerate(codes):
        heat = [] if temperatures is None else [f"option temp={temperatures[index]:g}"]
        condition = (shift, None if temperatures is None else temperatures[index])
        if condition != centred:
            lines += [f"alterparam supply_dv={shift}", "reset", *heat, "op", "let centre = v(ind_p)",
                      "alterparam tank_cm=$&centre", "destroy all"]
            centred = condition
        lines += [f"alterparam code_c={coarse}", f"alterparam code_t={track}", f"alterparam code_p={prop}", "reset",
                  *heat,
                  f"tran {step_ps:g}p {stop_ns}n 0 {step_ps:g}p",
                  f"write {tag}_{index}.raw {names}",
                  "destroy all"]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def bank_state(wave, coarse, window, path):
    """Checks the coarse bank against its code at the operating point and over the measured cycles.

    Returns the lowest voltage on an open plate and the largest across a coarse switch; raises
    SimulationError when a gate is off its rail or a bit's plates are off their rest level."""
    rail = wave["v(vdda_osc)"]
    faults, open_low, stress = [], np.inf, 0.0
    for bit in range(5):
        closed = bool(coarse >> bit & 1)
        gate = wave[bank_node(path, "gate", bit)]
        plates = (wave[bank_node(path, "plate", bit, "_p")], wave[bank_node(path, "plate", bit, "_n")])
        level = (plates[0] + plates[1]) / 2
        intended_gate = rail if closed else np.zeros_like(rail)
        intended_rest = rail * (CLOSED_REST if closed else OPEN_REST)
        name = f"bit {bit} ({'closed' if closed else 'open'})"
        if abs(gate[0] - intended_gate[0]) > GATE_TOLERANCE or abs(np.mean(gate[window] - intended_gate[window])) > GATE_TOLERANCE:
            faults.append(f"{name} gate at {gate[0]:.3f} V at the operating point and {np.mean(gate[window]):.3f} V over the cycles")
        if abs(level[0] - intended_rest[0]) > REST_TOLERANCE:
            faults.append(f"{name} plates at {level[0]:.3f} V at the operating point, {intended_rest[0]:.3f} V intended")
        mean = np.mean(level[window]) - np.mean(intended_rest[window])
        if abs(mean) > WINDOW_TOLERANCE:
            faults.append(f"{name} plates {mean:+.3f} V off their rest level over the measured cycles")
        lowest = min(plates[0][window].min(), plates[1][window].min())
        highest = max(plates[0][window].max(), plates[1][window].max())
        if closed:
            stress = max(stress, (gate[window] - np.minimum(plates[0][window], plates[1][window])).max())
        else:
            open_low = min(open_low, lowest)
            stress = max(stress, highest - gate[window].min())
    if faults:
        raise common.SimulationError(f"coarse code {coarse} is not in its intended state: {'; '.join(faults)}")
    return open_low, stress


def winding_resistance():
    """Series resistance of each half-winding, from the coil's netlist as this run is given it."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if common.under_signoff() else common.ROOT / "spice" / "coil.sp"
    text = path.read_text()
    found = re.search(rf"(?im)^\.subckt\s+coil\b.*?^r_p\s+mid_p\s+ct\s+({common.NUMBER})\s*$", text, re.S)
    if not found:
        raise ValueError(f"{path}: no series resistor r_p from mid_p to ct in the coil")
    return float(found[1])


def measure(path, settle_ns, cycles, coarse, bank_prefix):
    """Frequency, differential peak swing, tail current and device stress over a number of cycles after settling."""
    wave = common.read_raw(path)
    time = wave["time"]
    differential = wave["v(outp)"] - wave["v(outn)"]
    edges = common.crossings(time, differential, 0.0, rising=True)
    edges = edges[edges >= settle_ns * 1e-9]
    if edges.size < cycles + 1:
        raise common.SimulationError(f"{path}: {edges.size} rising crossings after {settle_ns} ns, {cycles + 1} needed")
    start, stop = edges[0], edges[cycles]
    window = (time >= start) & (time <= stop)
    probe = wave["v(xbias.start)"]
    if max(probe[0], probe[window].max()) > PROBE_LIMIT:
        raise common.SimulationError(f"{path}: the bias's start-up probe is still on ({probe[0]:.3f} V at the operating point)")
    try:
        open_low, switch_stress = bank_state(wave, coarse, window, bank_prefix)
    except common.SimulationError as failure:
        raise common.SimulationError(f"{path}: {failure}") from None
    peaks, troughs = [], []
    for first, last in zip(edges[:cycles], edges[1:cycles + 1]):
        cycle = (time >= first) & (time <= last)
        peaks.append(differential[cycle].max())
        troughs.append(differential[cycle].min())

    def mean(signal):
        return np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0])

    # Largest voltage across a device on the tank once started: an off varactor (plate at the rail), the pair,
    # the tail and a coarse switch.
    late = time >= settle_ns * 1e-9
    rail, positive, negative = wave["v(vdda_osc)"][late], wave["v(ind_p)"][late], wave["v(ind_n)"][late]
    tank = np.concatenate([positive, negative])
    stress = max(rail.max() - tank.min(), tank.max(), np.abs(positive - negative).max(), (rail - wave["v(ct)"][late]).max(),
                 switch_stress)
    return {"f_ghz": cycles / (stop - start) / 1e9,
            "stress_v": stress,
            "swing_v": (np.mean(peaks) - np.mean(troughs)) / 2,
            "tail_ma": mean(2 * wave["v(ct)"] - wave["v(xcoil.mid_p)"] - wave["v(xcoil.mid_n)"]) / winding_resistance() * 1e3,
            "supply_ma": mean(-wave["i(vosc)"]) * 1e3,
            "open_plate_min_v": open_low}


def simulate(states, tag, window, workers=1, step_ps=STEP_PS, binary=True, receivers=True, temperatures=None, **options):
    """Measures every state; the states are shared among parallel ngspice sessions. By default the decks take the
    binary-grouped vco and the receivers on clk_hs (see deck(), which takes the other options)."""
    settle, cycles, stop = window
    place = common.folder("osc")
    prefix = bank(binary)
    groups = [list(range(first, len(states), workers)) for first in range(min(workers, len(states)))]

    def session(number):
        indices = groups[number]
        name = f"{tag}{number}"
        heat = None if temperatures is None else [temperatures[index] for index in indices]
        common.run(deck([states[index] for index in indices], name, stop, step_ps, binary, receivers, heat, **options), place,
                   name)
        return {index: measure(place / f"{name}_{position}.raw", settle, cycles, state_codes(states[index])[0], prefix)
                for position, index in enumerate(indices)}

    results = {}
    before = child_cpu()
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for found in pool.map(session, range(len(groups))):
            results.update(found)
    return [results[index] for index in range(len(states))], child_cpu() - before


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def workers():
    return max(1, int(os.environ.get("OSC_WORKERS", "1")))


# CODE SEARCH

def nearest_codes(target_ghz, tag="near", step_ps=STEP_PS):
    """Coarse code and tracking units nearest the target at this corner, from four runs.

    The tank capacitance is linear in both codes, so 1/f^2 is interpolated, first across the coarse
    bank at mid tracking and then across the tracking bank of the chosen band."""
    inverse = 1.0 / target_ghz ** 2
    middle = (TRACK_UNITS // 2, PROP_UNITS // 2)
    ends, _ = simulate([(0, *middle), (COARSE_CODES - 1, *middle)], tag + "c", PRESET_WINDOW, workers(), step_ps)
    low, high = (1.0 / ends[0]["f_ghz"] ** 2, 1.0 / ends[1]["f_ghz"] ** 2)
    coarse = int(np.clip(round((inverse - low) / (high - low) * (COARSE_CODES - 1)), 0, COARSE_CODES - 1))
    band, _ = simulate([(coarse, 0, PROP_UNITS // 2), (coarse, TRACK_UNITS, PROP_UNITS // 2)], tag + "t", PRESET_WINDOW,
                       workers(), step_ps)
    low, high = (1.0 / band[0]["f_ghz"] ** 2, 1.0 / band[1]["f_ghz"] ** 2)
    track = int(np.clip(round((inverse - low) / (high - low) * TRACK_UNITS), 0, TRACK_UNITS))
    return {"coarse": coarse, "track": track, "band_high_ghz": float(band[0]["f_ghz"]), "band_low_ghz": float(band[1]["f_ghz"])}


# FIGURES

def preset_figures():
    coarse, track, prop = PRESET
    states = [PRESET,
              (coarse, track - 32, prop), (coarse, track + 32, prop),
              (coarse, track, 0), (coarse, track, PROP_UNITS),
              (coarse - 1, track, prop), (coarse + 1, track, prop)]
    found, cpu = simulate(states, "preset", PRESET_WINDOW, workers())
    mhz = [entry["f_ghz"] * 1e3 for entry in found]
    # Gains are the frequency drop for one unit switched in, so they are positive.
    return {"fpreset_ghz": found[0]["f_ghz"], "swing_v": found[0]["swing_v"], "tail_ma": found[0]["tail_ma"],
            "supply_ma": found[0]["supply_ma"],
            "stress_v": max(entry["stress_v"] for entry in found),
            "open_plate_min_v": min(entry["open_plate_min_v"] for entry in found),
            "ktrack_khz": (mhz[1] - mhz[2]) / 64 * 1e3, "kprop_khz": (mhz[3] - mhz[4]) / PROP_UNITS * 1e3,
            "coarse_lsb_mhz": (mhz[5] - mhz[6]) / 2}, cpu


def range_figures():
    states = [(coarse, 0, 0) for coarse in range(COARSE_CODES)] + [(coarse, TRACK_UNITS, PROP_UNITS) for coarse in range(COARSE_CODES)]
    found, cpu = simulate(states, "range", RANGE_WINDOW, workers())
    high = np.array([entry["f_ghz"] for entry in found[:COARSE_CODES]])
    low = np.array([entry["f_ghz"] for entry in found[COARSE_CODES:]])
    return {"fmin_ghz": low.min(), "fmax_ghz": high.max(), "overlap_min": overlap(high, low),
            "stress_v": max(entry["stress_v"] for entry in found),
            "open_plate_min_v": min(entry["open_plate_min_v"] for entry in found)}, cpu


def overlap(high, low):
    """Smallest overlap of adjacent bands as a share of the narrower one; band c spans low[c] to high[c]."""
    high, low = np.asarray(high, float), np.asarray(low, float)
    if high.shape != low.shape or high.size < 2 or np.any(high <= low):
        raise ValueError("each band needs a high edge above its low edge, and two bands at least")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(shared / narrower))


def main():
    parser = argparse.ArgumentParser(description="Oscillator bench at the current corner")
    parser.add_argument("--preset-only", action="store_true", help="skip the 64-state range sweep")
    parser.add_argument("--vco", type=Path, help="by hand, a vco netlist (an extracted one) in place of spice/vco.sp")
    options = parser.parse_args()
    try:
        if options.vco and not common.under_signoff():
            stand_in(options.vco, common.folder("osc"))
        figures, cpu = preset_figures()
        if not options.preset_only:
            more, seconds = range_figures()
            more["stress_v"] = max(more["stress_v"], figures["stress_v"])
            more["open_plate_min_v"] = min(more["open_plate_min_v"], figures["open_plate_min_v"])
            figures.update(more)
            cpu += seconds
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"osc: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"osc: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    common.report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
