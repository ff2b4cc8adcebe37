#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import cosim  # noqa: E402
import counter  # noqa: E402
import budget as noise_budget  # noqa: E402
import fit as oscillator_fit  # noqa: E402
import linear_loop  # noqa: E402
import measure  # noqa: E402
import threshold  # noqa: E402

MODEL = common.ROOT / "model"

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 200e-12
FIRST_EDGE = 1e-9            # midpoint of the first rising reference edge
RELEASE_CYCLE = 2            # rst_n rises in the middle of this reference cycle
FIT_STEP_PS = 5.0
WORKERS = max(1, int(os.environ.get("MODEL_WORKERS", "2")))   # ngspice processes at once
# The oscillator's edges are events at their own instants, so the largest step only sets how the frequency is
# integrated through the control lines' 100 ps ramps, to within half a ramp of each change (under 0.01 ps of
# phase for a unit). Above the oscillator's half period, the edges set the steps.
STEP = 200e-12

# LOCK FROM RESET
LOCK_SPAN = 16e-6            # from the release of rst_n
# Each run stops this long after the lock flag rises. A flag that falls again within it fails the run.
LOCK_MARGIN = 1e-6
TARGETS = ((2, 80), (16, 128), (29, 190))   # coarse code and tracking units at which 3.2 GHz is put
PHASES = (0, 90, 180, 270)   # oscillator phase at time zero, degrees

# RESPONSE TO REFERENCE PHASE MODULATION
MODULATION = 1e6
AMPLITUDE = 0.5              # reference phase modulation, in detector jitter sigmas
SETTLE_CYCLES = 100          # dropped from the fit
MEASURE_CYCLES = 2000
# The response of a bang-bang loop to a modulation below its jitter scatters from one noise record to the next, and
# in the acquisition gear a slew now and then adds to it, so each gear's response is the mean of four seeded runs.
RESPONSE_SEEDS = (7, 17, 27, 37)
# The acquisition gear shifts on a 256-cycle window that happens to balance exactly, a few percent of them, so a
# run's measurement may end early. Each run needs one period of the modulation, and a gear's runs together this many.
LEAST_CYCLES = 2000
SEED = 7
AGREEMENT = 1.5              # largest ratio of simulated to linearised bandwidth, either way
LOCKCFG_HOLD = 0xF0          # 256-cycle windows with zero imbalance: a loaded acquisition gear holds 512 cycles or more
GEARS = {"tracking": 0, "acquisition": 1}
DIVIDER_PRESET = 28

TRACK = [f"track{unit}" for unit in range(256)]
PROP = [f"prop{unit}" for unit in range(8)]
PROP_EN = [f"prop_en{pair}" for pair in range(4)]
COARSE = [f"coarse{bit}" for bit in range(5)]
AMP = [f"amp{bit}" for bit in range(4)]
# Amplitude detector's law: 0.6 V of swing at code 0 and 10% more a step against a 0.85 V trip, so the amplitude
# search ends on code 5. The oscillator model's frequency does not depend on the code.
SWING_LAW = "s0=0.6 step=0.1 trip=0.85"


FAILURES = (common.SimulationError, ValueError, KeyError, OSError, ArithmeticError)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# MEASUREMENTS

EVENT = re.compile(rf"^\s*({common.NUMBER})\s+([01Uu])[a-z]\s*$")


def event_levels(text):
    """Change times and levels (1, 0, or -1 for unknown) of one digital node, from ngspice's eprint: a heading that
    ends with 'Time or Step' and the node's name, one line a change, and the sections of messages and statistics
    that start with '****'."""
    lines = [line for line in text.splitlines() if line.strip()]
    heading = [index for index, line in enumerate(lines) if line.strip() == "Time or Step"]
    if len(heading) != 1 or heading[0] + 1 >= len(lines):
        raise ValueError("the eprint listing has no single heading with a node name")
    rows = []
    for line in lines[heading[0] + 2:]:
        if line.startswith("****"):
            break
        match = EVENT.match(line)
        if not match:
            raise ValueError(f"unreadable line in the eprint listing: '{line.strip()}'")
        rows.append(match.groups())
    if not rows:
        raise ValueError("no events in the eprint listing")
    times = np.array([float(time) for time, _ in rows])
    levels = np.array([{"0": 0, "1": 1}.get(level, -1) for _, level in rows])
    if np.any(np.diff(times) < 0):
        raise ValueError("event times fall")
    return times, levels


