#!/usr/bin/env python3

import argparse
import functools
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

PRESET = (16, 128, 4)  # coarse code, tracking units on, proportional half-units on
TRACK_UNITS = 256
PROP_UNITS = 8
COARSE_CODES = 32

STEP_PS = 5.0  # at least 50 points a cycle up to 4 GHz
KICK_V = 0.05  # differential .ic of 0.1 V starts the tank near its final swing

# Intended state of the coarse bank, as shares of VDDA, and how far a state may stray from it (V)
OPEN_REST = 1 / 2
CLOSED_REST = 1 / 8
GATE_TOLERANCE = 0.05  # at the operating point and as a mean over the measured cycles
REST_TOLERANCE = 0.05  # at the operating point
WINDOW_TOLERANCE = 0.2  # mean over the measured cycles, while the plates recover from the start-up
PROBE_LIMIT = 0.3  # the bias's start-up probe must have let go (V)

# Settling time, cycles counted and stop time (ns), each with room for its cycles at 2.6 GHz.
# The range sweep counts fewer cycles sooner and reads about 60 ppm low against the preset window,
# which is small beside the range rows' margins and common to both edges of a band.
PRESET_WINDOW = (2.0, 10, 6.3)
RANGE_WINDOW = (1.0, 4, 3.0)


# NETLIST

NETLIST = None  # cells file written by stand_in(), by hand only


def netlist_lines():
    """The include line of the cells: signoff's, the stand-in file, or the project's schematics."""
    if NETLIST is not None and not common.under_signoff():
        return f'.include "{NETLIST}"\n'
    return common.netlist()


