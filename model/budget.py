import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.append(str(ROOT / "model"))
import common  # noqa: E402
from linear_loop import (REFERENCE_FREQUENCY, WINDOW_CYCLES, bandwidth, characteristic_roots, check_fit,  # noqa: E402
                         closed_loop, detector_gain, filter_path, gear_reset, gear_steps, loop_steps, pair_residue,
                         pair_step)
from phase_noise import KICK_SPACING, SPUR_FREQUENCY, measure_oscillator, phase_noise_dbc  # noqa: E402

BAND = (10e3, 40e6)            # integration band of the jitter row
DETECTOR_LOW = 10e3            # lowest frequency counted in the detector's timing jitter
SPUR_LIMIT_DBC = -40.0

# Assumed inputs
SUPPLY_DENSITY = 1e-6          # V/sqrt(Hz) on VDDA, flat to half the reference rate
REFERENCE_FLOOR_DBC = -150.0   # reference phase noise floor at 100 MHz, flat to half the reference rate

# Integrator of pll_ctrl
INTEGER_BITS = 9
FRACTION = 12


# LIMITS

def spec_row(name):
    """One row of the locked limits, by name."""
    rows = tomllib.loads(common.LIMITS.read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1:
        raise ValueError(f"{common.LIMITS}: {len(found)} rows named {name}, not one")
    return found[0]


def jitter_limit():
    """The jitter row's limit in seconds, from the locked limits."""
    row = spec_row("jitter")
    if "max" not in row:
        raise ValueError(f"{common.LIMITS}: the jitter row has no max")
    return row["max"] * 1e-12


def bandwidth_limits():
    """The bandwidth rows' bounds in hertz, per gear, from the locked limits; an open side is None."""
    found = {}
    for gear in ("tracking", "acquisition"):
        row = spec_row(f"bw_{gear}")
        if "min" not in row and "max" not in row:
            raise ValueError(f"{common.LIMITS}: the bw_{gear} row has no bound")
        found[gear] = tuple(row[side] * 1e6 if side in row else None for side in ("min", "max"))
    return found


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


# BUDGET

class Inputs:
    """What the budget combines, in seconds, hertz and volts.

    white, flicker: the oscillator's free-running timing-rate density, white (1/Hz) and the coefficient
    of 1/f; push: relative frequency change per volt of VDDA; buffer_hs, buffer_fb: delay of clk_hs and
    clk_fb per volt of VDDA, complex (in phase with the ripple, and a quarter cycle after it, as the ripple run
    finds them); supply: assumed VDDA density (V/sqrt(Hz)); proportional, integral: divided-edge moves per
    decision; unit: the move of one tracking unit in one reference cycle; residue: RMS of the proportional move
    about its mean, from the step's modulator; reference: the reference edges' timing density (s^2/Hz)."""

    def __init__(self, white, flicker, push, buffer_hs, buffer_fb, supply, proportional, integral, unit, f0,
                 residue=0.0, reference=0.0):
        for name, value in (("white", white), ("flicker", flicker), ("supply", supply), ("unit", unit), ("f0", f0),
                            ("residue", residue), ("reference", reference)):
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and non-negative, not {value!r}")
        self.white, self.flicker, self.push = white, flicker, push
        self.buffer_hs, self.buffer_fb, self.supply = buffer_hs, buffer_fb, supply
        self.proportional, self.integral, self.unit, self.f0 = proportional, integral, unit, f0
        self.residue, self.reference = residue, reference

    def moved(self, **changes):
        values = dict(vars(self))
        values.update(changes)
        return Inputs(**values)


def reference_density(floor_dbc=REFERENCE_FLOOR_DBC, frequency=REFERENCE_FREQUENCY):
    """Timing density (s^2/Hz) of a reference with a flat phase noise floor in dBc/Hz."""
    return 2 * 10 ** (floor_dbc / 10) / (2 * np.pi * frequency) ** 2


# Terms at the clk_hs output, and those that make up the detector's timing jitter
OUTPUT_TERMS = ("oscillator", "dither", "modulator", "step_modulator", "supply", "reference")
DETECTOR_TERMS = ("oscillator", "dither", "modulator", "step_modulator", "detector_supply", "detector_reference")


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
    # The proportional step's residue rides on the decision's sign, so it is a white move per decision, which
    # the edge accumulates as it does the decisions themselves.
    accumulate = filter_path(f, 1.0, 0.0)
    step_modulator = np.abs(accumulate * error) ** 2 * inputs.residue ** 2 * sample
    pushing = -inputs.push / (2j * np.pi * f)
    output_supply = np.abs(pushing * error + inputs.buffer_hs - inputs.buffer_fb * closed) ** 2 * inputs.supply ** 2
    detector_supply = np.abs((pushing + inputs.buffer_fb) * error) ** 2 * inputs.supply ** 2
    return {"oscillator": free * np.abs(error) ** 2, "dither": dither, "modulator": modulator,
            "step_modulator": step_modulator, "supply": output_supply, "detector_supply": detector_supply,
            "reference": np.abs(closed) ** 2 * inputs.reference, "detector_reference": np.abs(error) ** 2 * inputs.reference}


def detector_sigma(inputs, gain):
    """Timing jitter of the divided edge at the detector: every term from DETECTOR_LOW to half the reference
    rate, and the free-running oscillator from there to half its own frequency, which the sampling folds in."""
    f = grid(DETECTOR_LOW, REFERENCE_FREQUENCY / 2)
    parts = densities(inputs, f, gain)
    total = sum(integrate(f, parts[name], f[0], f[-1]) for name in DETECTOR_TERMS)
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
    return {name: math.sqrt(integrate(f, parts[name], *BAND)) for name in OUTPUT_TERMS}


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


def loop_inputs(fit, measured, gear, gear_setting, supply_density=SUPPLY_DENSITY, floor_dbc=REFERENCE_FLOOR_DBC):
    """The budget's inputs for one gear at the current corner."""
    proportional, integral = loop_steps(fit, gear, gear_setting)
    pairs, _ = gear_steps(gear, gear_setting)
    return Inputs(white=measured["white"], flicker=measured["flicker"], push=fit["push"],
                  buffer_hs=measured["buffer_hs"], buffer_fb=measured["buffer_fb"], supply=supply_density,
                  proportional=proportional, integral=integral, unit=fit["ktrack"] / REFERENCE_FREQUENCY / fit["f0"],
                  f0=fit["f0"], residue=pair_residue(pairs) * pair_step(fit), reference=reference_density(floor_dbc))


def rows_at(tracking, acquisition, limits):
    """Jitter, detector jitter and both gears' bandwidths with the tracking gear's sigma, and the rows they miss.

    tracking and acquisition are the two gears' inputs, which differ only in the loop steps."""
    jitter, sigma, _ = total_jitter(tracking)
    gain = detector_gain(sigma)
    found = {"jitter": jitter, "sigma": sigma,
             "bw_tracking": closed_loop(gain, tracking.proportional, tracking.integral)["bw_hz"],
             "bw_acquisition": closed_loop(gain, acquisition.proportional, acquisition.integral)["bw_hz"]}
    missed = ["jitter"] if jitter > limits["jitter"] else []
    for gear in ("tracking", "acquisition"):
        low, high = limits[gear]
        value = found[f"bw_{gear}"]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(f"bw_{gear}")
    return found, missed


def floor_margins(tracking, acquisition, limits, reach=60.0, step=3.0):
    """How far (dB) the reference floor may rise and fall before a bandwidth row or the jitter row fails, with the
    row that fails first each way. A floor that fails as assumed gives zero both ways; a side that holds with no
    reference noise at all, or over the whole reach, is infinite."""

    def missed(change):
        scale = 0.0 if change == -math.inf else 10 ** (change / 10)
        try:
            return rows_at(tracking.moved(reference=tracking.reference * scale),
                           acquisition.moved(reference=acquisition.reference * scale), limits)[1]
        except ValueError:
            return ["stability"]

    if not tracking.reference > 0:
        raise ValueError("the reference floor is zero, so it cannot be moved")
    here = missed(0.0)
    if here:
        return {"rise_db": 0.0, "fall_db": 0.0, "rise_row": ", ".join(here), "fall_row": ", ".join(here)}
    found = {}
    for side, sign in (("rise", 1.0), ("fall", -1.0)):
        if sign < 0 and not missed(-math.inf):
            found[f"{side}_db"], found[f"{side}_row"] = math.inf, "none"
            continue
        held, failed, rows = 0.0, None, []
        while held < reach:
            rows = missed(sign * (held + step))
            if rows:
                failed = held + step
                break
            held += step
        if failed is None:
            found[f"{side}_db"], found[f"{side}_row"] = math.inf, "none"
            continue
        for _ in range(12):
            middle = (held + failed) / 2
            now = missed(sign * middle)
            if now:
                failed, rows = middle, now
            else:
                held = middle
        found[f"{side}_db"], found[f"{side}_row"] = held, ", ".join(rows)
    return found


def budget(fit, place, supply_density=SUPPLY_DENSITY, gear_setting=None, workers=1, floor_dbc=REFERENCE_FLOOR_DBC):
    """The jitter budget at the current corner: the terms, each input tagged, and the margins."""
    check_fit(fit)
    measured = measure_oscillator(fit, place, workers)
    return combine(fit, measured, supply_density, gear_setting, floor_dbc)


def combine(fit, measured, supply_density=SUPPLY_DENSITY, gear_setting=None, floor_dbc=REFERENCE_FLOOR_DBC):
    origin = ("from the RTL", "reset value in pll_ctrl") if gear_setting is None else ("given", "by the caller")
    gear_setting = gear_reset() if gear_setting is None else gear_setting
    inputs = loop_inputs(fit, measured, "tracking", gear_setting, supply_density, floor_dbc)
    fast_inputs = loop_inputs(fit, measured, "acquisition", gear_setting, supply_density, floor_dbc)
    jitter, sigma, terms = total_jitter(inputs)
    limit = jitter_limit()
    supply_factor = largest_before_failure(inputs, "supply", limit)
    buffer_factor = largest_before_failure(inputs, ("buffer_hs", "buffer_fb"), limit)
    push_factor = largest_before_failure(inputs, "push", limit) if inputs.push else math.inf
    floor = floor_margins(inputs, fast_inputs, {"jitter": limit, **bandwidth_limits()})
    ripple = spur_ripple(fit["push"], fit["f0"], abs(measured["buffer_hs"]))
    pairs, shift = gear_steps("tracking", gear_setting)
    check = time_domain_check(inputs, pairs, shift)
    fast_pairs, fast_shift = gear_steps("acquisition", gear_setting)
    fast = time_domain_check(fast_inputs, fast_pairs, fast_shift)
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
        "step modulator residue variance f (1 - f)": ("hand-derived", "1 or 2 pairs a decision about their mean"),
        "proportional window": ("hand-derived", f"{WINDOW_CYCLES} oscillator cycles a decision"),
        "VDDA noise density": ("assumed", f"{supply_density * 1e9:.0f} nV/sqrt(Hz), flat"),
        "reference floor": ("assumed", f"{floor_dbc:.0f} dBc/Hz at {REFERENCE_FREQUENCY / 1e6:.0f} MHz, flat to half the "
                                       "reference rate"),
        "GEAR": (origin[0], f"0x{gear_setting:02X}, {origin[1]}"),
    }
    return {"jitter_ps": jitter * 1e12, "sigma_ps": sigma * 1e12, "gear_setting": gear_setting,
            "terms_ps": {name: value * 1e12 for name, value in terms.items()},
            "tags": tags,
            "margins": {"supply_nv_rthz": supply_factor * supply_density * 1e9, "supply_factor": supply_factor,
                        "buffer_factor": buffer_factor, "push_factor": push_factor,
                        "reference_floor_rise_db": floor["rise_db"], "reference_floor_fall_db": floor["fall_db"],
                        "reference_floor_rise_row": floor["rise_row"], "reference_floor_fall_row": floor["fall_row"]},
            "spur_ripple_mv": ripple * 1e3,
            "white": measured["white"], "flicker": measured["flicker"],
            "phase_noise_1mhz_dbc": phase_noise_dbc(inputs, 1e6), "phase_noise_10mhz_dbc": phase_noise_dbc(inputs, 10e6),
            "flicker_corner_hz": measured["flicker"] / measured["white"] if measured["white"] > 0 else math.inf,
            "buffer_hs_ps_per_v": complex(measured["buffer_hs"]).real * 1e12,
            "buffer_hs_quadrature_ps_per_v": complex(measured["buffer_hs"]).imag * 1e12,
            "buffer_fb_ps_per_v": complex(measured["buffer_fb"]).real * 1e12,
            "buffer_fb_quadrature_ps_per_v": complex(measured["buffer_fb"]).imag * 1e12,
            "push_mhz_per_v": fit["push"] * fit["f0"] / 1e6,
            "reference_floor_dbc": floor_dbc,
            "pair_ps": pair_step(fit) * 1e12, "proportional_ps": inputs.proportional * 1e12,
            "proportional_acquisition_ps": fast_inputs.proportional * 1e12, "step_residue_ps": inputs.residue * 1e12,
            "unit_ps": inputs.unit * 1e12,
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

def quantised_loop(inputs, pairs, shift, cycles=1 << 17, seed=1, fraction=0.37):
    """The loop as the logic runs it, one reference cycle a step: sign decisions, the enabled pairs switched for
    the window before the next edge (1 or 2 from a first-order modulator in the tracking gear), the integral with
    FRACTION bits and its first-order modulator one cycle later, with the oscillator's white and flicker frequency
    noise, the supply noise and the reference's own timing noise drawn from a fixed seed.

    The oscillator starts `fraction` of a tracking unit fast, so the modulator carries a fraction in lock.
    Returns the detector's timing error (s, positive when the divided edge is early) and the clk_hs timing."""
    random = np.random.default_rng(seed)
    period = 1 / REFERENCE_FREQUENCY
    unit_step = inputs.unit                     # edge move of one tracking unit in one cycle
    pair_step = inputs.proportional / pairs     # edge move of one enabled pair for one decision
    eighths = round(pairs * 8)
    if abs(eighths - pairs * 8) > 1e-9 or not 8 <= eighths <= 32:
        raise ValueError(f"the logic sets 1 to 4 pairs in eighths, not {pairs!r}")

    # Free-running edge increments per cycle
    white = random.normal(0.0, math.sqrt(inputs.white / 2 * period), cycles)
    spectrum = np.fft.rfftfreq(cycles, period)
    shaped = random.normal(size=spectrum.size) + 1j * random.normal(size=spectrum.size)
    shaped[0] = 0.0
    shaped[1:] *= np.sqrt(inputs.flicker / spectrum[1:] / 4 * cycles / period) * period
    flicker = np.fft.irfft(shaped, cycles)
    supply = random.normal(0.0, inputs.supply * math.sqrt(REFERENCE_FREQUENCY / 2), cycles)
    reference = random.normal(0.0, math.sqrt(inputs.reference * REFERENCE_FREQUENCY / 2), cycles)
    drift = white + flicker - inputs.push * supply * period - fraction * unit_step
    # A white supply has no single phase, so a complex delay sensitivity enters with its size and the sign of its
    # in-phase part.
    buffer_hs, buffer_fb = (math.copysign(abs(value), complex(value).real) for value in (inputs.buffer_hs, inputs.buffer_fb))

    one = 1 << FRACTION
    centre = 1 << (INTEGER_BITS - 1)
    top = (1 << (INTEGER_BITS + FRACTION)) - 1
    integral = centre * one
    residue = 0
    step = 1 << (FRACTION - shift)
    accumulator = 0
    late = 0.0                                  # divided edge lateness, seconds
    error = np.empty(cycles)
    output = np.empty(cycles)
    decision = 1
    for n in range(cycles):
        error[n] = reference[n] - late - buffer_fb * supply[n]
        output[n] = late + buffer_hs * supply[n]

        # integral code set at this edge from the decision of the previous one
        integral = min(integral + step, top) if decision > 0 else max(integral - step, 0)
        total = residue + (integral & (one - 1))
        carry, residue = total >> FRACTION, total & (one - 1)
        units = (integral >> FRACTION) + carry

        # pairs registered at this edge, switched by this edge's decision in the window before the next
        accumulator += eighths
        enabled, accumulator = accumulator >> 3, accumulator & 7
        decision = 1 if error[n] > 0 else -1
        late += (units - centre) * unit_step + decision * enabled * pair_step + drift[n]
    return error, output


def time_domain_check(inputs, pairs, shift, cycles=1 << 17, seed=1):
    """Detector jitter and in-band output jitter of the quantised loop, after the first quarter of the run."""
    error, output = quantised_loop(inputs, pairs, shift, cycles, seed)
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