def rising_edges(times, levels):
    times, levels = np.asarray(times, float), np.asarray(levels)
    rise = (levels[1:] == 1) & (levels[:-1] != 1)
    return times[1:][rise]


def first_rise(times, levels, after):
    """Time at which the node first becomes 1 after the given instant, or None."""
    edges = rising_edges(times, levels)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def worst(values):
    """The largest of the values."""
    if not values:
        raise ValueError("no runs to pick the worst from")
    return max(values)


class NoLock(ValueError):
    pass


def lock_time(events, margin=LOCK_MARGIN):
    """Seconds from the release of rst_n to the lock flag's rise, from the events of rst_n, lock and lock_held
    (the flag delayed by the margin, whose rise stops the run).

    A run fails when rst_n never rises, when lock does not rise after it, or when lock falls again before the
    delayed copy shows it held for the whole margin."""
    release = first_rise(*events["rst_n"], 0.0)
    if release is None:
        raise ValueError("rst_n never rose")
    locked = first_rise(*events["lock"], release)
    if locked is None:
        raise NoLock("the lock flag never rose")
    held = first_rise(*events["lock_held"], locked)
    times, levels = events["lock"]
    fell = times[(times > locked) & (levels != 1)]
    if fell.size and (held is None or fell[0] <= held):
        raise NoLock(f"the lock flag rose at {(locked - release) * 1e6:.3f} us and fell again"
                     f" {(fell[0] - locked) * 1e9:.1f} ns later")
    if held is None:
        raise NoLock(f"the lock flag rose at {(locked - release) * 1e6:.3f} us, too late to hold it for the margin"
                     " within the run")
    if abs(held - locked - margin) > 1e-9:
        raise ValueError(f"lock_held rose {(held - locked) * 1e9:.1f} ns after lock, not the margin of"
                         f" {margin * 1e9:.0f} ns")
    return locked - release


def paired_errors(reference_edges, divided_edges):
    """Reference edge minus the nearest divided edge for each reference edge (positive: divided clock early)."""
    reference_edges = np.asarray(reference_edges, float)
    divided_edges = np.asarray(divided_edges, float)
    if reference_edges.size == 0 or divided_edges.size == 0:
        raise ValueError("no edges to pair")
    after = np.clip(np.searchsorted(divided_edges, reference_edges), 0, divided_edges.size - 1)
    before = np.clip(after - 1, 0, None)
    nearest = np.where(np.abs(divided_edges[after] - reference_edges) < np.abs(divided_edges[before] - reference_edges),
                       after, before)
    errors = reference_edges - divided_edges[nearest]
    if np.any(np.abs(errors) >= REFERENCE_PERIOD / 2):
        raise ValueError("a reference edge has no divided edge within half a period")
    return errors


def tone(times, values, frequency):
    """Complex amplitude of the tone at frequency in the samples, fitted with an offset and a slope."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or times.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("a tone fit needs at least eight finite samples")
    phase = 2 * math.pi * frequency * times
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(times), times - times.mean()])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def error_response(frequency, gain, proportional, integral):
    """Phase error over reference phase of the loop linearised with detector gain (1/s), at one frequency, for the
    divided edge's moves per decision (s) of the gear."""
    return 1 / (1 + linear_loop.loop_gain(frequency, gain, proportional, integral))


