import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402

REFERENCE_FREQUENCY = 100e6
DIVIDE_RATIO = 32
BAND = (10e3, 40e6)            # integration band of the jitter row
DETECTOR_LOW = 10e3            # lowest frequency counted in the detector's timing jitter
SPUR_LIMIT_DBC = -40.0
SPUR_FREQUENCY = 100e6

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

# Assumed inputs
SUPPLY_DENSITY = 1e-6          # V/sqrt(Hz) on VDDA, flat to half the reference rate

FIT_SPAN = 8
PUSH_OFFSET = 0.05


# LIMITS

def jitter_limit():
    """The jitter row's limit in seconds, from the locked limits."""
    rows = tomllib.loads(common.LIMITS.read_text())["spec"]
    found = [row for row in rows if row["name"] == "jitter"]
    if len(found) != 1 or "max" not in found[0]:
        raise ValueError(f"{common.LIMITS}: no single jitter row with a max")
    return found[0]["max"] * 1e-12


# FIT

FIT_KEYS = ("f0", "ktrack", "kprop", "push", "coarse", "track")


def check_fit(fit):
    if not isinstance(fit, dict):
        raise ValueError("the fit must be a dict")
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise ValueError(f"the fit lacks {', '.join(missing)}")
    for key in ("f0", "ktrack", "kprop", "push"):
        value = fit[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"fit {key} is not a finite number: {value!r}")
    if fit["f0"] <= 0 or fit["ktrack"] <= 0 or fit["kprop"] <= 0:
        raise ValueError(f"fit f0, ktrack and kprop must be positive: {fit['f0']}, {fit['ktrack']}, {fit['kprop']}")
    return fit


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


# LOOP

RESET_BRANCH = re.compile(r"if\s*\(\s*!\s*rst_n\s*\)\s*begin(.*?)\bend\b", re.S)
GEAR_RESET = re.compile(r"\bgear_setting\s*<=\s*8'h([0-9a-fA-F]{2})\s*;")


def gear_reset(text=None):
    """GEAR's value out of reset, from the reset branch of pll_ctrl."""
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text() if text is None else text
    found = [value for branch in RESET_BRANCH.findall(text) for value in GEAR_RESET.findall(branch)]
    if len(found) != 1:
        raise ValueError(f"pll_ctrl has {len(found)} reset values of gear_setting, not one")
    return int(found[0], 16)


def gear_steps(gear, gear_setting=None):
    """Proportional step (half-units) and integral shift of a gear from the GEAR register, by default its reset
    value."""
    gear_setting = gear_reset() if gear_setting is None else gear_setting
    if not isinstance(gear_setting, int) or not 0 <= gear_setting <= 0xFF:
        raise ValueError(f"GEAR is an 8-bit value, not {gear_setting!r}")
    if gear == "tracking":
        return (gear_setting & 3) + 1, 4 + ((gear_setting >> 2) & 3)
    if gear == "acquisition":
        return ((gear_setting >> 4) & 3) + 1, 2 + ((gear_setting >> 6) & 3)
    raise ValueError(f"gear is tracking or acquisition, not {gear!r}")


def loop_steps(fit, gear, gear_setting=None):
    """Divided-edge moves per decision in seconds: proportional a, integral b (per decision, accumulated)."""
    check_fit(fit)
    kp, shift = gear_steps(gear, gear_setting)
    period = 1 / REFERENCE_FREQUENCY
    return kp * fit["kprop"] * period / fit["f0"], fit["ktrack"] * 2.0 ** -shift * period / fit["f0"]


