"""Parameters of the Verilog-A oscillator at the current corner, from the oscillator's own decks."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

BENCH = str(Path(__file__).resolve().parent.parent / "bench")
if BENCH not in sys.path:
    sys.path.append(BENCH)
import common  # noqa: E402
import osc  # noqa: E402

TARGET = 3.2e9
L_TANK = 1e-9                # only L C products are fitted, so the coil takes its nominal value
MIDDLE = (osc.TRACK_UNITS // 2, osc.PROP_UNITS // 2)
SUPPLY_STEP = 0.05           # VDDA offset either way for the pushing
COARSE_BITS = 5
# Settling, cycles counted and stop (ns) of the fine states. Their differences cancel the settling's
# bias, so the range window's 1 ns of settling serves, with room for 10 cycles at 2.6 GHz.
FINE_WINDOW = (1.0, 10, 5.2)


def bank_states():
    """Base state, each coarse bit alone and the tracking bank full: steps of several megahertz, which the short
    window resolves."""
    return [(0, *MIDDLE)] + [(1 << bit, *MIDDLE) for bit in range(COARSE_BITS)] + [(0, osc.TRACK_UNITS, MIDDLE[1])]


def fine_states():
    """Both ends of the proportional units and the supply either way, in the long window."""
    return [(0, MIDDLE[0], 0), (0, MIDDLE[0], osc.PROP_UNITS), (0, *MIDDLE, -SUPPLY_STEP), (0, *MIDDLE, SUPPLY_STEP)]


def trapezoidal_ratio(time, frequency, start, stop):
    """Frequency of a trapezoidal LC solution over the continuous one, from the steps actually taken.

    A step h turns a lossless tank by 2 atan(w h / 2) instead of w h."""
    time = np.asarray(time, float)
    steps = np.diff(time[(time >= start) & (time <= stop)])
    if steps.size == 0 or np.any(steps <= 0):
        raise ValueError("no time steps in the measured window")
    w = 2 * math.pi * frequency
    return float(np.sum(2 * np.arctan(w * steps / 2)) / (w * np.sum(steps)))


def capacitance(frequency, inductance=L_TANK):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def frequency_of(fit, coarse, track, prop, supply_offset=0.0):
    """The model's frequency for the given codes, as osc_model.va computes it."""
    cap = fit["c_fixed"] + sum(fit[f"c_coarse{bit}"] * (coarse >> bit & 1) for bit in range(COARSE_BITS))
    cap += fit["c_track"] * track + fit["c_prop"] * prop
    return (1 + fit["push"] * supply_offset) / (2 * math.pi * math.sqrt(fit["l_tank"] * cap))


def solve(bank, fine, vdda):
    """Tank parameters from the frequencies of bank_states() and fine_states(), in their order. Only differences
    within one set are taken, so a bias of its window cancels, and the fixed capacitance comes from the long
    window's two proportional ends, whose mean is the base state's capacitance."""
    for frequencies, states in ((bank, bank_states()), (fine, fine_states())):
        if len(frequencies) != len(states) or not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
            raise ValueError("a fit frequency is missing or not positive")
    cap = [capacitance(f) for f in bank]
    fine_cap = [capacitance(f) for f in fine]
    fit = {"l_tank": L_TANK, "vdda_nom": vdda}
    for bit in range(COARSE_BITS):
        fit[f"c_coarse{bit}"] = cap[1 + bit] - cap[0]
    fit["c_track"] = (cap[6] - cap[0]) / (osc.TRACK_UNITS - MIDDLE[0])
    fit["c_prop"] = (fine_cap[1] - fine_cap[0]) / osc.PROP_UNITS
    fit["c_fixed"] = (fine_cap[0] + fine_cap[1]) / 2 - fit["c_track"] * MIDDLE[0] - fit["c_prop"] * MIDDLE[1]
    fit["push"] = (fine[3] - fine[2]) / (2 * SUPPLY_STEP) / ((fine[3] + fine[2]) / 2)
    for name in ("c_track", "c_prop") + tuple(f"c_coarse{bit}" for bit in range(COARSE_BITS)):
        if fit[name] <= 0:
            raise ValueError(f"{name} = {fit[name]:.4g} F: the bank tunes the wrong way")
    return fit


def nearest_codes(fit, target=TARGET):
    """Coarse code whose mid-tracking frequency is nearest the target, and the tracking units that reach it."""
    coarse = min(range(1 << COARSE_BITS), key=lambda code: abs(frequency_of(fit, code, *MIDDLE) - target))
    base = frequency_of(fit, coarse, 0, MIDDLE[1])
    units = (capacitance(target, fit["l_tank"]) - capacitance(base, fit["l_tank"])) / fit["c_track"]
    return coarse, int(np.clip(round(units), 0, osc.TRACK_UNITS))