def mean_response(results):
    """The runs' complex error responses averaged with their cycles as weights, with the cycles and CPU summed and
    the spreads' root mean square."""
    if not results:
        raise ValueError("no response run to average")
    cycles = np.array([result["cycles"] for result in results], float)
    if np.any(cycles <= 0):
        raise ValueError("a response run used no cycles")
    return {"error": complex(np.sum([result["error"] * count for result, count in zip(results, cycles)]) / cycles.sum()),
            "cycles": int(cycles.sum()), "cpu_s": float(sum(result["cpu_s"] for result in results)),
            "sigma_s": float(np.sqrt(np.sum([result["sigma_s"] ** 2 * count for result, count in zip(results, cycles)])
                                     / cycles.sum()))}


def gain_for(magnitude, frequency, proportional, integral):
    """Detector gain at which the linearised loop's error response has the given magnitude (bisection, in log)."""
    if not 0 < magnitude < 1:
        raise ValueError(f"an error response of {magnitude:.3g} cannot be matched")
    low, high = 1e6, 1e16
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(error_response(frequency, middle, proportional, integral)) > magnitude:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# DECK

def bus(names):
    return counter.bus(list(names))


def reference_points(edges):
    """Rising edges at the given midpoints, falling half a period later, with a PWL corner at each midpoint."""
    points = [(0.0, 0)]
    for edge in edges:
        for middle, low, high in ((edge, 0, 1), (edge + REFERENCE_PERIOD / 2, 1, 0)):
            points += [(middle - REFERENCE_EDGE / 2, low), (middle, 0.5), (middle + REFERENCE_EDGE / 2, high)]
    return " ".join(f"{time:.12e} {{{level}*vdd}}" for time, level in points)


def register_writes(writes, vddd):
    """PWL sources for wr, addr and wdata: each write is held for one reference period from its start time."""
    if not writes:
        return ""
    lines, names = [], ["wr"] + [f"addr{bit}" for bit in range(3)] + [f"wdata{bit}" for bit in range(8)]
    for name in names:
        points = [(0.0, 0.0)]
        for start, address, data in writes:
            value = {"wr": 1}.get(name, 0)
            if name.startswith("addr"):
                value = address >> int(name[4:]) & 1
            elif name.startswith("wdata"):
                value = data >> int(name[5:]) & 1
            points += [(start, 0.0), (start + 50e-12, value * vddd), (start + REFERENCE_PERIOD, value * vddd),
                       (start + REFERENCE_PERIOD + 50e-12, 0.0)]
        text = " ".join(f"{time:.12e} {level:g}" for time, level in points)
        lines.append(f"v{name} {name}_level vss pwl({text})")
    lines.append(f"aport [{bus(name + '_level' for name in names)}]\n+ [{bus(names)}] model_sense")
    return "\n".join(lines) + "\n"