def filter_path(frequency, proportional, integral):
    """Divided-edge time per decision, G(z) = z^-2 / (1 - z^-1) (a + b / (1 - z^-1)), at the reference rate.

    A decision made at one reference edge sets the codes at the next, and they move the divided edge
    from the one after: one cycle of latency beside the phase's own accumulation."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / REFERENCE_FREQUENCY)
    inverse = 1 / z
    return inverse ** 2 / (1 - inverse) * (proportional + integral / (1 - inverse))


def loop_gain(frequency, gain, proportional, integral):
    return gain * filter_path(frequency, proportional, integral)


def characteristic_roots(gain, proportional, integral):
    """Closed-loop poles: roots of z^3 - 2z^2 + (1 + K(a+b)) z - K a, or z^2 - z + K a without the integral."""
    if integral == 0:
        return np.roots([1.0, -1.0, gain * proportional])
    return np.roots([1.0, -2.0, 1.0 + gain * (proportional + integral), -gain * proportional])


def closed_loop(gain, proportional, integral, points=4000):
    """-3 dB bandwidth (Hz), phase margin (degrees), unity-gain frequency and stability of the linearised loop."""
    if not (gain > 0 and proportional > 0 and integral >= 0):
        raise ValueError(f"loop gains must be positive: K {gain}, a {proportional}, b {integral}")
    nyquist = REFERENCE_FREQUENCY / 2
    grid = np.geomspace(nyquist * 1e-6, nyquist, points)
    open_loop = loop_gain(grid, gain, proportional, integral)
    closed = np.abs(open_loop / (1 + open_loop))
    stable = bool(np.all(np.abs(characteristic_roots(gain, proportional, integral)) < 1))

    # Bandwidth: the last fall through -3 dB, refined by bisection
    above = np.nonzero(closed >= 1 / math.sqrt(2))[0]
    if above.size == 0:
        raise ValueError("the closed loop is below -3 dB at every frequency")
    last = above[-1]
    if last == grid.size - 1:
        bandwidth, bounded = nyquist, False
    else:
        low, high = grid[last], grid[last + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            value = loop_gain(middle, gain, proportional, integral)
            if abs(value / (1 + value)) >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
        bandwidth, bounded = math.sqrt(low * high), True

    # Phase margin at each fall of |L| through 1, the smallest kept; the phase is unwrapped from the lowest
    # frequency, where it starts near -90 (proportional) or -180 degrees (with the integral).
    magnitude = np.abs(open_loop)
    phase = np.degrees(np.unwrap(np.angle(open_loop)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    margins, crossings = [], []
    for index in falls:
        low, high = grid[index], grid[index + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(loop_gain(middle, gain, proportional, integral)) >= 1:
                low = middle
            else:
                high = middle
        crossing = math.sqrt(low * high)
        turn = np.degrees(np.angle(loop_gain(crossing, gain, proportional, integral) / open_loop[index]))
        margins.append(float(180.0 + phase[index] + turn))
        crossings.append(crossing)
    if not margins:
        # |L| stays above 1 up to half the reference rate: the margin there is the best the loop has.
        margins, crossings = [float(180.0 + phase[-1])], [nyquist]
    worst = int(np.argmin(margins))
    return {"bw_hz": bandwidth, "bounded": bounded, "phase_margin_deg": margins[worst], "unity_hz": crossings[worst],
            "stable": stable}


def detector_gain(sigma_s):
    if not (isinstance(sigma_s, (int, float)) and math.isfinite(sigma_s) and sigma_s > 0):
        raise ValueError(f"the detector's timing jitter must be a positive number of seconds, not {sigma_s!r}")
    return math.sqrt(2 / math.pi) / sigma_s


def bandwidth(fit, gear, sigma_s, gear_setting=None):
    """The loop linearised with the detector gain sqrt(2/pi)/sigma, in one gear."""
    proportional, integral = loop_steps(fit, gear, gear_setting)
    found = closed_loop(detector_gain(sigma_s), proportional, integral)
    kp, shift = gear_steps(gear, gear_setting)
    return {"bw_mhz": found["bw_hz"] / 1e6, "phase_margin_deg": found["phase_margin_deg"], "stable": found["stable"],
            "bounded": found["bounded"], "unity_mhz": found["unity_hz"] / 1e6, "kp_half_units": kp, "ki_shift": shift,
            "proportional_ps": proportional * 1e12, "integral_ps": integral * 1e12}


# SPECTRA

def integrate(frequency, density, low, high):
    """Integral of a one-sided density over [low, high], trapezoids in log frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be one-dimensional arrays of one length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("a density must be finite and non-negative")
    if np.any(np.diff(frequency) <= 0) or low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the grid must rise and cover {low:g} to {high:g} Hz")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[keep], density[keep]
    return float(np.trapezoid(s * f, np.log(f)))


