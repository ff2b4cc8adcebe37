import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.append(str(ROOT / "model"))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402
from linear_loop import DIVIDE_RATIO, REFERENCE_FREQUENCY  # noqa: E402

SPUR_FREQUENCY = 100e6         # ripple frequency of the buffer's supply runs

# Kick transient
KICK_PHASES = 10               # per kicked node, so 20 kicks in one transient
KICK_SPACING = 4               # oscillator cycles from one kick to the next
KICK_CHARGE = 10e-15           # a few millivolts on a tank node
KICK_WIDTH = 2e-12             # half-width of the triangular current pulse
READ_CYCLES = 2                # crossings averaged before the next kick
RESIDUE_CYCLES = 1             # crossings before those, for the settling residue
STEPS_PER_CYCLE = 200
REFERENCE_SCALE = 1e-4         # the unkicked run keeps tiny kicks so both runs share their breakpoints
RIPPLE = 0.02                  # peak on the output buffer's VDDA for its delay sensitivity
RIPPLE_SETTLE = 2e-9           # start of the ripple in the unit tests' waveforms

# Start-up
SWING_TOLERANCE = 0.02         # the kicks start once the swing stays this close to its final value
# Start-up tried first, at every corner. The extracted core's swing came within SWING_TOLERANCE only after
# about 7.7 ns at tt, and a retry repeats both kick runs, so the first try starts late enough for it.
FIRST_SETTLE = 8.5e-9
SETTLE_ROUNDING = 0.5e-9
SETTLE_ATTEMPTS = 3
FINAL_CYCLES = 4               # cycles at the end of the reference run that give the final swing
LOAD_SHIFT_LIMIT = 10e3        # frequency difference allowed between the ripple runs of the two signs

# Noise decks
BIAS_POINTS = 12
FLICKER_FREQUENCY = 100e3

FIT_SPAN = 8
PUSH_OFFSET = 0.05


# FIT

def oscillator_fit(target=REFERENCE_FREQUENCY * DIVIDE_RATIO, workers=2):
    """Codes nearest the target and the oscillator's gains there, from the oscillator bench's decks.

    ktrack and kprop are the frequency drop for one unit switched in, push the relative frequency change
    per volt of VDDA on the oscillator and its bias."""
    codes = osc.nearest_codes(target / 1e9, "fit")
    coarse = codes["coarse"]
    track = int(np.clip(codes["track"], FIT_SPAN, osc.TRACK_UNITS - FIT_SPAN))
    states = [(coarse, track - FIT_SPAN, 4), (coarse, track + FIT_SPAN, 4), (coarse, track, 0), (coarse, track, 8),
              (coarse, track, 4, -PUSH_OFFSET), (coarse, track, 4, PUSH_OFFSET)]
    found, cpu = osc.simulate(states, "gain", osc.PRESET_WINDOW, workers)
    f = [entry["f_ghz"] * 1e9 for entry in found]
    ktrack, kprop = (f[0] - f[1]) / (2 * FIT_SPAN), (f[2] - f[3]) / 8
    if ktrack <= 0 or kprop <= 0:
        raise ValueError(f"the banks tune the wrong way: {ktrack:.4g} Hz a tracking unit, {kprop:.4g} Hz a half-unit")
    centre = (f[0] + f[1]) / 2
    nearest = int(np.clip(track + round((centre - target) / ktrack), 0, osc.TRACK_UNITS))
    f0 = centre - ktrack * (nearest - track)
    return {"coarse": coarse, "track": nearest, "prop": 4, "f0": f0, "ktrack": ktrack, "kprop": kprop,
            "push": (f[5] - f[4]) / (2 * PUSH_OFFSET) / f0, "step_ps": osc.STEP_PS, "cpu_s": cpu}


# KICK TRANSIENT

def trap_frequency(fit, step):
    """The fit's frequency moved to another maximum step: trapezoidal integration lowers it by (w h)^2 / 12."""
    omega = 2 * np.pi * fit["f0"]
    # model/fit.py corrects its frequencies to the continuous circuit and says so with trapezoidal_hz.
    fitted = 0.0 if "trapezoidal_hz" in fit else fit.get("step_ps", osc.STEP_PS) * 1e-12
    return fit["f0"] * (1 - (omega * step) ** 2 / 12) / (1 - (omega * fitted) ** 2 / 12)