def deck(run):
    """One behavioural closed loop: model reference buffer, detector, divider, oscillator and multiplexer, the
    RTL through d_cosim."""
    here = common.corner()
    connections = {name: name for name in ["ref_d", "fb", "rst_n", "early", "amp_high"]
                   + [f"ack{bit}" for bit in range(5)]}
    if run.get("writes"):
        connections.update({name: name for name in ["wr"] + [f"addr{bit}" for bit in range(3)] + [f"wdata{bit}" for bit in range(8)]})
    outputs = (["en_osc", "off", "mux_rst_n", "div_rst", "lock", "settle_n"] + COARSE + TRACK + PROP_EN + AMP
               + [f"sel{bit}" for bit in range(3)] + [f"pden{bit}" for bit in range(3)]
               + [f"div_pre{bit}" for bit in range(5)] + [f"status{bit}" for bit in range(4)])
    connections.update({name: name for name in outputs})
    if run.get("test_load"):
        connections.update(run["test_load"])
    release = run["release"]
    oscillator = (f"xoscillator en_osc {bus(COARSE + TRACK + PROP)}\n+ clk_fb clk_hs vdda vss osc_model_events\n"
                  f"+ {run['tank']} vlogic={here['vddd']} phase={run['phase']}\n")
    margin = run.get("lock_margin")
    held = "" if margin is None else f"""* LOCK HELD FOR THE MARGIN, WHICH STOPS THE RUN
alock_held lock lock_held model_lock_held
.model model_lock_held d_buffer rise_delay={margin:.6e} fall_delay=1p input_load=1f
alock_level [lock_held] [lock_level] model_level
.model model_level dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f t_rise=50p t_fall=50p
"""
    stop = "" if margin is None else f"stop when v(lock_level) > {here['vddd'] / 2:.4f}\n"
    events = "".join(f"eprint {node} > {node}.events\n" for node in run["events"])
    # Every block here is behavioural, so the deck takes the corner's supplies and temperature without the kit.
    return f"""russet-gear behavioural loop
.param vdd={here['vdd']} vddd={here['vddd']}
.temp {here['temp']}
.include "{MODEL / 'osc_model.sp'}"
.include "{MODEL / 'div_model.sp'}"
.include "{MODEL / 'bbpd_model.sp'}"
.include "{MODEL / 'refbuf_model.sp'}"
.include "{MODEL / 'outmux_model.sp'}"
.include "{MODEL / 'propwin_model.sp'}"
.include "{MODEL / 'ampdet_model.sp'}"
{counter.digital_oscillator("osc_model_events", "osc_model_event_core")}
* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}

* REFERENCE, RESET AND REGISTER PORT
vreference reference_source vss pwl({reference_points(run['edges'])})
rreference reference_source ref_in 50
vreset rst_level vss pwl(0 0 {release - 50e-12:.12e} 0 {release + 50e-12:.12e} {{vddd}})
areset [rst_level] [rst_n] model_sense
{register_writes(run.get('writes', []), here['vddd'])}.model model_sense adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=1p fall_delay=1p

* BLOCKS
xrefbuf ref_in ref_a ref_d vdda vddd vss refbuf_model
xdetector ref_a fb fbb early bbpd_model offset={run['offset']:.4e}
xdivider clk_fb div_rst {bus('div_pre' + str(bit) for bit in range(5))} fb fbb q4 div_model
+ restart_delay={run['restart_delay']:.4e} stage_delay={run['stage_delay']:.4e}
xwindow q4 fb early {bus(PROP_EN + PROP)} propwin_model
xampdet {bus(AMP)} ref_a amp_high ampdet_model {SWING_LAW}
{oscillator}xmultiplexer clk_hs ref_d sel0 sel1 sel2 off mux_rst_n pden0 pden1 pden2 ack0 ack1 ack2 ack3 ack4 outmux_model

* LOGIC
{cosim.instance("control", connections)}
{held}
.options method=trap
.control
{stop}tran {STEP:.3e} {run['stop']:.6e} 0 {STEP:.3e}
rusage
{events}.endc
.end
"""


def simulate(run, place, name):
    """Runs the deck and returns the events of the nodes asked for, and the CPU seconds."""
    place = Path(place)
    for stale in place.glob("*.events"):
        stale.unlink()
    output = common.run(deck(run), place, name)
    found = {node: event_levels((place / f"{node}.events").read_text()) for node in run["events"]}
    return found, analysis_seconds(output)


def analysis_seconds(text):
    """ngspice's own time for the run, from its rusage listing. The children's rusage of this process would also
    take in the runs that other workers finished meanwhile."""
    match = re.search(rf"Total analysis time \(seconds\) = ({common.NUMBER})", text)
    if not match:
        raise ValueError("no analysis time in the ngspice output")
    return float(match[1])


# RUNS

def release_time():
    return FIRST_EDGE + (RELEASE_CYCLE + 0.5) * REFERENCE_PERIOD