def grid(low, high, per_decade=200):
    return np.geomspace(low, high, int(round(math.log10(high / low) * per_decade)) + 1)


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
    lines += ["xbuf outp outn clk_fb clk_hs nbias vdda vss outbuf",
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


# BUDGET

class Inputs:
    """What the budget combines, in seconds, hertz and volts.

    white, flicker: the oscillator's free-running timing-rate density, white (1/Hz) and the coefficient
    of 1/f; push: relative frequency change per volt of VDDA; buffer_hs, buffer_fb: delay of clk_hs and
    clk_fb per volt of VDDA, complex (in phase with the ripple, and a quarter cycle
    after it, as the ripple run finds them); supply: assumed VDDA density (V/sqrt(Hz)); proportional, integral: divided-edge
    moves per decision; unit: the move of one tracking unit in one reference cycle."""

    def __init__(self, white, flicker, push, buffer_hs, buffer_fb, supply, proportional, integral, unit, f0):
        for name, value in (("white", white), ("flicker", flicker), ("supply", supply), ("unit", unit), ("f0", f0)):
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and non-negative, not {value!r}")
        self.white, self.flicker, self.push = white, flicker, push
        self.buffer_hs, self.buffer_fb, self.supply = buffer_hs, buffer_fb, supply
        self.proportional, self.integral, self.unit, self.f0 = proportional, integral, unit, f0

    def moved(self, **changes):
        values = dict(vars(self))
        values.update(changes)
        return Inputs(**values)


def densities(inputs, frequency, gain):
    """One-sided densities (s^2/Hz) of each term at the clk_hs output, and of the divided edge's timing at the
    detector, at loop gain K = gain."""
    f = np.asarray(frequency, float)
    path = filter_path(f, inputs.proportional, inputs.integral)
    open_loop = gain * path
    error = 1 / (1 + open_loop)
    closed = open_loop / (1 + open_loop)
    free = (inputs.white + inputs.flicker / f) / (2 * np.pi * f) ** 2
    sample = 2 / REFERENCE_FREQUENCY
    # The decisions less their linear part are white at the reference rate, with variance 1 - 2/pi.
    dither = np.abs(path * error) ** 2 * (1 - 2 / np.pi) * sample
    # A first-order modulator leaves a white residue of one tracking unit, variance 1/12, on the edge.
    modulator = np.abs(error) ** 2 * inputs.unit ** 2 / 12 * sample
    pushing = -inputs.push / (2j * np.pi * f)
    output_supply = np.abs(pushing * error + inputs.buffer_hs - inputs.buffer_fb * closed) ** 2 * inputs.supply ** 2
    detector_supply = np.abs((pushing + inputs.buffer_fb) * error) ** 2 * inputs.supply ** 2
    return {"oscillator": free * np.abs(error) ** 2, "dither": dither, "modulator": modulator, "supply": output_supply,
            "detector_supply": detector_supply}


def detector_sigma(inputs, gain):
    """Timing jitter of the divided edge at the detector: every term from DETECTOR_LOW to half the reference
    rate, and the free-running oscillator from there to half its own frequency, which the sampling folds in."""
    f = grid(DETECTOR_LOW, REFERENCE_FREQUENCY / 2)
    parts = densities(inputs, f, gain)
    total = sum(integrate(f, parts[name], f[0], f[-1]) for name in ("oscillator", "dither", "modulator", "detector_supply"))
    nyquist, top = REFERENCE_FREQUENCY / 2, inputs.f0 / 2
    total += inputs.white / (2 * np.pi) ** 2 * (1 / nyquist - 1 / top)
    total += inputs.flicker / (2 * np.pi) ** 2 / 2 * (1 / nyquist ** 2 - 1 / top ** 2)
    return math.sqrt(total)


def self_consistent_sigma(inputs):
    """The detector jitter sigma that the loop linearised at gain sqrt(2/pi)/sigma itself produces.

    Scanned from 10 fs to 100 ps; the largest crossing at which the loop is stable is kept."""
    trial = np.geomspace(1e-14, 1e-10, 121)
    gap = []
    for sigma in trial:
        gain = detector_gain(float(sigma))
        stable = np.all(np.abs(characteristic_roots(gain, inputs.proportional, inputs.integral)) < 1)
        gap.append(detector_sigma(inputs, gain) - sigma if stable else np.inf)
    gap = np.array(gap)
    signs = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if signs.size == 0:
        raise ValueError("no detector jitter between 10 fs and 100 ps is consistent with a stable loop")
    low, high = float(trial[signs[-1]]), float(trial[signs[-1] + 1])
    for _ in range(50):
        middle = math.sqrt(low * high)
        if detector_sigma(inputs, detector_gain(middle)) - middle > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def jitter_terms(inputs, sigma):
    f = grid(*BAND)
    parts = densities(inputs, f, detector_gain(sigma))
    return {name: math.sqrt(integrate(f, parts[name], *BAND)) for name in ("oscillator", "dither", "modulator", "supply")}


def total_jitter(inputs):
    sigma = self_consistent_sigma(inputs)
    terms = jitter_terms(inputs, sigma)
    return math.sqrt(sum(value ** 2 for value in terms.values())), sigma, terms


def largest_before_failure(inputs, names, limit):
    """The factor on one or more inputs, scaled together, at which the jitter reaches the limit (bisection)."""
    names = (names,) if isinstance(names, str) else tuple(names)
    start = {name: getattr(inputs, name) for name in names}
    if not any(start.values()):
        raise ValueError(f"{', '.join(names)} are zero, so they cannot be scaled")

    def over(scale):
        try:
            return total_jitter(inputs.moved(**{name: value * scale for name, value in start.items()}))[0] > limit
        except ValueError:
            return True
    low = high = 1.0
    if over(1.0):
        while over(low) and low > 1e-6:
            low /= 2
        high = low * 2
    else:
        while not over(high):
            if high >= 1e6:
                return math.inf
            high *= 2
        low = high / 2
    for _ in range(40):
        middle = math.sqrt(low * high)
        if over(middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def spur_ripple(push, f0, buffer_hs, limit_dbc=SPUR_LIMIT_DBC, frequency=SPUR_FREQUENCY):
    """Largest VDDA ripple amplitude (V) at the spur frequency for a spur of limit_dbc, with the oscillator's
    frequency modulation (beta = push f0 A / fm) and the buffer's phase modulation (2 pi f0 s A) added in phase."""
    per_volt = abs(push) * f0 / frequency + 2 * np.pi * f0 * abs(buffer_hs)
    if per_volt <= 0:
        raise ValueError("neither pushing nor buffer sensitivity is present")
    return 2 * 10 ** (limit_dbc / 20) / per_volt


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


def phase_noise_dbc(inputs, offset):
    """Free-running single-sideband phase noise (dBc/Hz) at an offset: L = (2 pi f0)^2 S_x / 2."""
    density = (inputs.white + inputs.flicker / offset) / (2 * np.pi * offset) ** 2
    return 10 * math.log10((2 * np.pi * inputs.f0) ** 2 * density / 2)


def budget(fit, place, supply_density=SUPPLY_DENSITY, gear_setting=None, workers=1):
    """The jitter budget at the current corner: three terms, each input tagged, and the margins."""
    check_fit(fit)
    measured = measure_oscillator(fit, place, workers)
    return combine(fit, measured, supply_density, gear_setting)


def combine(fit, measured, supply_density=SUPPLY_DENSITY, gear_setting=None):
    origin = ("from the RTL", "reset value in pll_ctrl") if gear_setting is None else ("given", "by the caller")
    gear_setting = gear_reset() if gear_setting is None else gear_setting
    proportional, integral = loop_steps(fit, "tracking", gear_setting)
    unit = fit["ktrack"] / REFERENCE_FREQUENCY / fit["f0"]
    inputs = Inputs(white=measured["white"], flicker=measured["flicker"], push=fit["push"],
                    buffer_hs=measured["buffer_hs"], buffer_fb=measured["buffer_fb"], supply=supply_density,
                    proportional=proportional, integral=integral, unit=unit, f0=fit["f0"])
    jitter, sigma, terms = total_jitter(inputs)
    limit = jitter_limit()
    supply_factor = largest_before_failure(inputs, "supply", limit)
    buffer_factor = largest_before_failure(inputs, ("buffer_hs", "buffer_fb"), limit)
    push_factor = largest_before_failure(inputs, "push", limit) if inputs.push else math.inf
    ripple = spur_ripple(fit["push"], fit["f0"], abs(measured["buffer_hs"]))
    kp, shift = gear_steps("tracking", gear_setting)
    check = time_domain_check(inputs, kp, shift)
    fast_kp, fast_shift = gear_steps("acquisition", gear_setting)
    fast_proportional, fast_integral = loop_steps(fit, "acquisition", gear_setting)
    fast = time_domain_check(inputs.moved(proportional=fast_proportional, integral=fast_integral), fast_kp, fast_shift)
    tracking = bandwidth(fit, "tracking", sigma, gear_setting)
    acquisition = bandwidth(fit, "acquisition", sigma, gear_setting)
    units = "tracking and proportional units merged into binary groups"
    tags = {
        "impulse sensitivity": ("simulated", f"kick transient of the oscillator deck, {units}"),
        "device noise": ("simulated", f".noise at the bias points, {units}"),
        "ktrack": ("simulated", "oscillator fit"),
        "kprop": ("simulated", "oscillator fit"),
        "push": ("simulated", "oscillator fit, VDDA offset states"),
        "buffer sensitivity": ("simulated", "buffer and divider on a VDDA rippled at 100 MHz, applied at every frequency"),
        "decision dither variance 1 - 2/pi": ("hand-derived", "Bussgang split of a sign detector"),
        "modulator residue variance 1/12": ("hand-derived", "uniform residue of a first-order modulator"),
        "VDDA noise density": ("assumed", f"{supply_density * 1e9:.0f} nV/sqrt(Hz), flat"),
        "GEAR": (origin[0], f"0x{gear_setting:02X}, {origin[1]}"),
    }
    return {"jitter_ps": jitter * 1e12, "sigma_ps": sigma * 1e12, "gear_setting": gear_setting,
            "terms_ps": {name: value * 1e12 for name, value in terms.items()},
            "tags": tags,
            "margins": {"supply_nv_rthz": supply_factor * supply_density * 1e9, "supply_factor": supply_factor,
                        "buffer_factor": buffer_factor, "push_factor": push_factor},
            "spur_ripple_mv": ripple * 1e3,
            "white": measured["white"], "flicker": measured["flicker"],
            "phase_noise_1mhz_dbc": phase_noise_dbc(inputs, 1e6), "phase_noise_10mhz_dbc": phase_noise_dbc(inputs, 10e6),
            "flicker_corner_hz": measured["flicker"] / measured["white"] if measured["white"] > 0 else math.inf,
            "buffer_hs_ps_per_v": complex(measured["buffer_hs"]).real * 1e12,
            "buffer_hs_quadrature_ps_per_v": complex(measured["buffer_hs"]).imag * 1e12,
            "buffer_fb_ps_per_v": complex(measured["buffer_fb"]).real * 1e12,
            "buffer_fb_quadrature_ps_per_v": complex(measured["buffer_fb"]).imag * 1e12,
            "push_mhz_per_v": fit["push"] * fit["f0"] / 1e6,
            "proportional_ps": proportional * 1e12, "unit_ps": unit * 1e12,
            "bw_tracking_mhz": tracking["bw_mhz"], "pm_tracking_deg": tracking["phase_margin_deg"],
            "bw_acquisition_mhz": acquisition["bw_mhz"], "pm_acquisition_deg": acquisition["phase_margin_deg"],
            "sigma_check_ps": check["sigma"] * 1e12, "jitter_check_ps": check["jitter"] * 1e12,
            "sigma_check_acquisition_ps": fast["sigma"] * 1e12, "jitter_check_acquisition_ps": fast["jitter"] * 1e12,
            "white_by_device": measured.get("device", {}).get("white_by_device", []),
            "flicker_by_device": measured.get("device", {}).get("flicker_by_device", []),
            "negative_noise": measured.get("device", {}).get("negative", 0.0),
            "settling_residue": measured.get("settling_residue", 0.0),
            "settle_ns": measured.get("settle_s", math.nan) * 1e9, "swing_v": measured.get("swing_v", math.nan),
            "load_shift_khz": measured.get("load_shift_hz", math.nan) / 1e3, "kick_spacing_cycles": KICK_SPACING,
            **{f"{name}_cpu_s": value for name, value in measured.get("cpu", {}).items()},
            "cpu_s": sum(measured.get("cpu", {}).values())}


# TIME-DOMAIN CHECK

def quantised_loop(inputs, kp, shift, cycles=1 << 17, seed=1, fraction=0.37):
    """The loop as the logic runs it, one reference cycle a step: sign decisions, the proportional half-units,
    the integral with 10 fraction bits and its first-order modulator, one cycle of latency, with the
    oscillator's white and flicker frequency noise and the supply noise drawn from a fixed seed.

    The oscillator starts `fraction` of a tracking unit fast, so the modulator carries a fraction in lock.
    Returns the detector's timing error (s, positive when the divided edge is early) and the clk_hs timing."""
    random = np.random.default_rng(seed)
    period = 1 / REFERENCE_FREQUENCY
    unit_step = inputs.unit                     # edge move of one tracking unit in one cycle
    half_step = inputs.proportional / kp        # edge move of one proportional half-unit in one cycle

    # Free-running edge increments per cycle
    white = random.normal(0.0, math.sqrt(inputs.white / 2 * period), cycles)
    spectrum = np.fft.rfftfreq(cycles, period)
    shaped = random.normal(size=spectrum.size) + 1j * random.normal(size=spectrum.size)
    shaped[0] = 0.0
    shaped[1:] *= np.sqrt(inputs.flicker / spectrum[1:] / 4 * cycles / period) * period
    flicker = np.fft.irfft(shaped, cycles)
    supply = random.normal(0.0, inputs.supply * math.sqrt(REFERENCE_FREQUENCY / 2), cycles)
    drift = white + flicker - inputs.push * supply * period - fraction * unit_step
    # A white supply has no single phase, so a complex delay sensitivity enters with its size and the sign of its
    # in-phase part.
    buffer_hs, buffer_fb = (math.copysign(abs(value), complex(value).real) for value in (inputs.buffer_hs, inputs.buffer_fb))

    one = 1 << 10
    integral = 128 * one
    residue = 0
    step = 1 << (10 - shift)
    units, prop = 128, 0
    late = 0.0                                  # divided edge lateness, seconds
    error = np.empty(cycles)
    output = np.empty(cycles)
    decision = 1
    for n in range(cycles):
        seen = late + buffer_fb * supply[n]
        error[n] = -seen
        output[n] = late + buffer_hs * supply[n]
        # codes set at this edge from the decision of the previous one
        integral = integral + step if decision > 0 else max(integral - step, 0)
        total = residue + (integral & (one - 1))
        carry, residue = total >> 10, total & (one - 1)
        units = (integral >> 10) + carry
        prop = kp if decision > 0 else -kp
        decision = 1 if error[n] > 0 else -1
        late += (units - 128) * unit_step + prop * half_step + drift[n]
    return error, output


def time_domain_check(inputs, kp, shift, cycles=1 << 17, seed=1):
    """Detector jitter and in-band output jitter of the quantised loop, after the first quarter of the run."""
    error, output = quantised_loop(inputs, kp, shift, cycles, seed)
    keep = cycles // 4
    error, output = error[keep:], output[keep:]
    segment = 1 << 14
    count = output.size // segment
    if count < 2:
        raise ValueError("the run is too short for a spectrum down to the band's low edge")
    window = np.hanning(segment)
    power = np.zeros(segment // 2 + 1)
    for index in range(count):
        piece = output[index * segment:(index + 1) * segment]
        piece = piece - np.mean(piece)
        power += np.abs(np.fft.rfft(piece * window)) ** 2
    density = 2 * power / count / (REFERENCE_FREQUENCY * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(segment, 1 / REFERENCE_FREQUENCY)
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    jitter = math.sqrt(np.sum(density[inside]) * frequency[1])
    return {"sigma": float(np.std(error)), "jitter": jitter, "mean_error": float(np.mean(error))}