def gains(fit, coarse, track):
    f = frequency_of(fit, coarse, track, MIDDLE[1])
    found = {"f_hz": f,
             "ktrack_hz": f - frequency_of(fit, coarse, track + 1, MIDDLE[1]),
             "kprop_hz": f - frequency_of(fit, coarse, track, MIDDLE[1] + 1),
             "kpush_hz_per_v": f * fit["push"]}
    # the names model/linear_loop.py and model/budget.py read
    found.update(f0=found["f_hz"], ktrack=found["ktrack_hz"], kprop=found["kprop_hz"], prop=MIDDLE[1])
    return found


@contextmanager
def run_folder(place):
    """osc.simulate() writes into common.folder("osc"); by hand that is pointed at place."""
    saved = os.environ.get("RUN_DIR")
    if not common.under_signoff():
        os.environ["RUN_DIR"] = str(place)
    try:
        yield
    finally:
        if saved is None:
            os.environ.pop("RUN_DIR", None)
        else:
            os.environ["RUN_DIR"] = saved


def measured(states, tag, window, step_ps, workers):
    """Frequencies of the states, each corrected for the trapezoidal rule's lag over the steps its deck took,
    the corrections, the first state's swing and the CPU seconds."""
    settle, cycles, stop = window
    found, cpu = osc.simulate(states, tag, window, workers, step_ps)
    folder = common.folder("osc")
    groups = min(workers, len(states))
    frequencies, corrections = [], []
    for index, entry in enumerate(found):
        raw = entry["f_ghz"] * 1e9
        wave = common.read_raw(folder / f"{tag}{index % groups}_{index // groups}.raw")
        ratio = trapezoidal_ratio(wave["time"], raw, settle * 1e-9, stop * 1e-9)
        frequencies.append(raw / ratio)
        corrections.append(raw / ratio - raw)
    return frequencies, corrections, found[0]["swing_v"], cpu


def measured_both(states, tag, window, step_ps, workers):
    """As measured(), with the frequencies as the deck read them, before the correction, after the corrections."""
    frequencies, corrections, swing, cpu = measured(states, tag, window, step_ps, workers)
    return frequencies, corrections, [f - c for f, c in zip(frequencies, corrections)], swing, cpu


def fit_oscillator(place, step_ps, workers):
    """osc_model parameters at this corner, with the codes nearest 3.2 GHz and the gains there.

    The frequencies are corrected for the trapezoidal rule, so the parameters describe the continuous circuit."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    with run_folder(place):
        bank, bank_corrections, _, bank_cpu = measured(bank_states(), "fitbank", osc.RANGE_WINDOW, step_ps, workers)
        fine, fine_corrections, swing, fine_cpu = measured(fine_states(), "fitfine", FINE_WINDOW, step_ps, workers)
    fit = solve(bank, fine, common.corner()["vdd"])
    fit["coarse"], fit["track"] = nearest_codes(fit)
    fit.update(gains(fit, fit["coarse"], fit["track"]))
    fit.update({"step_ps": step_ps, "cpu_s": bank_cpu + fine_cpu, "swing_v": swing,
                "trapezoidal_hz": float(np.mean(bank_corrections + fine_corrections))})
    return fit


def model_parameters(fit, c_fixed=None):
    """The osc_model instance parameters from a fit, with the fixed capacitance optionally replaced."""
    names = ["l_tank", "c_fixed", "c_track", "c_prop", "push", "vdda_nom"] + [f"c_coarse{bit}" for bit in range(COARSE_BITS)]
    values = dict((name, fit[name]) for name in names)
    if c_fixed is not None:
        values["c_fixed"] = c_fixed
    return " ".join(f"{name}={value:.9e}" for name, value in values.items())


def fixed_for(fit, coarse, track, target=TARGET, prop=MIDDLE[1]):
    """The fixed capacitance that puts the target at the given codes, with the proportional term centred unless
    prop says otherwise."""
    banks = frequency_of(dict(fit, c_fixed=0.0, push=0.0), coarse, track, prop)
    return capacitance(target, fit["l_tank"]) - capacitance(banks, fit["l_tank"])


# LOOP DECKS

def coarse_states():
    """The coarse bank's two ends at mid tracking."""
    return [(0, *MIDDLE), ((1 << COARSE_BITS) - 1, *MIDDLE)]


def track_states(coarse):
    """The tracking bank's two ends in one band, in the short window."""
    return [(coarse, 0, MIDDLE[1]), (coarse, osc.TRACK_UNITS, MIDDLE[1])]


def prop_states(coarse):
    """The proportional units' two ends at mid tracking in one band, in the long window."""
    return [(coarse, MIDDLE[0], 0), (coarse, MIDDLE[0], osc.PROP_UNITS)]