def common_run(blocks):
    return {"offset": blocks["threshold_s"], "restart_delay": blocks["restart_delay_s"], "stage_delay": blocks["stage_delay_s"],
            "release": release_time()}


def lock_settings(blocks, fit, coarse, track, phase, jitter=0.0, seed=SEED):
    """The deck settings of a lock run from reset with 3.2 GHz put at the given codes, stopped once the lock flag
    has held for the margin, with the reference edges jittered by the given sigma from the seed."""
    stop = release_time() + LOCK_SPAN + LOCK_MARGIN
    cycles = int(math.ceil((stop - FIRST_EDGE) / REFERENCE_PERIOD)) + 1
    # The bench gives the noise budget's detector jitter, as to the response runs. A noiseless loop acquires along
    # one regular path and misses the long acquisitions that sub-picosecond jitter sets off.
    edges = FIRST_EDGE + np.arange(cycles) * REFERENCE_PERIOD + np.random.default_rng(seed).normal(0.0, jitter, cycles)
    tank = oscillator_fit.model_parameters(fit, oscillator_fit.fixed_for(fit, coarse, track))
    return dict(common_run(blocks), edges=edges, tank=tank, phase=phase, stop=stop, lock_margin=LOCK_MARGIN,
                events=["lock", "lock_held", "rst_n"] + [f"status{bit}" for bit in range(4)] + COARSE)


def lock_run(blocks, fit, coarse, track, phase, place, jitter=0.0, seed=SEED):
    """A lock run (lock_settings()) and its lock time, band and analysis seconds. A run that does not lock within
    the span raises NoLock."""
    found, cpu = simulate(lock_settings(blocks, fit, coarse, track, phase, jitter, seed), place, "lock")
    try:
        locked = lock_time(found)
    except NoLock as failure:
        cal_fail = first_rise(*found["status1"], 0.0) is not None
        raise NoLock(f"no lock within {LOCK_SPAN * 1e6:.0f} us of the release: {failure}"
                     f"{' (cal_fail set)' if cal_fail else ''}") from None
    if locked > LOCK_SPAN:
        raise NoLock(f"locked {locked * 1e6:.3f} us after the release, beyond the span of {LOCK_SPAN * 1e6:.0f} us")
    final = [int(found[name][1][-1]) for name in COARSE]
    band = None if min(final) < 0 else sum(level << bit for bit, level in enumerate(final))
    return {"lock_us": locked * 1e6, "cpu_s": cpu, "band": band}


def lock_summary(outcomes):
    """A line for each lock run, the worst lock time in us, and a message for each run that failed. outcomes maps
    (coarse, track, phase) to lock_run()'s result or the exception it raised. A failed run, one that never locked
    among them, leaves no worst lock time."""
    lines, times, failures = [], [], []
    for (coarse, track, phase), outcome in outcomes.items():
        if isinstance(outcome, Exception):
            failures.append(f"lock run at coarse {coarse}, phase {phase}: {outcome}")
            continue
        times.append(outcome["lock_us"])
        lines.append(f"lock from reset, 3.2 GHz put at coarse {coarse} track {track}, oscillator phase {phase} deg:"
                     f" {outcome['lock_us']:.3f} us, band {outcome['band']} ({outcome['cpu_s']:.0f} s of analysis)")
    return lines, None if failures or not times else worst(times), failures


def mean_code(fit, target=3.2e9):
    """Whole tracking units and the integrator's fraction whose mean puts the fitted oscillator on the target, so
    that a loop loaded in the tracking gear starts with no frequency error for its integrator to pull in. Half a
    unit of error, 165 kHz, is more than the tracking gear's proportional step holds while its integrator moves."""
    exact = fit["track"] + (fit["f0"] - target) / fit["ktrack"]
    scale = 1 << dict(cosim.TEST_FIELDS)["test_fraction"]
    code = int(math.floor(exact))
    fraction = int(round((exact - code) * scale))
    if fraction == scale:
        code, fraction = code + 1, 0
    if not 0 <= code < oscillator_fit.osc.TRACK_UNITS:
        raise ValueError(f"the target lies at {exact:.2f} tracking units, outside the bank")
    return code, fraction


