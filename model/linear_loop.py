import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

REFERENCE_FREQUENCY = 100e6
DIVIDE_RATIO = 32
WINDOW_CYCLES = 8              # oscillator cycles a decision's pairs stay switched, at the end of each divided period
TRACKING_EIGHTHS = 13          # tracking step of GEAR[1:0] = 0, in eighths of a pair
ACQUISITION_PAIRS = 4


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
    """Proportional step (enabled pairs, the mean in the tracking gear) and integral shift of a gear from the GEAR
    register, by default its reset value."""
    gear_setting = gear_reset() if gear_setting is None else gear_setting
    if not isinstance(gear_setting, int) or not 0 <= gear_setting <= 0xFF:
        raise ValueError(f"GEAR is an 8-bit value, not {gear_setting!r}")
    if gear == "tracking":
        return (TRACKING_EIGHTHS + (gear_setting & 3)) / 8, 7 + ((gear_setting >> 2) & 3)
    if gear == "acquisition":
        return ACQUISITION_PAIRS, 5 + ((gear_setting >> 4) & 3)
    raise ValueError(f"gear is tracking or acquisition, not {gear!r}")


def slew_units(gear_setting=None):
    """Tracking units the acquisition gear adds during a run of agreeing decisions."""
    gear_setting = gear_reset() if gear_setting is None else gear_setting
    if not isinstance(gear_setting, int) or not 0 <= gear_setting <= 0xFF:
        raise ValueError(f"GEAR is an 8-bit value, not {gear_setting!r}")
    return 4 * ((gear_setting >> 6) & 3)


def pair_step(fit):
    """Divided-edge move of one enabled pair for one decision: a half-unit switched for the window."""
    check_fit(fit)
    return WINDOW_CYCLES * fit["kprop"] / fit["f0"] ** 2


def pair_residue(pairs):
    """RMS of the enabled pairs about their mean, in pairs.

    Between one and two pairs the first-order modulator gives two pairs in a fraction f of the decisions, so the
    residue takes two values and its variance is f (1 - f). A whole number of pairs leaves none."""
    if not (isinstance(pairs, (int, float)) and 1 <= pairs <= ACQUISITION_PAIRS):
        raise ValueError(f"the step is 1 to {ACQUISITION_PAIRS} pairs, not {pairs!r}")
    fraction = pairs - math.floor(pairs)
    return math.sqrt(fraction * (1 - fraction))


def loop_steps(fit, gear, gear_setting=None):
    """Divided-edge moves per decision in seconds: proportional a, integral b (per decision, accumulated)."""
    check_fit(fit)
    pairs, shift = gear_steps(gear, gear_setting)
    return pairs * pair_step(fit), fit["ktrack"] * 2.0 ** -shift / fit["f0"] / REFERENCE_FREQUENCY


def filter_path(frequency, proportional, integral):
    """Divided-edge time per decision, G(z) = z^-1 / (1 - z^-1) (a + b z^-1 / (1 - z^-1)), at the reference rate.

    A decision at one reference edge switches the window in the period that ends at the next edge, so its
    proportional move lands on that edge. The integral code it updates is applied from the next edge, so it
    moves the divided edges one cycle later."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / REFERENCE_FREQUENCY)
    inverse = 1 / z
    return inverse / (1 - inverse) * (proportional + integral * inverse / (1 - inverse))


def loop_gain(frequency, gain, proportional, integral):
    return gain * filter_path(frequency, proportional, integral)


def characteristic_roots(gain, proportional, integral):
    """Closed-loop poles: roots of z^2 + (K a - 2) z + 1 - K a + K b, or z - 1 + K a without the integral."""
    if integral == 0:
        return np.roots([1.0, gain * proportional - 1.0])
    return np.roots([1.0, gain * proportional - 2.0, 1.0 - gain * proportional + gain * integral])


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
    pairs, shift = gear_steps(gear, gear_setting)
    return {"bw_mhz": found["bw_hz"] / 1e6, "phase_margin_deg": found["phase_margin_deg"], "stable": found["stable"],
            "bounded": found["bounded"], "unity_mhz": found["unity_hz"] / 1e6, "pairs": pairs, "ki_shift": shift,
            "proportional_ps": proportional * 1e12, "integral_ps": integral * 1e12}