def kick_plan(period, phases=KICK_PHASES, spacing=KICK_SPACING, settle=FIRST_SETTLE):
    """Kick times, each kicked node in turn (tank node ind_p, then the centre tap ct), phases evenly spread."""
    plan = []
    for index in range(2 * phases):
        node = ("ind_p", "ct")[index % 2]
        share = (index // 2) / phases
        plan.append((settle + (index * spacing + share) * period, node))
    return plan


def pulse_train(times):
    points = []
    for time in times:
        points += [f"{time - KICK_WIDTH:.6e} 0", f"{time:.6e} 1", f"{time + KICK_WIDTH:.6e} 0"]
    return "pwl(0 0 " + " ".join(points) + ")"


def oscillator_lines(fit, extra=""):
    """Header, cells, code sources, bias, coil and the vco with both banks in binary groups, at the fit's codes."""
    coarse, track, prop = fit["coarse"], int(fit["track"]), int(fit.get("prop", 4))
    lines = [common.header(), oscillator.netlist_lines(), oscillator.binary_cell(),
             f".param code_c={coarse} code_t={track} code_p={prop} buffer_dv=0 tank_cm=0.8 kick=0{extra}",
             *oscillator.supply_lines(binary=True)]
    return lines + oscillator.core_lines(binary=True)


def bench_lines(fit, title, parameters):
    """The oscillator bench's deck at the fit's codes, up to its control section: sources, bias, coil, the vco with
    both banks in binary groups, the buffer with the input stages of its receivers on clk_hs, the start-up and the
    solver options."""
    coarse, track, prop = fit["coarse"], int(fit["track"]), int(fit.get("prop", 4))
    text = osc.deck([(coarse, track, prop)], "noise", 1.0, binary=True, receivers=True)
    if "\n.control\n" not in text:
        raise ValueError("the oscillator bench's deck no longer has the expected layout")
    lines = text.split("\n.control\n", 1)[0].splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".param code_c="))
    return [title] + lines[1:at + 1] + [f".param {parameters}"] + lines[at + 1:]


def buffer_on(lines, supply):
    """The buffer and the divider moved onto another supply node."""
    drivers, moved = set(oscillator.driver_lines()), []
    for line in lines:
        words = line.split()
        if line in drivers and words[-1].lower() in ("outbuf", "div2"):
            line = " ".join(supply if word == "vdda" else word for word in words)
        moved.append(line)
    return moved


def transient_control(step, runs):
    tran = f"tran {step * 1e12:.4g}p"
    lines = [".control",
             "set filetype=binary",
             "op", "let centre = v(ind_p)", "alterparam tank_cm=$&centre", "destroy all"]
    for settings, stop, write in runs:
        lines += [f"alterparam {name}={value:.6e}" for name, value in settings] + ["reset"]
        lines += [f"{tran} {stop * 1e9:.4f}n 0 {step * 1e12:.4g}p", write, "destroy all"]
    return lines + ["rusage", ".endc", ".end"]


# Runs of the kick transient: the kick scale, the ripple's sign, whether the run lasts the whole plan (else one
# ripple period from the first kick), the file written and its vectors.
RIPPLE_VECTORS = "v(ind_p) v(ind_n) v(ct) v(outp) v(outn) v(clk_hs) v(clk_fb)"
TRANSIENTS = {"reference": (REFERENCE_SCALE, 1, True, RIPPLE_VECTORS),
              "kicked": (1.0, 1, True, "v(ind_p) v(ind_n)"),
              "ripple_minus": (REFERENCE_SCALE, -1, False, RIPPLE_VECTORS)}