def response_run(blocks, fit, gear, sigma, place, seed=SEED):
    """The loop started locked in the gear by the test load, with the reference phase modulated at 1 MHz and
    jittered by sigma from the seed. Returns the complex error response at 1 MHz and the cycles used."""
    gear_bit = GEARS[gear]
    load = cosim.test_load(fit["coarse"], *mean_code(fit), 0, gear_bit, 1, DIVIDER_PRESET)
    base = dict(common_run(blocks), tank=oscillator_fit.model_parameters(fit), phase=0,
                test_load=load, events=["ref_a", "fb", "status3"])
    release = base["release"]
    restart_edge = RELEASE_CYCLE + 1     # the first reference edge after the release
    cpu = 0.0

    # A short run finds the first divided edge, and the run proper moves the reference edges after the
    # restart edge so that the loop starts at the detector's threshold.
    cycles = restart_edge + 4
    edges = FIRST_EDGE + np.arange(cycles) * REFERENCE_PERIOD
    found, spent = simulate(dict(base, edges=edges, stop=edges[-1] + REFERENCE_PERIOD / 2), place, "find")
    cpu += spent
    reference = rising_edges(*found["ref_a"])
    divided = rising_edges(*found["fb"])
    first = reference[reference > edges[restart_edge] + REFERENCE_PERIOD / 2]
    if first.size == 0 or divided.size == 0:
        raise ValueError(f"{gear}: no divided edge after the restart")
    error = paired_errors(first[:1], divided)[0]
    shift = -blocks["threshold_s"] - error
    if abs(shift) > 0.4 * REFERENCE_PERIOD:
        raise ValueError(f"{gear}: the first divided edge is {error * 1e9:.3f} ns from its reference edge")

    cycles = restart_edge + 2 + SETTLE_CYCLES + MEASURE_CYCLES
    nominal = FIRST_EDGE + np.arange(cycles) * REFERENCE_PERIOD
    moved = np.where(np.arange(cycles) > restart_edge, shift, 0.0)
    start = nominal[restart_edge + 1]
    generator = np.random.default_rng(seed + gear_bit)
    amplitude = AMPLITUDE * sigma
    modulation = np.where(nominal > start, amplitude * np.sin(2 * math.pi * MODULATION * (nominal - start)), 0.0)
    jitter = np.where(nominal > start, generator.normal(0.0, sigma, cycles), 0.0)
    edges = nominal + moved + modulation + jitter
    writes = [(release + REFERENCE_PERIOD / 4, 2, LOCKCFG_HOLD)] if gear == "acquisition" else []
    found, spent = simulate(dict(base, edges=edges, writes=writes, stop=edges[-1] + REFERENCE_PERIOD / 2), place, gear)
    cpu += spent

    reference = rising_edges(*found["ref_a"])
    divided = rising_edges(*found["fb"])
    window = reference > start + SETTLE_CYCLES * REFERENCE_PERIOD
    shifted = first_rise(*found["status3"], release) if gear == "tracking" else None
    # The acquisition gear is measured only up to a shift into tracking, if one comes.
    times, levels = found["status3"]
    if gear == "acquisition":
        falls = times[1:][(levels[1:] == 0) & (levels[:-1] == 1) & (times[1:] > start)]
        if falls.size:
            shifted = float(falls[0])
            window &= reference < shifted
    elif shifted is not None:
        raise ValueError("tracking: the loop shifted into the acquisition gear")
    samples = reference[window]
    if samples.size < round(1 / (MODULATION * REFERENCE_PERIOD)):
        raise ValueError(f"{gear}: {samples.size} cycles before the gear changed, less than a modulation period")
    errors = paired_errors(samples, divided)
    # The modulation and jitter are known at ref_in, and ref_a follows it by the buffer's fixed delay.
    index = np.rint((samples - FIRST_EDGE - shift) / REFERENCE_PERIOD).astype(int)
    applied = (modulation + jitter)[index]
    response = tone(samples, errors, MODULATION) / tone(samples, applied, MODULATION)
    # Spread of the error at the detector beside its drift, which the linearised loop takes as sigma
    residual = errors - np.polyval(np.polyfit(samples - samples.mean(), errors, 1), samples - samples.mean())
    return {"error": response, "cycles": int(samples.size), "cpu_s": cpu, "sigma_s": float(np.std(residual))}