def netlist_text():
    """The cells' netlist as text, as the decks include it."""
    if common.under_signoff():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if NETLIST is not None:
        return Path(NETLIST).read_text()
    return "".join((common.ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in common.cells())


def stand_in(vco, place):
    """Has the decks include the project's cells with another netlist of the vco in place of its schematic,
    written into the run folder. Returns the file."""
    text = "".join((common.ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in common.cells() if cell != "vco")
    given = Path(vco).read_text()
    if not re.search(r"(?im)^\.subckt\s+vco\s", given):
        raise ValueError(f"{vco}: no vco subcircuit")
    path = Path(place).resolve() / "cells.sp"
    path.write_text(text + given + "\n")
    global NETLIST
    NETLIST = path
    return path


@functools.cache
def bank_path(text):
    """Prefix of the coarse bank's inner nets as seen from the bench.

    The schematic holds the bank as instance xcoarse, so its nets are xvco.xcoarse.gate0 and the like. An
    extracted core is flat and names the same nets xcoarse_gate0 inside the vco."""
    found = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b", text)
    if not found:
        raise ValueError("the netlist holds no vco subcircuit")
    block = found[0]
    if re.search(r"(?im)^xcoarse\s", block):
        return "xvco.xcoarse."
    if all(re.search(rf"(?i)\sxcoarse_{node}(?=\s)", block) for node in ("gate0", "plate0_p", "plate0_n")):
        return "xvco.xcoarse_"
    raise ValueError("the vco subcircuit has neither an xcoarse instance nor the nets xcoarse_gate0, xcoarse_plate0_p "
                     "and xcoarse_plate0_n")


def bank():
    return bank_path(netlist_text())


def bank_node(path, node, bit, side=""):
    return f"v({path}{node}{bit}{side})"


# DECK

def saved(path):
    """Vectors that each state writes. The tail current is read across the series resistors of the coil's two
    half-windings, which carry it from the centre tap."""
    return (["v(outp)", "v(outn)", "v(ind_p)", "v(ind_n)", "v(ct)", "v(vdda_osc)", "i(vosc)", "v(xcoil.mid_p)", "v(xcoil.mid_n)",
             "v(xbias.start)"]
            + [bank_node(path, node, bit, side) for bit in range(5) for node, side in (("gate", ""), ("plate", "_p"), ("plate", "_n"))])


def control_sources():
    lines = []
    for bit in range(5):
        lines.append(f"vcoarse{bit} coarse{bit} vss {{vddd*(floor(code_c/{1 << bit})-2*floor(code_c/{2 << bit}))}}")
    for unit in range(TRACK_UNITS):
        lines.append(f"vtrack{unit} track{unit} vss {{vddd*(code_t>{unit})}}")
    for unit in range(PROP_UNITS):
        lines.append(f"vprop{unit} prop{unit} vss {{vddd*(code_p>{unit})}}")
    return lines


def supply_lines(vdda="{vdd}", rail=True):
    """Ground, VDDA (and the oscillator's own rail from the same value), VDDD, the enable and the code sources."""
    lines = ["vground vss 0 0", f"vsupply vdda vss {vdda}"]
    if rail:
        lines.append(f"vosc vdda_osc vss {vdda}")
    return lines + ["vdigital vddd vss {vddd}", "venable en vss {vddd}"] + control_sources()


def start_lines():
    """The tank's kick about its common mode, the integration options and the start of the control block."""
    # With the multiplexer passing clk_hs, the first time point after the operating point failed at ss_hot
    # ("timestep too small") under the default gmin of 1e-12 S. 0.1 nS is nothing beside the tank's few mS of loss.
    return [f".ic v(ind_p)={{tank_cm+{KICK_V}}} v(ind_n)={{tank_cm-{KICK_V}}}",
            ".options method=trap klu gmin=1e-10",
            ".control",
            "set filetype=binary"]


# The tank's common mode is read from an operating point and the kick placed about it
CENTRE = ["op", "let centre = v(ind_p)", "alterparam tank_cm=$&centre", "destroy all", "reset"]


def core_lines(rail="vdda_osc", cell="vco"):
    """The bias, the coil and the oscillator core on the code sources' nets."""
    ports = (" ".join(f"coarse{bit}" for bit in range(5)) + "\n+ " + " ".join(f"track{unit}" for unit in range(TRACK_UNITS))
             + "\n+ " + " ".join(f"prop{unit}" for unit in range(PROP_UNITS)))
    return ["xbias en pbias nbias vdda vss bias",
            "xcoil ind_p ind_n ct vss coil",
            f"xvco ind_p ind_n ct outp outn en\n+ {ports}\n+ pbias {rail} vss {cell}"]


def buffer_lines():
    """The output buffer with its next stages: the first divider, and the post-dividers and multiplexer on clk_hs."""
    return ["xbuf outp outn clk_fb clk_hs nbias vdda vss outbuf",
            "xdivider clk_fb vss vss fb_q fb_qb vdda vss div2",
            "cw_clk_fb clk_fb vss 8f",  # wire estimates as at the top level
            "cw_clk_hs clk_hs vss 20f",
            # post-dividers stopped, multiplexer passing clk_hs into the pad load
            "xpost clk_hs vss vss vss d2 d4 d8 vddd vss postdiv",
            "xmux clk_hs d2 d4 d8 vss vss vss vss vss vddd ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux",
            "xpad clk_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5",  # 50 fF
            # The operating point may leave a stopped divider's channel enabled, and the multiplexer keeps it so
            # until that clock runs, which shuts the clk_hs channel out. The other channels therefore start closed.
            ".nodeset v(xmux.en1)=0 v(xmux.en2)=0 v(xmux.en3)=0 v(xmux.en4)=0"]


def state_codes(state):
    """(coarse, track, prop) or (coarse, track, prop, supply offset in volts), as four numbers."""
    if len(state) not in (3, 4):
        raise ValueError(f"a state holds three codes and an optional supply offset, not {state}")
    coarse, track, prop = state[:3]
    return coarse, track, prop, float(state[3]) if len(state) == 4 else 0.0


def deck(states, tag, stop_ns, step_ps=STEP_PS):
    """One ngspice session that runs each state from its own start, with step_ps as the largest time step."""
    codes = [state_codes(state) for state in states]
    coarse, track, prop, shift = codes[0]
    names = " ".join(saved(bank()))
    lines = [f"osc bench {tag}", common.header(), netlist_lines(),
             f".param code_c={coarse} code_t={track} code_p={prop} supply_dv={shift} tank_cm=0.8",
             *supply_lines("{vdd+supply_dv}")]
    lines += core_lines()
    lines += buffer_lines()
    lines += start_lines() + [f"save {names}"]
    # The tank's common mode follows the supply but not the codes, so the operating point is found again
    # only when the supply offset changes.
    centred = None
    for index, (coarse, track, prop, shift) in enumerate(codes):
        if shift != centred:
            lines += [f"alterparam supply_dv={shift}", "reset", "op", "let centre = v(ind_p)", "alterparam tank_cm=$&centre",
                      "destroy all"]
            centred = shift
        lines += [f"alterparam code_c={coarse}", f"alterparam code_t={track}", f"alterparam code_p={prop}", "reset",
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


def simulate(states, tag, window, workers=1, step_ps=STEP_PS):
    """Measures every state; the states are shared among parallel ngspice sessions."""
    settle, cycles, stop = window
    place = common.folder("osc")
    prefix = bank()
    groups = [list(range(first, len(states), workers)) for first in range(min(workers, len(states)))]

    def session(number):
        indices = groups[number]
        name = f"{tag}{number}"
        common.run(deck([states[index] for index in indices], name, stop, step_ps), place, name)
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