def kick_deck(fit, plan, step, stop, run):
    """One run of the kick transient (TRANSIENTS). The buffer and the divider sit on their own supply, rippled at
    the spur frequency for one period from the first kick, so the reference run is also the ripple run of the plus
    sign and a short run of the minus sign gives the buffer's delay sensitivity. The kicked run carries the same
    ripple, so its effect on the tank cancels in the kicks' delays. The bias stays on the steady VDDA, as the
    oscillator does."""
    scale, sign, whole, vectors = TRANSIENTS[run]
    start = plan[0][0]
    lines = buffer_on(bench_lines(fit, "noise budget kick transient", "kick=0 ripple=0"), "vdda_buf")
    lines.append(f"bbuffer vdda_buf vss v = {{vdd}} + {{ripple}} * sin({2 * np.pi * SPUR_FREQUENCY:.9e} * (time - {start:.6e}))"
                 f" * (time > {start:.6e}) * (time < {start + 1 / SPUR_FREQUENCY:.6e})")
    for node, wave in (("ind_p", "wave_p"), ("ct", "wave_c")):
        lines.append(f"v{wave} {wave} vss " + pulse_train([time for time, target in plan if target == node]))
        lines.append(f"g{wave} vss {node} {wave} vss {{kick}}")
    settings = [("kick", scale * KICK_CHARGE / KICK_WIDTH), ("ripple", sign * RIPPLE)]
    end = stop if whole else start + 1 / SPUR_FREQUENCY
    return "\n".join(lines + transient_control(step, [(settings, end, f"write {run}.raw {vectors}")])) + "\n"


# IMPULSE SENSITIVITY

def matched_crossings(time_a, wave_a, time_b, wave_b, period):
    """Zero crossings of two runs of one differential wave, both directions, paired run against run."""
    pairs = []
    for rising in (True, False):
        first = common.crossings(time_a, wave_a, 0.0, rising)
        second = common.crossings(time_b, wave_b, 0.0, rising)
        if first.size < 4 or second.size < 4:
            raise common.SimulationError("the tank does not oscillate in the kick transient")
        index = np.clip(np.searchsorted(second, first), 1, second.size - 1)
        nearest = np.where(np.abs(second[index] - first) < np.abs(second[index - 1] - first), second[index], second[index - 1])
        if np.any(np.abs(nearest - first) > period / 4):
            raise common.SimulationError("a kicked crossing moved by more than a quarter cycle; the kicks are too large")
        pairs.append(np.column_stack([first, nearest - first]))
    table = np.concatenate(pairs)
    return table[np.argsort(table[:, 0])]


def window_mean(table, start, stop):
    inside = (table[:, 0] >= start) & (table[:, 0] <= stop)
    if np.count_nonzero(inside) < 2:
        raise common.SimulationError(f"no crossings between {start:.4e} and {stop:.4e} s")
    return float(np.mean(table[inside, 1]))


def cycle_phase(rising, time):
    """Phase in cycles of an instant, from the rising crossings around it."""
    index = np.searchsorted(rising, time)
    if index == 0 or index >= rising.size:
        raise common.SimulationError("an instant lies outside the crossings read")
    return float((time - rising[index - 1]) / (rising[index] - rising[index - 1]))


def read_kicks(place, plan, stop, period):
    """Edge delay per kicked charge (s/C) at each kick's phase, per node, and the settling residue.

    The delay of each kick is read over READ_CYCLES before the next kick, less the delay read before it;
    the residue is the change of the delay over the RESIDUE_CYCLES before that window."""
    reference = common.read_raw(Path(place) / "reference.raw")
    kicked = common.read_raw(Path(place) / "kicked.raw")
    return kick_response(reference["time"], reference["v(ind_p)"] - reference["v(ind_n)"],
                         kicked["time"], kicked["v(ind_p)"] - kicked["v(ind_n)"], plan, stop, period,
                         KICK_CHARGE * (1 - REFERENCE_SCALE))


def swing_envelope(time, wave):
    """Peak of each half cycle of a differential wave, at the crossing that ends it."""
    edges = np.sort(np.concatenate([common.crossings(time, wave, 0.0, True), common.crossings(time, wave, 0.0, False)]))
    if edges.size < 4 * FINAL_CYCLES + 2:
        raise common.SimulationError("the tank does not oscillate")
    index = np.searchsorted(time, edges)
    peaks = np.array([np.max(np.abs(wave[first:max(last, first + 1)])) for first, last in zip(index[:-1], index[1:])])
    return edges[1:], peaks


