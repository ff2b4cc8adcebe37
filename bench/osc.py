#!/usr/bin/env python3

import argparse
import os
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

# Settling time, cycles counted and stop time (ns), each with room for its cycles at 2.6 GHz.
# The range sweep counts fewer cycles sooner and reads about 60 ppm low against the preset window,
# which is small beside the range rows' margins and common to both edges of a band.
PRESET_WINDOW = (2.0, 10, 6.3)
RANGE_WINDOW = (1.0, 4, 3.0)


# DECK

def control_sources():
    lines = []
    for bit in range(5):
        lines.append(f"vcoarse{bit} coarse{bit} vss {{vddd*(floor(code_c/{1 << bit})-2*floor(code_c/{2 << bit}))}}")
    for unit in range(TRACK_UNITS):
        lines.append(f"vtrack{unit} track{unit} vss {{vddd*(code_t>{unit})}}")
    for unit in range(PROP_UNITS):
        lines.append(f"vprop{unit} prop{unit} vss {{vddd*(code_p>{unit})}}")
    return lines


def exists(cell):
    return common.under_signoff() or (common.ROOT / "spice" / f"{cell}.sp").exists()


def buffer_lines():
    """The output buffer with its next stages, or a stand-in of kit inverters while the buffer is not written."""
    if not exists("outbuf"):
        # Stand-in until the buffer cell exists: one 2 um / 4 um inverter on each side, the size of a buffer's first stage.
        return ["xstand_pn stand_p outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                "xstand_pp stand_p outp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                "xstand_nn stand_n outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                "xstand_np stand_n outn vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines = ["xbuf outp outn clk_fb clk_hs nbias vdda vss outbuf"]
    if exists("div2"):
        lines.append("xdivider clk_fb vss vss fb_q fb_qb vdda vss div2")
    else:
        lines += ["xload_fb_n fb_next clk_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  "xload_fb_p fb_next clk_fb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    # Post-divider and multiplexer inputs on clk_hs, as one inverter
    lines += ["xload_hs_n hs_next clk_hs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "xload_hs_p hs_next clk_hs vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    return lines


def cells():
    """The cells' netlist. By hand, a cell file that is not written yet is left out, and said so."""
    text = common.netlist()
    if common.under_signoff():
        return text
    kept = []
    for line in text.splitlines():
        path = Path(line.split(None, 1)[1].strip('"'))
        if path.exists():
            kept.append(line)
        elif path.stem in ("bias", "coil", "vco"):
            raise common.SimulationError(f"{path} is missing")
        else:
            print(f"osc: {path.name} is not written yet and is left out", file=sys.stderr)
    return "\n".join(kept) + "\n"


def deck(states, tag, stop_ns):
    """One ngspice session that runs each (coarse, track, prop) state from its own start."""
    ports = (" ".join(f"coarse{bit}" for bit in range(5)) + "\n+ " + " ".join(f"track{unit}" for unit in range(TRACK_UNITS))
             + "\n+ " + " ".join(f"prop{unit}" for unit in range(PROP_UNITS)))
    lines = [f"osc bench {tag}", common.header(), cells(),
             f".param code_c={states[0][0]} code_t={states[0][1]} code_p={states[0][2]} tank_cm=0.8",
             "vground vss 0 0",
             "vsupply vdda vss {vdd}",
             "vosc vdda_osc vss {vdd}",
             "venable en vss {vddd}"]
    lines += control_sources()
    lines += ["xbias en pbias nbias vdda vss bias",
              "xcoil ind_p ind_n ct vss coil",
              f"xvco ind_p ind_n ct outp outn en\n+ {ports}\n+ pbias vdda_osc vss vco"]
    lines += buffer_lines()
    lines += [f".ic v(ind_p)={{tank_cm+{KICK_V}}} v(ind_n)={{tank_cm-{KICK_V}}}",
              ".options method=trap klu",
              ".control",
              "set filetype=binary"]
    # The tank's common mode does not depend on the codes, so one operating point serves every state.
    lines += ["op", "let centre = v(ind_p)", "alterparam tank_cm=$&centre"]
    for index, (coarse, track, prop) in enumerate(states):
        lines += [f"alterparam code_c={coarse}", f"alterparam code_t={track}", f"alterparam code_p={prop}", "reset",
                  f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
                  f"write {tag}_{index}.raw v(outp) v(outn) v(ind_p) v(ind_n) v(ct) v(vdda_osc) i(vosc)",
                  "destroy all"]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def measure(path, settle_ns, cycles):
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
    peaks, troughs = [], []
    for first, last in zip(edges[:cycles], edges[1:cycles + 1]):
        cycle = (time >= first) & (time <= last)
        peaks.append(differential[cycle].max())
        troughs.append(differential[cycle].min())
    supply = -wave["i(vosc)"]
    # Largest voltage across a device on the tank once started: an off varactor (plate at the rail), the pair, the tail.
    late = time >= settle_ns * 1e-9
    rail, positive, negative = wave["v(vdda_osc)"][late], wave["v(ind_p)"][late], wave["v(ind_n)"][late]
    tank = np.concatenate([positive, negative])
    stress = max(rail.max() - tank.min(), tank.max(), np.abs(positive - negative).max(), (rail - wave["v(ct)"][late]).max())
    return {"f_ghz": cycles / (stop - start) / 1e9,
            "stress_v": stress,
            "swing_v": (np.mean(peaks) - np.mean(troughs)) / 2,
            "tail_ma": np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3}


def simulate(states, tag, window, workers=1):
    """Measures every state; the states are shared among parallel ngspice sessions."""
    settle, cycles, stop = window
    place = common.folder("osc")
    groups = [list(range(first, len(states), workers)) for first in range(min(workers, len(states)))]

    def session(number):
        indices = groups[number]
        name = f"{tag}{number}"
        common.run(deck([states[index] for index in indices], name, stop), place, name)
        return {index: measure(place / f"{name}_{position}.raw", settle, cycles) for position, index in enumerate(indices)}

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

def nearest_codes(target_ghz, tag="near"):
    """Coarse code and tracking units nearest the target at this corner, from four runs.

    The tank capacitance is linear in both codes, so 1/f^2 is interpolated, first across the coarse
    bank at mid tracking and then across the tracking bank of the chosen band."""
    inverse = 1.0 / target_ghz ** 2
    ends, _ = simulate([(0, TRACK_UNITS // 2, PROP_UNITS // 2), (COARSE_CODES - 1, TRACK_UNITS // 2, PROP_UNITS // 2)], tag + "c", PRESET_WINDOW, workers())
    low, high = (1.0 / ends[0]["f_ghz"] ** 2, 1.0 / ends[1]["f_ghz"] ** 2)
    coarse = int(np.clip(round((inverse - low) / (high - low) * (COARSE_CODES - 1)), 0, COARSE_CODES - 1))
    band, _ = simulate([(coarse, 0, PROP_UNITS // 2), (coarse, TRACK_UNITS, PROP_UNITS // 2)], tag + "t", PRESET_WINDOW, workers())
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
            "stress_v": max(entry["stress_v"] for entry in found),
            "ktrack_khz": (mhz[1] - mhz[2]) / 64 * 1e3, "kprop_khz": (mhz[3] - mhz[4]) / PROP_UNITS * 1e3,
            "coarse_lsb_mhz": (mhz[5] - mhz[6]) / 2}, cpu


def range_figures():
    states = [(coarse, 0, 0) for coarse in range(COARSE_CODES)] + [(coarse, TRACK_UNITS, PROP_UNITS) for coarse in range(COARSE_CODES)]
    found, cpu = simulate(states, "range", RANGE_WINDOW, workers())
    high = np.array([entry["f_ghz"] for entry in found[:COARSE_CODES]])
    low = np.array([entry["f_ghz"] for entry in found[COARSE_CODES:]])
    return {"fmin_ghz": low.min(), "fmax_ghz": high.max(), "overlap_min": overlap(high, low),
            "stress_v": max(entry["stress_v"] for entry in found)}, cpu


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
    options = parser.parse_args()
    try:
        figures, cpu = preset_figures()
        if not options.preset_only:
            more, seconds = range_figures()
            more["stress_v"] = max(more["stress_v"], figures["stress_v"])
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