# BLOCKS AT THE CORNER

def block_timing(place):
    """The transistor divider's restart and the detector's threshold at the corner, one ngspice run at a time."""
    found = measure.divider_timing(place / "divider")
    found.update(threshold.detector_threshold(place / "threshold", threshold.STEP))
    return found


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop at the current corner: lock from reset and bandwidths")
    parser.add_argument("--targets", type=int, default=len(TARGETS), help="how many of the target codes to run")
    parser.add_argument("--phases", type=int, default=len(PHASES), help="how many of the starting phases to run")
    parser.add_argument("--no-lock", action="store_true", help="skip lock from reset")
    parser.add_argument("--no-response", action="store_true", help="skip the phase modulation runs")
    options = parser.parse_args()
    if not cosim.LIBRARY.exists():
        print(f"model: {cosim.LIBRARY} is missing (make cosim)", file=sys.stderr)
        return 1
    place = common.folder("model")
    # FIT, ALONE ON THE WORKERS
    try:
        fit = oscillator_fit.fit_oscillator(place / "fit", FIT_STEP_PS, WORKERS)
    except FAILURES as failure:
        print(f"model: oscillator fit: {failure}", file=sys.stderr)
        return 1
    common.report("fit_coarse", fit["coarse"])
    common.report("fit_track", fit["track"])
    common.report("fit_f_ghz", fit["f_hz"] / 1e9)
    common.report("fit_ktrack_khz", fit["ktrack_hz"] / 1e3)
    common.report("fit_kprop_khz", fit["kprop_hz"] / 1e3)
    common.report("fit_push_mhz_per_v", fit["kpush_hz_per_v"] / 1e6)
    common.report("fit_cpu_s", fit["cpu_s"])

    failed = []
    try:
        setting = linear_loop.gear_reset()
    except (ValueError, OSError) as failure:
        failed.append(f"GEAR: {failure}")
        setting = None

    # Each part is collected on its own, so a failed one still leaves the others' rows printed. The lock and response
    # runs take the detector jitter from the noise budget, which needs only the fit, so it goes first on up to two
    # workers, and the block timing goes beside it on a third or after it.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        shared = min(2, WORKERS)
        budget = None if setting is None else pool.submit(noise_budget.budget, fit, place / "noise",
                                                          gear_setting=setting, workers=shared)
        timed = pool.submit(block_timing, place) if WORKERS > shared or budget is None else None

        sigma = None
        if budget is not None:
            try:
                found = budget.result()
                sigma = found["sigma_ps"] * 1e-12
                common.report("jitter_ps", found["jitter_ps"])
                common.report("sigma_ps", found["sigma_ps"])
            except FAILURES as failure:
                failed.append(f"noise budget: {failure}")
        blocks = None
        try:
            blocks = (timed or pool.submit(block_timing, place)).result()
            common.report("restart_delay_ns", blocks["restart_delay_s"] * 1e9)
            common.report("stage_delay_ps", blocks["stage_delay_s"] * 1e12)
            common.report("threshold_ps", blocks["threshold_s"] * 1e12)
        except FAILURES as failure:
            failed.append(f"block measurements: {failure}")
        ready = sigma is not None and blocks is not None
        if not ready and not (options.no_lock and options.no_response):
            failed.append("the lock and response runs need the block measurements and the noise budget's sigma")

        locks, responses = {}, {}
        if ready and not options.no_lock:
            index = 0
            for coarse, track in TARGETS[:options.targets]:
                for phase in PHASES[:options.phases]:
                    folder = place / f"lock_c{coarse}_p{phase}"
                    locks[(coarse, track, phase)] = pool.submit(lock_run, blocks, fit, coarse, track, phase, folder,
                                                                sigma, SEED + index)
                    index += 1
        if ready and not options.no_response:
            for gear in GEARS:
                responses[gear] = [pool.submit(response_run, blocks, fit, gear, sigma, place / f"response_{gear}_{seed}",
                                               seed) for seed in RESPONSE_SEEDS]

        # LOCK FROM RESET
        outcomes = {}
        for key, future in locks.items():
            try:
                outcomes[key] = future.result()
            except FAILURES as failure:
                outcomes[key] = failure
        if outcomes:
            lines, slowest, failures = lock_summary(outcomes)
            print("\n".join(lines))
            failed += failures
            if slowest is not None:
                common.report("lock_us", slowest)

        # BANDWIDTHS
        for gear in GEARS if sigma is not None else ():
            try:
                proportional, integral = linear_loop.loop_steps(fit, gear, setting)
                linear = linear_loop.bandwidth(fit, gear, sigma, setting)
                common.report(f"bw_{gear}_mhz", linear["bw_mhz"])
                common.report(f"pm_{gear}_deg", linear["phase_margin_deg"])
                low, high = noise_budget.bandwidth_limits()[gear]
                if low is not None:
                    common.report(f"bw_{gear}_above_min_mhz", linear["bw_mhz"] - low / 1e6)
                if high is not None:
                    common.report(f"bw_{gear}_below_max_mhz", high / 1e6 - linear["bw_mhz"])
                if gear not in responses:
                    continue
                expected = error_response(MODULATION, linear_loop.detector_gain(sigma), proportional, integral)
                result = mean_response([future.result() for future in responses[gear]])
                if result["cycles"] < LEAST_CYCLES:
                    raise ValueError(f"{gear}: {result['cycles']} cycles measured over the runs, {LEAST_CYCLES} needed")
                measured = abs(result["error"])
                common.report(f"error_{gear}_1mhz", measured)
                common.report(f"error_{gear}_1mhz_linear", abs(expected))
                common.report(f"error_{gear}_1mhz_deg", math.degrees(np.angle(result["error"])))
                common.report(f"error_{gear}_1mhz_linear_deg", math.degrees(np.angle(expected)))
                common.report(f"response_{gear}_cycles", result["cycles"])
                common.report(f"response_{gear}_sigma_ps", result["sigma_s"] * 1e12)
                common.report(f"response_{gear}_cpu_s", result["cpu_s"])
                gain = gain_for(measured, MODULATION, proportional, integral)
                simulated = linear_loop.bandwidth(fit, gear, math.sqrt(2 / math.pi) / gain, setting)["bw_mhz"]
                common.report(f"bw_{gear}_sim_mhz", simulated)
                ratio = simulated / linear["bw_mhz"]
                common.report(f"bw_{gear}_check_ratio", ratio)
                # A disagreement is a result of the comparison, printed beside the row it qualifies. Only a failed
                # run makes the exit status non-zero, so that it does not void the corner's other rows.
                if not 1 / AGREEMENT <= ratio <= AGREEMENT:
                    print(f"model: {gear} gear: simulated bandwidth {simulated:.3g} MHz is {ratio:.2f} times the"
                          f" linearised {linear['bw_mhz']:.3g} MHz, outside a factor of {AGREEMENT}", file=sys.stderr)
            except FAILURES as failure:
                failed.append(f"{gear} gear: {failure}")
    common.report("cpu_s", child_cpu())
    for message in failed:
        print(f"model: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