def settled_time(time, wave, tolerance=SWING_TOLERANCE):
    """The instant from which the swing stays within the tolerance of its value over the last FINAL_CYCLES,
    and that final swing."""
    ends, peaks = swing_envelope(time, wave)
    final = float(np.mean(peaks[-2 * FINAL_CYCLES:]))
    outside = np.nonzero(np.abs(peaks / final - 1) > tolerance)[0]
    return (float(ends[outside[-1]]) if outside.size else float(time[0])), final


def kick_response(reference_time, reference_wave, kicked_time, kicked_wave, plan, stop, period, charge):
    first = plan[0][0]
    settled, _ = settled_time(reference_time[reference_time <= stop], reference_wave[reference_time <= stop])
    if settled > first - (READ_CYCLES + 0.25) * period:
        raise common.SimulationError(f"the tank's swing is not within {SWING_TOLERANCE:.0%} of its final value before "
                                     f"the first kick ({settled * 1e9:.3f} ns against {first * 1e9:.3f} ns)")
    table = matched_crossings(reference_time, reference_wave, kicked_time, kicked_wave, period)
    rising = common.crossings(reference_time, reference_wave, 0.0, True)
    times = [time for time, _ in plan] + [stop]
    before = window_mean(table, times[0] - (READ_CYCLES + 0.25) * period, times[0] - 0.25 * period)
    found = {"ind_p": [], "ct": []}
    for index, (time, node) in enumerate(plan):
        following = times[index + 1]
        after = window_mean(table, following - (READ_CYCLES + 0.25) * period, following - 0.25 * period)
        earlier = window_mean(table, following - (READ_CYCLES + RESIDUE_CYCLES + 0.25) * period,
                              following - (READ_CYCLES + 0.25) * period)
        found[node].append((cycle_phase(rising, time), (after - before) / charge, (after - earlier) / charge))
        before = after
    if any(not rows for rows in found.values()):
        raise ValueError("every kicked node needs kicks")
    return {node: np.array(rows) for node, rows in found.items()}