def nearest_band(ends, target=TARGET):
    """The coarse code whose mid-tracking frequency is nearest the target, with the tank's capacitance taken as
    linear in the code between the two ends of coarse_states()."""
    if len(ends) != 2 or not all(np.isfinite(ends)) or min(ends) <= 0 or ends[1] >= ends[0]:
        raise ValueError(f"the coarse bank's ends read {ends} Hz, not a falling pair of frequencies")
    low, high = capacitance(ends[0]), capacitance(ends[1])
    top = (1 << COARSE_BITS) - 1
    return int(np.clip(round((capacitance(target) - low) / (high - low) * top), 0, top))


def solve_band(coarse, ends, track, prop, vdda):
    """Tank parameters in one band from the coarse bank's ends, the tracking bank's ends and the proportional
    units' ends (coarse_states(), track_states() and prop_states(), in their order).

    The coarse bits are taken as binary shares of the bank's span, which is exact at the chosen band whatever the
    bank's own weights, since only the band's total enters. Pushing is not measured, because the loop decks hold
    VDDA at its nominal value, so push is zero."""
    for frequencies in (ends, track, prop):
        if len(frequencies) != 2 or not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
            raise ValueError("a fit frequency is missing or not positive")
    top = (1 << COARSE_BITS) - 1
    fit = {"l_tank": L_TANK, "vdda_nom": vdda, "push": 0.0}
    span = capacitance(ends[1]) - capacitance(ends[0])
    for bit in range(COARSE_BITS):
        fit[f"c_coarse{bit}"] = span * (1 << bit) / top
    fit["c_track"] = (capacitance(track[1]) - capacitance(track[0])) / osc.TRACK_UNITS
    fit["c_prop"] = (capacitance(prop[1]) - capacitance(prop[0])) / osc.PROP_UNITS
    for name in ("c_track", "c_prop", "c_coarse0"):
        if fit[name] <= 0:
            raise ValueError(f"{name} = {fit[name]:.4g} F: the bank tunes the wrong way")
    banks = sum(fit[f"c_coarse{bit}"] for bit in range(COARSE_BITS) if coarse >> bit & 1)
    middle = (capacitance(prop[0]) + capacitance(prop[1])) / 2
    fit["c_fixed"] = middle - banks - fit["c_track"] * MIDDLE[0] - fit["c_prop"] * MIDDLE[1]
    return fit


def track_for(fit, coarse, target=TARGET):
    """Tracking units, not rounded, at which the band reaches the target with the proportional units centred."""
    base = frequency_of(fit, coarse, 0, MIDDLE[1])
    return (capacitance(target, fit["l_tank"]) - capacitance(base, fit["l_tank"])) / fit["c_track"]


def fit_band(place, step_ps, workers, target=TARGET):
    """The oscillator in the band nearest the target at this corner, from six states: the coarse bank's ends, then
    the tracking bank's and the proportional units' ends in the chosen band.

    The tank parameters, codes and gains describe the continuous circuit, as fit_oscillator()'s do. The keys that
    start with step_ give the codes and gains as a deck at step_ps sees them, without the trapezoidal correction.
    cpu_s counts every ngspice process that ends while the fit runs, so the fit must run alone."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    vdda = common.corner()["vdd"]
    before = osc.child_cpu()
    with run_folder(place):
        ends, _, raw_ends, _, _ = measured_both(coarse_states(), "fitcoarse", osc.RANGE_WINDOW, step_ps, workers)
        coarse = nearest_band(raw_ends, target)

        def one(job):
            states, tag, window = job
            return measured_both(states, tag, window, step_ps, max(1, workers // 2))

        jobs = [(track_states(coarse), "fittrack", osc.RANGE_WINDOW), (prop_states(coarse), "fitprop", FINE_WINDOW)]
        with ThreadPoolExecutor(max_workers=min(2, workers)) as pool:
            (track, track_corrections, raw_track, _, _), (prop, prop_corrections, raw_prop, swing, _) = pool.map(one, jobs)
    fit = solve_band(coarse, ends, track, prop, vdda)
    fit["coarse"] = coarse
    fit["track"] = int(np.clip(round(track_for(fit, coarse, target)), 0, osc.TRACK_UNITS))
    fit.update(gains(fit, coarse, fit["track"]))
    at_step = solve_band(coarse, raw_ends, raw_track, raw_prop, vdda)
    step_track = int(np.clip(round(track_for(at_step, coarse, target)), 0, osc.TRACK_UNITS))
    found = gains(at_step, coarse, step_track)
    fit.update({"step_track": step_track, "step_f0": found["f_hz"], "step_ktrack": found["ktrack_hz"],
                "step_kprop": found["kprop_hz"], "step_ps": step_ps, "cpu_s": osc.child_cpu() - before,
                "swing_v": swing,
                "trapezoidal_hz": float(np.mean(track_corrections + prop_corrections))})
    return fit