def fourier_fit(phase, value, harmonics):
    """Least-squares Fourier series of a periodic sample set; returns the coefficients (a0, a1, b1, ...)."""
    phase, value = np.asarray(phase, float), np.asarray(value, float)
    if phase.size < 2 * harmonics + 1:
        raise ValueError(f"{phase.size} samples cannot carry {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phase), np.sin(2 * np.pi * order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, float)
    total = np.full_like(phase, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total = total + coefficients[2 * order - 1] * np.cos(2 * np.pi * order * phase) \
            + coefficients[2 * order] * np.sin(2 * np.pi * order * phase)
    return total


def bias_points(place, count, start, stop):
    """Tank and centre-tap voltages at evenly spread phases of the cycle, averaged over the cycles in a span."""
    wave = common.read_raw(Path(place) / "reference.raw")
    time = wave["time"]
    rising = common.crossings(time, wave["v(ind_p)"] - wave["v(ind_n)"], 0.0, True)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise common.SimulationError("too few cycles to read the bias points")
    phases = np.arange(count) / count
    points = []
    for phase in phases:
        instants = rising[:-1] + phase * np.diff(rising)
        points.append([float(np.mean(np.interp(instants, time, wave[name]))) for name in ("v(ind_p)", "v(ind_n)", "v(ct)")])
    return phases, np.array(points)


# DEVICE NOISE

NODES = ("ind_p", "ind_n", "ct")


def noise_deck(fit, points, weights):
    """Operating points with the tank nodes and the centre tap held at each bias point, and the noise of the
    currents into them, per node and weighted by the impulse sensitivity.

    The output is a noiseless behavioural sum of the holding sources' currents. ngspice's .noise breaks
    under KLU, so this deck keeps the default solver."""
    lines = ["noise budget device noise"] + oscillator_lines(fit, " hold_p=0.9 hold_n=0.9 hold_c=0.6 wp=1 wn=0 wc=0")
    lines += ["xbuf outp outn en clk_fb clk_hs nbias vdda vss outbuf",
              "vhold_p held_p vss dc {hold_p} ac 1",
              "vsense_p held_p ind_p 0",
              "vhold_n held_n vss {hold_n}",
              "vsense_n held_n ind_n 0",
              "vhold_c held_c vss {hold_c}",
              "vsense_c held_c ct 0",
              "bout out vss v = {wp}*i(vsense_p) + {wn}*i(vsense_n) + {wc}*i(vsense_c)",
              # The oscillator bench's gmin, for the buffer's AC-coupled gates at ff_cold; its conductances are noiseless.
              ".options gmin=1e-10",
              ".control",
              "set filetype=binary",
              "set sqrnoise"]
    sweep = f"noise v(out) vhold_p lin 2 {FLICKER_FREQUENCY:.6e} {fit['f0']:.6e} 1"
    for index, (held, weight) in enumerate(zip(points, weights)):
        lines += [f"alterparam hold_p={held[0]:.6f}", f"alterparam hold_n={held[1]:.6f}", f"alterparam hold_c={held[2]:.6f}"]
        cases = [(1, 0, 0), (0, 1, 0), (0, 0, 1), tuple(weight)]
        for case, (wp, wn, wc) in enumerate(cases):
            lines += [f"alterparam wp={wp:.6e}", f"alterparam wn={wn:.6e}", f"alterparam wc={wc:.6e}", "reset",
                      sweep, "setplot noise1", f"write noise_{index}_{case}.raw all", "destroy all"]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_components(path):
    """Per-source densities of one noise run at its two frequencies: {source name: array}, negatives counted."""
    wave = common.read_raw(path)
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise common.SimulationError(f"{path} is not a noise spectrum")
    return {name: wave[name] for name in leaf_sources(wave)}, wave["frequency"]


def leaf_sources(names):
    """Noise vectors that are single sources, not a device's or the circuit's total."""
    names = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = set()
    for name in names:
        prefixes.update(name[:index] for index, letter in enumerate(name) if letter in "._")
    return [name for name in names if name not in prefixes]


def device_of(source):
    for suffix in ("1overf", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
                   "shot"):
        if source.endswith("." + suffix) or source.endswith("_" + suffix):
            return source[: -len(suffix) - 1]
    return source


def read_device_noise(place, phases, weights):
    """White density of the weighted sum at the oscillation frequency (mean over the bias points), the flicker
    coefficient from each device's 1/f source at its nodes, and the largest white contributors.

    White noise is averaged as power over the cycle. Flicker is slow beside the cycle, so each device's 1/f
    current is weighted by the impulse sensitivity and averaged over the cycle before it is squared, the
    dc term of Hajimiri's relation. A device's noise is taken with one sign at all three nodes. Negative
    densities, which some kit devices give in deep triode, are left out and their sum is returned."""
    place = Path(place)
    white, negative, per_device = [], 0.0, {}
    amplitudes = {}
    for index in range(len(phases)):
        components, frequency = noise_components(place / f"noise_{index}_3.raw")
        high = int(np.argmax(frequency))
        total = 0.0
        for source, density in components.items():
            value = float(density[high])
            if value < 0:
                negative += -value
                continue
            if source.endswith("1overf"):
                continue
            total += value
            device = device_of(source)
            per_device[device] = per_device.get(device, 0.0) + value / len(phases)
        white.append(total)
        for case, node in enumerate(NODES):
            components, frequency = noise_components(place / f"noise_{index}_{case}.raw")
            low = int(np.argmin(frequency))
            for source, density in components.items():
                if source.endswith("1overf"):
                    value = max(float(density[low]), 0.0) * float(frequency[low])
                    amplitudes.setdefault(device_of(source), np.zeros((len(phases), len(NODES))))[index, case] = value
    flicker, flicker_devices = 0.0, {}
    for device, power in amplitudes.items():
        coherent = float(np.mean(np.sum(np.asarray(weights) * np.sqrt(power), axis=1)))
        flicker += coherent ** 2
        flicker_devices[device] = coherent ** 2
    ranked = sorted(per_device.items(), key=lambda item: -item[1])
    return {"white": float(np.mean(white)), "flicker": flicker, "white_by_device": ranked[:8],
            "flicker_by_device": sorted(flicker_devices.items(), key=lambda item: -item[1])[:8],
            "negative": negative / len(phases)}


# BUFFER RIPPLE

def edge_delays(time, inputs_p, inputs_n, output, supply, rising, start=RIPPLE_SETTLE):
    """Rising edges of an output after the start and their delays from the last input crossing of one direction."""
    late = time >= start
    crossings = common.crossings(time[late], inputs_p[late] - inputs_n[late], 0.0, rising)
    edges = common.crossings(time[late], output[late] - supply[late] / 2, 0.0, True)
    if crossings.size < 4:
        raise common.SimulationError("the buffer's input does not swing")
    edges = edges[edges > crossings[0]]
    if edges.size < 8:
        raise common.SimulationError("the buffer's output does not toggle")
    return edges, edges - crossings[np.searchsorted(crossings, edges) - 1]


def ripple_sensitivity(plus, minus, period, start=RIPPLE_SETTLE, frequency=SPUR_FREQUENCY, ripple=RIPPLE):
    """Delay of an output's rising edges per volt of buffer supply ripple, in phase with the ripple and a quarter
    cycle after it, from runs with the ripple in both signs, and the mean delay.

    plus and minus are (time, input p, input n, output, supply) of the two runs. Half the difference of the
    delays cancels whatever the start-up leaves drifting. Each edge is paired with the last input crossing of
    the direction whose mean delay sits farthest from a whole period, so no pairing slips by a half cycle."""
    best = None
    for rising in (True, False):
        edges, delay = edge_delays(*plus, rising, start)
        if np.any(delay > 1.5 * period):
            raise common.SimulationError("the buffer's output misses input crossings")
        if best is None or abs(np.mean(delay) - period / 2) < abs(np.mean(best[2]) - period / 2):
            best = (rising, edges, delay)
    rising, edges, delay = best
    other_edges, other_delay = edge_delays(*minus, rising, start)
    index = np.clip(np.searchsorted(other_edges, edges), 1, other_edges.size - 1)
    index = np.where(np.abs(other_edges[index] - edges) < np.abs(other_edges[index - 1] - edges), index, index - 1)
    if np.any(np.abs(other_edges[index] - edges) > period / 4):
        raise common.SimulationError("the two ripple runs' edges do not pair")
    change = (delay - other_delay[index]) / 2
    angle = 2 * np.pi * frequency * (edges - start)
    design = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (_, inphase, quadrature), *_ = np.linalg.lstsq(design, change, rcond=None)
    return {"in_phase": inphase / ripple, "quadrature": quadrature / ripple, "delay": float(np.mean(delay))}


def ripple_runs(place, vdd, start):
    """The ripple period of both signs (the reference run and the short run of the minus sign) as (time, input p,
    input n, output, supply) per output, and as (time, tank wave)."""
    found = {}
    stop = start + 1 / SPUR_FREQUENCY
    for name, run in (("plus", "reference"), ("minus", "ripple_minus")):
        wave = common.read_raw(Path(place) / f"{run}.raw")
        keep = wave["time"] <= stop * (1 + 1e-9)
        time = wave["time"][keep]
        # The reference run goes on past the period, so its last point within it may fall a step short of the end.
        if time[-1] < stop - 1e-3 / SPUR_FREQUENCY:
            raise common.SimulationError(f"{run}.raw ends at {time[-1] * 1e9:.3f} ns, before the ripple period does")
        sign = TRANSIENTS[run][1]
        supply = vdd + sign * RIPPLE * np.where(time > start, np.sin(2 * np.pi * SPUR_FREQUENCY * (time - start)), 0.0)
        for output in ("clk_hs", "clk_fb"):
            found[output, name] = (time, wave["v(outp)"][keep], wave["v(outn)"][keep], wave[f"v({output})"][keep], supply)
        found["tank", name] = (time, wave["v(ind_p)"][keep] - wave["v(ind_n)"][keep])
    return found


def mean_frequency(time, wave, start, stop):
    rising = common.crossings(time, wave, 0.0, True)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise common.SimulationError("too few cycles to read the frequency")
    return (rising.size - 1) / (rising[-1] - rising[0])


# RUNS

def kick_schedule(fit, settle=FIRST_SETTLE):
    """Time step, expected period, kick plan and stop time of the kick transient."""
    step = 1 / fit["f0"] / STEPS_PER_CYCLE
    period = 1 / trap_frequency(fit, step)
    plan = kick_plan(period, settle=settle)
    return step, period, plan, plan[-1][0] + (KICK_SPACING + 0.5) * period


def parallel(jobs, workers):
    """Runs (deck, place, name) jobs, workers at a time."""
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        for future in [pool.submit(common.run, *job) for job in jobs]:
            future.result()


def start_up(fit, place, workers=1):
    """The reference run, started late enough that the swing has settled before the first kick.

    The first try starts the kicks at FIRST_SETTLE. When the reference run's swing is still more than
    SWING_TOLERANCE from its final value there, the kicks move to where it is within it and the run is
    repeated. With two workers the kicked run goes alongside each try, and is kept when the try holds.
    Returns the settle time and whether the kicked run is done."""
    settle = FIRST_SETTLE
    for _ in range(SETTLE_ATTEMPTS):
        step, period, plan, stop = kick_schedule(fit, settle)
        runs = ("reference", "kicked") if workers > 1 else ("reference",)
        parallel([(kick_deck(fit, plan, step, stop, run), place, run) for run in runs], workers)
        wave = common.read_raw(place / "reference.raw")
        settled, _ = settled_time(wave["time"], wave["v(ind_p)"] - wave["v(ind_n)"])
        needed = settled + (READ_CYCLES + 0.25) * period
        if needed <= plan[0][0]:
            return settle, workers > 1
        settle = math.ceil(needed / SETTLE_ROUNDING) * SETTLE_ROUNDING
    raise common.SimulationError(f"the tank's swing is not within {SWING_TOLERANCE:.0%} of its final value before "
                                 f"the first kick after {SETTLE_ATTEMPTS} tries (settled at {settled * 1e9:.3f} ns)")


def schedule(place, fit):
    settle = json.loads((Path(place) / "schedule.json").read_text())["settle_s"]
    return settle, kick_schedule(fit, settle)


def measure_oscillator(fit, place, workers=1):
    """Impulse sensitivity, device noise at the bias points and the buffer's supply sensitivity at this corner.

    With two workers the kicked run goes beside the reference run, and the ripple run of the minus sign beside
    the noise deck, so the CPU time of the pairs is counted together."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    (place / "schedule.json").unlink(missing_ok=True)
    cpu = {}
    before = osc.child_cpu()
    settle, kicked = start_up(fit, place, workers)
    (place / "schedule.json").write_text(json.dumps({"settle_s": settle}) + "\n")
    step, period, plan, stop = kick_schedule(fit, settle)
    if not kicked:
        common.run(kick_deck(fit, plan, step, stop, "kicked"), place, "kicked")
    cpu["kick"] = osc.child_cpu() - before

    impulse = read_impulse(place, fit)
    ripple = (kick_deck(fit, plan, step, stop, "ripple_minus"), place, "ripple_minus")
    device = (noise_deck(fit, impulse["points"], impulse["weights"]), place, "noise")
    before = osc.child_cpu()
    if workers > 1:
        parallel([ripple, device], workers)
        cpu["ripple_and_noise"] = osc.child_cpu() - before
    else:
        common.run(*ripple)
        cpu["ripple"] = osc.child_cpu() - before
        before = osc.child_cpu()
        common.run(*device)
        cpu["noise"] = osc.child_cpu() - before
    found = read_sensitivity(place, fit, impulse)
    found.update(read_noise(place, found))
    found["cpu"] = cpu
    return found


def read_impulse(place, fit):
    """Impulse sensitivity per node, the bias points with their weights, and the settling residue.

    The bias points are the tank nodes' and the centre tap's voltages at evenly spread phases of the cycle.
    Those three nodes set the bias of every device that carries the oscillation's current (the pair, the tail),
    while the banks' switches and control buffers keep the static levels they have in the transient, so the
    deck that holds the three nodes there gives each device's noise at that instant of the cycle."""
    place = Path(place)
    settle, (step, period, plan, stop) = schedule(place, fit)
    kicks = read_kicks(place, plan, stop, period)
    harmonics = (KICK_PHASES - 1) // 2
    coefficients = {node: fourier_fit(rows[:, 0], rows[:, 1], harmonics) for node, rows in kicks.items()}
    # The bias points come from the reference run's last cycles, long after its start-up.
    phases, points = bias_points(place, BIAS_POINTS, stop - 8.5 * period, stop - 0.2 * period)
    weights = np.column_stack([fourier_value(coefficients["ind_p"], phases),
                               fourier_value(coefficients["ind_p"], phases + 0.5),
                               fourier_value(coefficients["ct"], phases)])
    residue = max(float(np.max(np.abs(rows[:, 2])) / np.max(np.abs(rows[:, 1]))) for rows in kicks.values())
    return {"kicks": kicks, "coefficients": coefficients, "phases": phases, "points": points, "weights": weights,
            "settling_residue": residue, "settle_s": settle}


def read_sensitivity(place, fit, impulse=None):
    """The impulse sensitivity with its bias points (read here unless given), and the buffer's delay sensitivity."""
    place = Path(place)
    found = dict(read_impulse(place, fit) if impulse is None else impulse)
    settle, (step, period, plan, stop) = schedule(place, fit)
    runs = ripple_runs(place, common.corner()["vdd"], settle)
    buffer = {name: ripple_sensitivity(runs[name, "plus"], runs[name, "minus"], period, settle)
              for name in ("clk_hs", "clk_fb")}
    reference = common.read_raw(place / "reference.raw")
    tank = reference["v(ind_p)"] - reference["v(ind_n)"]
    rising = common.crossings(reference["time"], tank, 0.0, True)
    window = rising[(rising > stop - 8.5 * period) & (rising < stop)]

    # The buffer's rippled load moves the tank by as much either way, so over the ripple period the runs of the
    # two signs must run at one frequency.
    span = (settle, settle + 1 / SPUR_FREQUENCY)
    shift = float(mean_frequency(*runs["tank", "minus"], *span) - mean_frequency(*runs["tank", "plus"], *span))
    if abs(shift) > LOAD_SHIFT_LIMIT:
        raise common.SimulationError(f"the ripple runs of the two signs differ in frequency by "
                                     f"{shift / 1e3:.1f} kHz, more than {LOAD_SHIFT_LIMIT / 1e3:.0f} kHz")
    _, swing = settled_time(reference["time"], tank)
    found.update({"buffer_hs": complex(buffer["clk_hs"]["in_phase"], buffer["clk_hs"]["quadrature"]),
                  "buffer_fb": complex(buffer["clk_fb"]["in_phase"], buffer["clk_fb"]["quadrature"]),
                  "buffer_delay_s": buffer["clk_hs"]["delay"],
                  "period": float(np.mean(np.diff(window))), "swing_v": swing, "load_shift_hz": shift})
    return found


def read_noise(place, found):
    device = read_device_noise(place, found["phases"], found["weights"])
    return {"white": device["white"], "flicker": device["flicker"], "device": device}


# FREE-RUNNING PHASE NOISE

def phase_noise_dbc(inputs, offset):
    """Free-running single-sideband phase noise (dBc/Hz) at an offset: L = (2 pi f0)^2 S_x / 2."""
    density = (inputs.white + inputs.flicker / offset) / (2 * np.pi * offset) ** 2
    return 10 * math.log10((2 * np.pi * inputs.f0) ** 2 * density / 2)
