#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import cosim  # noqa: E402
import linear_loop  # noqa: E402

CASES = common.ROOT / "tests" / "cases" / "logic.toml"
MODEL = common.ROOT / "model"

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 200e-12
OSCILLATOR_PERIOD = REFERENCE_PERIOD / 32
TARGET = 3.2e9
DELAY = 1e-9                 # first reference edge
RELEASE_CYCLE = 2            # rst_n rises in the middle of this reference cycle
DIVIDER_PRESET = 28
START_PHASE = 2e-12          # divided edge early of the detector's threshold after a test load
LOGIC_EDGE = 100e-12

TRACK = [f"track{i}" for i in range(256)]
PROP = [f"prop{i}" for i in range(8)]
PROP_EN = [f"prop_en{i}" for i in range(4)]
COARSE = [f"coarse{i}" for i in range(5)]
ADDR = [f"addr{i}" for i in range(3)]
WDATA = [f"wdata{i}" for i in range(8)]
RDATA = [f"rdata{i}" for i in range(8)]
SEL = [f"sel{i}" for i in range(3)]
PDEN = [f"pden{i}" for i in range(3)]
ACK = [f"ack{i}" for i in range(5)]
ENABLE = [f"enable{i}" for i in range(5)]
STATUS = [f"status{i}" for i in range(4)]
DIV_PRE = [f"div_pre{i}" for i in range(5)]
AMP = [f"amp{i}" for i in range(4)]
PORT = ["rst_n", "test_load", "wr"] + ADDR + WDATA

# Nodes whose every change is written out
WATCHED = (["lock", "en_osc", "off", "mux_rst_n", "div_rst", "ref_a", "fb", "rst_n", "test_load", "wr"]
           + SEL + PDEN + ACK + ENABLE + STATUS + RDATA + PROP_EN + ["early"] + AMP + ["settle_n", "amp_high"])
CODES = ("coarse_code", "track_code", "prop_code", "tune")

IDLE_ADDRESS = 3             # STATUS, so that rdata shows the state between writes
CLOCK_INPUTS = ("clk_hs", "d2", "d4", "d8", "ref_d")
BYPASS_INPUT = 4


# CASES

def load_cases(path=CASES):
    """The blocks at tt and the cases, with every field the bench needs present and of the right kind."""
    data = tomllib.loads(Path(path).read_text())
    blocks = data.get("model")
    if not isinstance(blocks, dict):
        raise ValueError(f"{path}: no [model] table")
    for key in ("f_coarse16_ghz", "coarse_step_mhz", "track_unit_khz", "prop_half_unit_khz", "restart_delay_ns",
                "detector_offset_ps", "swing_v", "swing_step", "trip_v"):
        if not isinstance(blocks.get(key), (int, float)) or blocks[key] <= 0:
            raise ValueError(f"{path}: model.{key} must be a positive number")
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise ValueError(f"{path}: no [[case]]")
    names = set()
    for case in cases:
        name = case.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in names:
            raise ValueError(f"{path}: case name {name!r} is missing, repeated or not a plain word")
        names.add(name)
        for key in ("target", "stop_us", "checks"):
            if key not in case:
                raise ValueError(f"{path}: case {name} has no {key}")
        target = case["target"]
        if not (isinstance(target, list) and len(target) == 2 and all(isinstance(v, (int, float)) for v in target)):
            raise ValueError(f"{path}: case {name}: target must be [coarse, track]")
        if not isinstance(case["checks"], list) or not case["checks"]:
            raise ValueError(f"{path}: case {name} has no checks")
        for check in case["checks"]:
            if not isinstance(check, dict) or check.get("kind") not in CHECKS.keys() | READINGS.keys():
                raise ValueError(f"{path}: case {name}: unknown check {check!r}")
        for event in case.get("events", []):
            write = event.get("write", [0, 0])
            if (not isinstance(event.get("at_us"), (int, float)) or not ({"write", "reset_ns"} & event.keys())
                    or not (isinstance(write, list) and len(write) == 2 and 0 <= write[0] < 8 and 0 <= write[1] < 256)):
                raise ValueError(f"{path}: case {name}: an event needs at_us and a write [address, byte] or reset_ns")
        start = case.get("start", "reset")
        if start not in ("reset", "test_load"):
            raise ValueError(f"{path}: case {name}: start must be reset or test_load")
        swing = case.get("swing_v", blocks["swing_v"])
        if not isinstance(swing, (int, float)) or swing <= 0:
            raise ValueError(f"{path}: case {name}: swing_v must be a positive number")
        unit = case.get("track_unit_khz", blocks["track_unit_khz"])
        if not isinstance(unit, (int, float)) or unit <= 0:
            raise ValueError(f"{path}: case {name}: track_unit_khz must be a positive number")
        for key in ("drift_mhz", "unit_change"):
            points = case.get(key, [[0.0, 0.0]])
            if (not isinstance(points, list) or not points
                    or not all(isinstance(point, list) and len(point) == 2
                               and all(isinstance(value, (int, float)) for value in point) for point in points)
                    or any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:]))):
                raise ValueError(f"{path}: case {name}: {key} must be [time_us, value] pairs in rising time")
        read = case.get("read", IDLE_ADDRESS)
        if not (type(read) is int and 0 <= read < 8):
            raise ValueError(f"{path}: case {name}: read must be a register address from 0 to 7")
    return blocks, cases


def model_of(case, nominal):
    """The blocks of one case: the oscillator's frequency at coarse 16, track 128, prop 4 is shifted so that
    3.2 GHz falls at the case's target codes."""
    step = nominal["coarse_step_mhz"] * 1e6
    unit = case.get("track_unit_khz", nominal["track_unit_khz"]) * 1e3
    coarse, track = case["target"]
    return {"f16": TARGET + step * (coarse - 16) + unit * (track - 128), "step": step, "unit": unit, "pivot": track,
            "half_unit": nominal["prop_half_unit_khz"] * 1e3,
            "restart_delay": case.get("restart_delay_ns", nominal["restart_delay_ns"]) * 1e-9,
            "offset": nominal["detector_offset_ps"] * 1e-12,
            "phase": case.get("phase_deg", 0.0),
            "swing": case.get("swing_v", nominal["swing_v"]), "swing_step": nominal["swing_step"],
            "trip": nominal["trip_v"]}


def frequency(model, coarse, track, prop=4):
    return model["f16"] - model["step"] * (coarse - 16) - model["unit"] * (track - 128) - model["half_unit"] * (prop - 4)


def amplitude_detector(model):
    """The detector's law, swing = s0 * (1 + step * code) against the trip, on the amplitude code."""
    return (f"xampdet {' '.join(AMP)} ref_a amp_high ampdet_model s0={model['swing']:.6g}"
            f" step={model['swing_step']:.6g} trip={model['trip']:.6g}\n")


def nearest_band(model):
    """The coarse code whose band centre (track 128) lies nearest 3.2 GHz, inside the bank or not."""
    return int(round((model["f16"] - TARGET) / model["step"] + 16))


# STIMULUS

def reference_edges(case, stop, shift=0.0, shifted_from=None):
    """Start times of the rising reference edges: the reference stops and restarts as the case says."""
    count = int(np.ceil((stop - DELAY) / REFERENCE_PERIOD)) + 1
    starts = DELAY + np.arange(count) * REFERENCE_PERIOD
    if shifted_from is not None:
        starts[shifted_from:] += shift
    keep = np.ones(count, bool)
    for gap in case.get("reference_gaps_us", []):
        keep &= ~((starts > gap[0] * 1e-6) & (starts < gap[1] * 1e-6))
    return starts[keep & (starts < stop)]


def reference_source(starts, stop=None):
    """100 MHz through 50 ohm with 200 ps edges, a corner at every edge's midpoint.

    ngspice searches a PWL's points from the first at every time point, so a run of a few thousand periods slows
    with its length. Where the edges run regularly to the end of the run, the points stop after the first regular
    period and the source repeats it (r=)."""
    starts = np.asarray(starts, float)
    repeat = None
    if stop is not None and starts.size >= 2 and stop - starts[-1] <= REFERENCE_PERIOD * (1 + 1e-9):
        irregular = np.nonzero(np.abs(np.diff(starts) - REFERENCE_PERIOD) > 1e-15)[0]
        first = irregular[-1] + 1 if irregular.size else 0
        if starts.size - first >= 2:
            repeat, starts = starts[first], starts[:first + 1]
    points = [(0.0, 0)]
    for start in starts:
        fall = start + REFERENCE_PERIOD / 2
        for edge, low, high in ((start, 0, 1), (fall, 1, 0)):
            points += [(edge, low), (edge + REFERENCE_EDGE / 2, 0.5), (edge + REFERENCE_EDGE, high)]
    if repeat is not None:
        points.append((repeat + REFERENCE_PERIOD, 0))
    text = " ".join(f"{time:.12e} {{{level}*vdd}}" for time, level in points)
    tail = "" if repeat is None else f" r={repeat:.12e}"
    return f"vreference reference_source vss pwl({text}){tail}\nrreference reference_source ref_in 50\n"


def release_time():
    return DELAY + (RELEASE_CYCLE + 0.5) * REFERENCE_PERIOD


def port_schedule(case, starts):
    """Levels of rst_n, test_load, wr, addr and wdata over time, as (time, {bit: level}) rows.

    A write is set up half a period after a reference edge and held for one period, so the logic takes it
    on the next edge. A reset starts and ends in the middle of a reference cycle. Between writes the address
    is the case's read address."""
    read = case.get("read", IDLE_ADDRESS)
    idle = {"rst_n": 0, "test_load": int(case.get("start") == "test_load"), "wr": 0,
            **{f"addr{i}": read >> i & 1 for i in range(3)}, **{f"wdata{i}": 0 for i in range(8)}}
    rows = [(0.0, dict(idle))]
    level = dict(idle, rst_n=1)
    rows.append((release_time(), dict(level)))
    for event in sorted(case.get("events", []), key=lambda event: event["at_us"]):
        at = event["at_us"] * 1e-6
        index = int(np.searchsorted(starts, at))
        if index >= starts.size - 1:
            raise ValueError(f"{case['name']}: an event at {event['at_us']} us falls after the reference stops")
        middle = starts[index] + REFERENCE_PERIOD / 2
        if "write" in event:
            address, data = event["write"]
            rows.append((middle, dict(level, wr=1, **{f"addr{i}": address >> i & 1 for i in range(3)},
                                      **{f"wdata{i}": data >> i & 1 for i in range(8)})))
            rows.append((starts[index + 1] + REFERENCE_PERIOD / 2, dict(level)))
        else:
            rows.append((middle, dict(level, rst_n=0)))
            rows.append((middle + event["reset_ns"] * 1e-9, dict(level)))
    rows.sort(key=lambda row: row[0])
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise ValueError(f"{case['name']}: two port events at one time")
    return rows


def port_file(rows):
    lines = ["* " + " ".join(PORT)]
    lines += [f"{time:.12e} " + " ".join(f"{level[bit]}s" for bit in PORT) for time, level in rows]
    return "\n".join(lines) + "\n"


def drift_source(case):
    """The oscillator's drift in MHz at the case's target codes, and the tracking unit's change as a share of its
    value, each a PWL of [time_us, value] pairs."""
    lines = []
    for key, node in (("drift_mhz", "drift"), ("unit_change", "unit_change")):
        points = case.get(key, [[0.0, 0.0]])
        text = " ".join(f"{time * 1e-6:.9e} {value:.6g}" for time, value in points)
        lines.append(f"v{node} {node} vss pwl({text})\n")
    return "".join(lines)


# DECK



def oscillator(model):
    """Oscillator with the coarse band: each control line adds its weight to a sum node of one ohm, and tune is
    the frequency offset from 3.2 GHz in MHz. The oscillator runs 20 ns after en_osc rises: the test load
    enables it on the edge before the divider's restart, so a longer start would leave no edge to count."""
    lines = ["* Code sums, one volt a unit"]
    for name, weights in (("coarse", [2 ** b for b in range(5)]), ("track", [1] * 256), ("prop", [1] * 8)):
        for index, weight in enumerate(weights):
            lines.append(f"g{name}{index} vss {name}_code a_{name}{index} vss {{{weight}/vddd}}")
        lines.append(f"r{name}_code {name}_code vss 1")
    offset = (model["f16"] - TARGET) / 1e6
    lines += [
        "* Frequency offset from 3.2 GHz, MHz",
        f"btune tune vss v = {offset:.9f} - {model['step'] / 1e6:.9f}*(v(coarse_code)-16)"
        f" - {model['unit'] / 1e6:.9f}*(v(track_code)-128) - {model['half_unit'] / 1e6:.9f}*(v(prop_code)-4) + v(drift)"
        f" - {model['unit'] / 1e6:.9f}*v(unit_change)*(v(track_code)-{model['pivot']})",
        "aoscillator tune running oscillator_core",
        ".model oscillator_core d_osc cntl_array=[-2000 2000] freq_array=[1.2e9 5.2e9] duty_cycle=0.5"
        f" init_phase={model['phase']:.6g} rise_delay=1p fall_delay=1p",
        "abias en_osc biased oscillator_bias",
        ".model oscillator_bias d_buffer rise_delay=20n fall_delay=1p",
        "agate [running biased] clk_hs oscillator_gate",
        ".model oscillator_gate d_and rise_delay=1p fall_delay=1p",
        "abuffer clk_hs clk_fb oscillator_buffer",
        ".model oscillator_buffer d_buffer rise_delay=1p fall_delay=1p",
    ]
    controls = COARSE + TRACK + PROP
    # dac_bridge fails to allocate with 200 or more ports, so the control lines go in groups.
    for start in range(0, len(controls), 32):
        group = controls[start:start + 32]
        lines.append(f"adrive{start} [{common.bus(group)}]\n+ [{common.bus('a_' + name for name in group)}] logic_drive")
    lines.append(f".model logic_drive dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f"
                 f" t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}")
    return "\n".join(lines) + "\n"


def loop_blocks(model):
    return (
        "xrefbuf ref_in ref_a ref_d vdda vddd vss refbuf_model\n"
        f"xdetector ref_a fb fbb early bbpd_model offset={model['offset']:.4e}\n"
        f"xdivider clk_fb div_rst {' '.join(DIV_PRE)} fb fbb q4 div_model restart_delay={model['restart_delay']:.4e}\n"
        f"xwindow q4 fb early {' '.join(PROP_EN)} {' '.join(PROP)} propwin_model\n"
    )


def post_dividers():
    """Three divide-by-two stages. A stage toggles while it or a later stage is enabled, and with its run bit low
    the next rising edge takes its output low, so a stop ends on a whole pulse."""
    return """arun0 [pden0 pden1 pden2 d4 d8] run0 post_or
arun1 [pden1 pden2 d8] run1 post_or
abuffer_run2 pden2 run2 post_buffer
anext0 [run0 d2b] next0 post_and
anext1 [run1 d4b] next1 post_and
anext2 [run2 d8b] next2 post_and
astage0 next0 clk_hs null null d2 d2b post_flop
astage1 next1 d2 null null d4 d4b post_flop
astage2 next2 d4 null null d8 d8b post_flop
.model post_or d_or rise_delay=1p fall_delay=1p
.model post_and d_and rise_delay=1p fall_delay=1p
.model post_buffer d_buffer rise_delay=1p fall_delay=1p
.model post_flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
"""


def multiplexer():
    """Enable flops of the output multiplexer. A channel's request needs its select, off low and every other
    enable low, and passes two flops clocked on the falling edge of the channel's own clock, so a channel
    whose clock has stopped can neither take nor release its enable. The reset clears a divided or clk_hs
    channel only while its clock is high, and the reference channel at once. Each acknowledge is the enable
    sampled on the falling reference edge."""
    lines = ["ainvert_reset mux_rst_n mux_clear mux_inverter", "areference_fall ref_d reference_fall mux_inverter"]
    for index, clock in enumerate(CLOCK_INPUTS):
        decode = " ".join(("" if index >> bit & 1 else "~") + f"sel{bit}" for bit in range(3))
        others = " ".join(f"~enable{other}" for other in range(5) if other != index)
        lines += [
            f"aselect{index} [{decode} ~off] selected{index} mux_and",
            f"arequest{index} [selected{index} {others}] request{index} mux_and",
            f"aclock{index} {clock} clock{index}b mux_inverter",
        ]
        if clock == "ref_d":
            lines.append(f"aclear{index} mux_clear clear{index} mux_buffer")
        else:
            lines.append(f"aclear{index} [mux_clear {clock}] clear{index} mux_and")
        lines += [
            f"async{index} request{index} clock{index}b null clear{index} synced{index} null mux_flop",
            f"aenable{index} synced{index} clock{index}b null clear{index} enable{index} null mux_flop",
            f"aack{index} enable{index} reference_fall null null ack{index} null mux_flop",
        ]
    lines += [
        ".model mux_and d_and rise_delay=1p fall_delay=1p",
        ".model mux_inverter d_inverter rise_delay=1p fall_delay=1p",
        ".model mux_buffer d_buffer rise_delay=1p fall_delay=1p",
        ".model mux_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p",
    ]
    return "\n".join(lines) + "\n"


def logic(case, model):
    connections = {"ref_d": "ref_d", "fb": "fb", "early": "early", **{bit: bit for bit in PORT}}
    connections.update({name: name for name in ACK + RDATA + SEL + PDEN + STATUS + COARSE + TRACK + PROP_EN + DIV_PRE})
    connections.update({name: name for name in ("off", "mux_rst_n", "en_osc", "div_rst", "lock", "settle_n", "amp_high")
                        + tuple(AMP)})
    if case.get("start") == "test_load":
        coarse, track = start_codes(case, model)
        connections.update(cosim.test_load(coarse, track, 0, 0, 0, 1, model.get("preset", DIVIDER_PRESET)))
    return cosim.instance("logic", connections)


def start_codes(case, model):
    """Codes loaded by a test load: the case's own, or the nearest band and the unit that puts it at 3.2 GHz."""
    if "load" in case:
        return tuple(case["load"])
    coarse = min(max(nearest_band(model), 0), 31)
    track = int(round(128 + (frequency(model, coarse, 128) - TARGET) / model["unit"]))
    return coarse, min(max(track, 0), 256)


def deck(case, model, place, stop, starts):
    place.mkdir(parents=True, exist_ok=True)
    (place / "port.txt").write_text(port_file(port_schedule(case, starts)))
    blocks = ("refbuf_model.sp", "bbpd_model.sp", "div_model.sp", "propwin_model.sp", "ampdet_model.sp")
    includes = "".join(f'.include "{MODEL / name}"\n' for name in blocks)
    events = "".join(f"eprint {node} > {node}.events\n" for node in WATCHED)
    return f"""russet-gear logic bench, case {case['name']}
{includes}.param vdd=1.8 vddd=1.8

* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}

* REFERENCE, PORT AND DRIFT
{reference_source(starts, stop)}aport [{common.bus(PORT)}] port_source
.model port_source d_source input_file="{place / 'port.txt'}"
{drift_source(case)}
* LOOP
{loop_blocks(model)}{amplitude_detector(model)}{oscillator(model)}
* OUTPUT CLOCKS
{post_dividers()}{multiplexer()}
* LOGIC
{logic(case, model)}
.control
save {' '.join(f'v({node})' for node in CODES)}
tran 1n {stop:.6e} 0 1n
rusage
linearize {' '.join(f'v({node})' for node in CODES)}
write codes.raw {' '.join(f'v({node})' for node in CODES)}
{events}.endc
.end
"""


# RUNS

def run(text, place, name):
    """One ngspice run in its own folder: its output and the CPU seconds of that process alone."""
    place.mkdir(parents=True, exist_ok=True)
    for stale in list(place.glob("*.events")) + [place / "codes.raw"]:
        stale.unlink(missing_ok=True)
    (place / f"{name}.sp").write_text(text)
    (place / ".spiceinit").write_text("\n".join(common.SPICEINIT) + "\n")
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", SPICE_USERINIT_DIR=str(place))
    with open(place / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (place / f"{name}.log").read_text()
    found = [line.strip() for line in output.splitlines() if common.ERROR.search(line)]
    if process.returncode or found:
        raise common.SimulationError(f"ngspice {name}: exit {process.returncode}; "
                                     f"{'; '.join(found[:3]) or 'no error line'}; see {place / name}.log")
    return output, usage.ru_utime + usage.ru_stime


def read_events(text):
    """Change times and levels (1, 0, or -1 for unknown) of one digital node, from ngspice's eprint."""
    rows = re.findall(rf"(?m)^\s*({common.NUMBER})\s+([01Uu])[a-z]\s*$", text)
    if not rows:
        raise ValueError("no events in the eprint listing")
    times = np.array([float(time) for time, _ in rows])
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise ValueError("event times must be finite and must not fall")
    levels = np.array([{"0": 0, "1": 1}.get(level, -1) for _, level in rows])
    return times, levels


class Trace:
    """The watched nodes of one run as change lists, and the code sums on a regular time grid."""

    def __init__(self, changes, codes, stop):
        self.changes, self.codes, self.stop = changes, codes, stop

    @classmethod
    def read(cls, place, stop):
        changes = {}
        for node in WATCHED:
            times, levels = read_events((place / f"{node}.events").read_text())
            # Several changes at one instant: the last one stands.
            last = np.append(np.diff(times) > 0, True)
            changes[node] = (times[last], levels[last])
        wave = common.read_raw(place / "codes.raw")
        codes = {"time": wave["time"], **{node: wave[f"v({node})"] for node in CODES}}
        return cls(changes, codes, stop)

    def level(self, node, when):
        times, levels = self.changes[node]
        index = np.searchsorted(times, np.asarray(when, float), side="right") - 1
        return np.where(index < 0, -1, levels[np.clip(index, 0, None)])

    def rises(self, node, after=0.0):
        times, levels = self.changes[node]
        up = np.nonzero((levels[1:] == 1) & (levels[:-1] != 1))[0] + 1
        if levels.size and levels[0] == 1 and times[0] > 0:
            up = np.insert(up, 0, 0)
        found = times[up]
        return found[found > after]

    def falls(self, node, after=0.0):
        times, levels = self.changes[node]
        down = np.nonzero((levels[1:] == 0) & (levels[:-1] == 1))[0] + 1
        found = times[down]
        return found[found > after]

    def bus(self, prefix, width, when):
        total = np.zeros(np.shape(when), int)
        for bit in range(width):
            level = self.level(f"{prefix}{bit}", when)
            total = np.where((level < 0) | (total < 0), -1, total + (level << bit))
        return total

    def change_times(self, nodes):
        return np.unique(np.concatenate([self.changes[node][0] for node in nodes]))

    def code(self, name, when):
        return np.interp(when, self.codes["time"], self.codes[name])


# CHECKS
# Each takes the trace, the case, its blocks and the check's own settings, and returns (passed, figure).

def lock_time(trace):
    rises = trace.rises("lock", release_time())
    return rises[0] - release_time() if rises.size else None


def check_lock_within(trace, case, model, limit_us=15.0):
    found = lock_time(trace)
    if found is None:
        return False, "lock never asserted"
    return found <= limit_us * 1e-6, f"lock {found * 1e6:.2f} us after reset (limit {limit_us} us)"


def check_lock_holds(trace, case, model, after_us=None):
    if after_us is None:
        rises = trace.rises("lock", release_time())
        if rises.size == 0:
            return False, "lock never asserted"
        start = rises[0]
    else:
        start = after_us * 1e-6
    falls = trace.falls("lock", start)
    level = trace.level("lock", trace.stop)
    return falls.size == 0 and level == 1, f"{falls.size} falls of lock after {start * 1e6:.2f} us, lock {level} at the end"


def final_codes(trace):
    return int(round(trace.code("coarse_code", trace.stop))), int(round(trace.code("track_code", trace.stop)))


def check_band(trace, case, model, within=0, allowed=None):
    coarse, _ = final_codes(trace)
    best = nearest_band(model)
    if allowed is not None:
        return coarse in allowed, f"coarse {coarse} at the end, {allowed} allowed (nearest band {best})"
    return abs(coarse - best) <= within, f"coarse {coarse} at the end, nearest band {best}, within {within} allowed"


def check_track_inside(trace, case, model, margin=16):
    _, track = final_codes(trace)
    return margin <= track <= 256 - margin, f"tracking code {track} at the end, {margin} to {256 - margin} allowed"


def check_status_never(trace, case, model, bit=1):
    rises = trace.rises(f"status{bit}", release_time())
    return rises.size == 0 and trace.level(f"status{bit}", trace.stop) == 0, \
        f"status{bit} ({STATUS_NAMES[bit]}) set {rises.size} times"


def check_status_set(trace, case, model, bit=0, after_us=0.0, within_us=None):
    rises = trace.rises(f"status{bit}", max(after_us * 1e-6, release_time()))
    if rises.size == 0:
        return False, f"status{bit} ({STATUS_NAMES[bit]}) never set after {after_us} us"
    delay = rises[0] - after_us * 1e-6
    ok = within_us is None or delay <= within_us * 1e-6
    return ok, f"status{bit} ({STATUS_NAMES[bit]}) set {delay * 1e6:.3f} us after {after_us} us" + (
        f" (limit {within_us} us)" if within_us is not None else "")


def check_lock_never(trace, case, model):
    rises = trace.rises("lock", release_time())
    return rises.size == 0, f"lock asserted {rises.size} times"


def check_lock_drops(trace, case, model, after_us=0.0, within_us=2.0):
    falls = trace.falls("lock", after_us * 1e-6)
    if trace.level("lock", after_us * 1e-6) != 1:
        return False, f"lock was not high at {after_us} us"
    if falls.size == 0:
        return False, f"lock did not fall after {after_us} us"
    delay = falls[0] - after_us * 1e-6
    return delay <= within_us * 1e-6, f"lock fell {delay * 1e6:.3f} us after {after_us} us (limit {within_us} us)"


def check_relock(trace, case, model, after_us=0.0, within_us=15.0):
    """Lock falls after the given time and rises again within the limit, and stays high to the end."""
    falls = trace.falls("lock", after_us * 1e-6)
    if falls.size == 0:
        return False, f"lock did not fall after {after_us} us"
    rises = trace.rises("lock", falls[0])
    if rises.size == 0:
        return False, f"lock fell at {falls[0] * 1e6:.2f} us and never came back"
    again = rises[0] - falls[0]
    later = trace.falls("lock", rises[0])
    return again <= within_us * 1e-6 and later.size == 0, \
        f"lock back {again * 1e6:.2f} us after it fell (limit {within_us} us), {later.size} falls after"


BAND_STATE = 1                # STATUS state[2:0] during the band search


def check_band_search_code(trace, case, model, after_us=0.0):
    """At every reference edge after the time at which STATUS reads the band search's state, the tracking code is
    at mid (128). The case must read STATUS."""
    if case.get("read", IDLE_ADDRESS) != IDLE_ADDRESS:
        raise ValueError("the band search's state is read on STATUS, which the case does not read")
    edges = trace.rises("ref_a", after_us * 1e-6) + 2e-9
    states = trace.bus("rdata", 8, edges)
    if np.any(states < 0):
        raise ValueError("STATUS has unknown bits after the time")
    searching = edges[(states >> 5) == BAND_STATE]
    if searching.size == 0:
        return False, f"no band search after {after_us} us"
    codes = trace.code("track_code", searching)
    off = codes[np.abs(codes - 128) > 0.5]
    return off.size == 0, (f"tracking code {codes.min():.0f} to {codes.max():.0f} over {searching.size} edges of band"
                           f" search after {after_us} us (128 expected)")


def check_band_step(trace, case, model, after_us=0.0, step=1):
    before = int(round(trace.code("coarse_code", after_us * 1e-6)))
    after, _ = final_codes(trace)
    return after - before == step, f"coarse {before} at {after_us} us, {after} at the end ({step:+d} expected)"


def check_fall_at_end(trace, case, model, after_us=0.0, margin=10):
    """Lock falls with the tracking code within the margin of an end of the bank."""
    falls = trace.falls("lock", after_us * 1e-6)
    if falls.size == 0:
        return False, f"lock did not fall after {after_us} us"
    track = float(trace.code("track_code", falls[0] - 1e-9))
    return min(track, 256 - track) <= margin, \
        f"tracking code {track:.0f} when lock fell at {falls[0] * 1e6:.2f} us, within {margin} of an end allowed"


def check_coarse_follows(trace, case, model, value=0):
    after, _ = final_codes(trace)
    return after == value, f"coarse {after} at the end, override {value}"


def check_lock_clears_after_reference(trace, case, model, periods=5.0):
    last = trace.rises("ref_a")
    if last.size == 0:
        return False, "no reference edge"
    gap = case["reference_gaps_us"][0][0] * 1e-6
    last = last[last < gap][-1]
    falls = trace.falls("lock", last)
    if trace.level("lock", last) != 1:
        return False, "lock was not high at the last reference edge"
    if falls.size == 0:
        return False, "lock did not clear after the reference stopped"
    delay = (falls[0] - last) / REFERENCE_PERIOD
    return delay <= periods, f"lock cleared {delay:.2f} reference periods after the last edge (limit {periods})"


def check_reference_released(trace, case, model, periods=5.0):
    """The reference input is enabled when the reference stops, and its request and enable are gone within the
    limit after its last edge. The acknowledge cannot follow without the reference, so the enable is read."""
    gap = case["reference_gaps_us"][0][0] * 1e-6
    rises = trace.rises("ref_a")
    last = rises[rises < gap][-1]
    if trace.level("enable4", last) != 1:
        return False, "the reference input was not enabled when the reference stopped"
    limit = last + periods * REFERENCE_PERIOD
    times = trace.change_times(SEL + ["off", "enable4"])
    times = np.concatenate([[last], times[(times > last) & (times <= trace.stop)]])
    released = (trace.bus("sel", 3, times) != BYPASS_INPUT) | (trace.level("off", times) == 1)
    free = released & (trace.level("enable4", times) == 0)
    if not free.any():
        return False, "the reference input stayed selected or enabled"
    delay = (times[np.argmax(free)] - last) / REFERENCE_PERIOD
    return times[np.argmax(free)] <= limit, \
        f"reference input released {delay:.2f} reference periods after the last edge (limit {periods})"


def check_status_clears(trace, case, model, bit=2, after_us=0.0, within_us=1.0):
    falls = trace.falls(f"status{bit}", after_us * 1e-6)
    if trace.level(f"status{bit}", after_us * 1e-6) != 1:
        return False, f"status{bit} ({STATUS_NAMES[bit]}) was not set at {after_us} us"
    if falls.size == 0:
        return False, f"status{bit} ({STATUS_NAMES[bit]}) not cleared after {after_us} us"
    delay = falls[0] - after_us * 1e-6
    return delay <= within_us * 1e-6, f"status{bit} cleared {delay * 1e6:.3f} us after {after_us} us"


def read_first_edge(trace, case, model):
    """How far the first divided edge after the last restart before lock comes early of the detector's
    threshold, which lies offset after the nearest reference edge. The restart_edge row judges the worst of
    these, so the reading is not among the bench's checks."""
    locked = lock_time(trace)
    end = release_time() + locked if locked is not None else trace.stop
    restarts = trace.falls("div_rst")
    restarts = restarts[restarts < end]
    if restarts.size == 0:
        raise ValueError("no restart before lock")
    divided = trace.rises("fb", restarts[-1])
    reference = trace.rises("ref_a", restarts[-1])
    if divided.size == 0 or reference.size == 0:
        raise ValueError("no divided or reference edge after the last restart")
    nearest = reference[np.argmin(np.abs(reference - divided[0]))]
    error = nearest - divided[0] + model["offset"]
    return error, f"first divided edge {error * 1e12:+.1f} ps early of the detector's threshold"


def worst_distance(errors):
    """The largest distance among the cases' first-edge errors, and its case. A case without a reading (None)
    makes the worst unknown."""
    if not errors:
        raise ValueError("no case reads the first edge after the last restart")
    missing = sorted(name for name, error in errors.items() if error is None or not np.isfinite(error))
    if missing:
        raise ValueError(f"no first-edge reading in {', '.join(missing)}")
    name = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[name]), name


def check_mode_order(trace, case, model, exempt_us=0.0):
    """Start before select, stop after the enable and acknowledge are low, off before the oscillator stops, and
    a clock of the loop selected only in lock. A run with no such step to judge fails."""
    steps, failures = violations(trace, exempt_us * 1e-6)
    if steps == 0:
        return False, "no selection, stop or power-down to judge"
    text = "; ".join(failures[:3])
    return not failures, f"{len(failures)} of {steps} steps out of order" + (f": {text}" if failures else "")


def violations(trace, exempt=0.0):
    """The number of steps judged and a line for each one out of order."""
    names = SEL + PDEN + ACK + ENABLE + ["off", "en_osc", "lock"]
    times = trace.change_times(names)
    times = times[times >= release_time()]
    found, steps = [], 0
    sel = trace.bus("sel", 3, times)
    off = trace.level("off", times)
    requested = np.where(off == 1, -1, sel)
    for index in range(1, times.size):
        when, before, now = times[index], requested[index - 1], requested[index]
        if now == before or not 0 <= now <= 3:
            continue
        steps += 1
        # Same instant counts as late: the post-divider must already run.
        if now >= 1 and trace.level(f"pden{now - 1}", when - 1e-15) != 1:
            found.append(f"d{2 ** now} selected at {when * 1e6:.3f} us with pden{now - 1} low")
        if when > exempt and trace.level("lock", when) != 1:
            found.append(f"{CLOCK_INPUTS[now]} selected at {when * 1e6:.3f} us without lock")
    for index in range(4):
        for when in trace.rises(f"ack{index}", max(exempt, release_time())):
            if trace.level("lock", when) != 1:
                found.append(f"{CLOCK_INPUTS[index]} acknowledged at {when * 1e6:.3f} us without lock")
    for bit in range(3):
        for when in trace.falls(f"pden{bit}", release_time()):
            steps += 1
            high = [name for name in (f"enable{bit + 1}", f"ack{bit + 1}") if trace.level(name, when) != 0]
            if high:
                found.append(f"pden{bit} fell at {when * 1e6:.3f} us with {' and '.join(high)} high")
    for when in trace.falls("en_osc", release_time()):
        steps += 1
        high = [name for name in ENABLE[:4] + ACK[:4] if trace.level(name, when) != 0]
        if trace.level("off", when) != 1 or high:
            found.append(f"en_osc fell at {when * 1e6:.3f} us with off {trace.level('off', when)}"
                         + (f" and {', '.join(high)} high" if high else ""))
    enables = np.array([trace.level(name, times) for name in ENABLE])
    both = (enables == 1).sum(axis=0) > 1
    if both.any():
        found.append(f"two enables high at {times[np.argmax(both)] * 1e6:.3f} us")
    return steps, found


def check_selected(trace, case, model, at_us=None, input=0):
    """The given input alone is acknowledged at the time (the end by default)."""
    when = trace.stop if at_us is None else at_us * 1e-6
    acks = [int(trace.level(name, when)) for name in ACK]
    expected = [int(bit == input) for bit in range(5)]
    return acks == expected, f"acknowledges {acks} at {when * 1e6:.2f} us, {CLOCK_INPUTS[input]} expected"


def check_deselected(trace, case, model, at_us=None, input=4):
    when = trace.stop if at_us is None else at_us * 1e-6
    request = trace.bus("sel", 3, when) == input and trace.level("off", when) == 0
    ack = trace.level(f"ack{input}", when)
    return not request and ack == 0, f"{CLOCK_INPUTS[input]} requested {int(request)}, ack {ack} at {when * 1e6:.2f} us"


def check_falls(trace, case, model, node="en_osc", after_us=0.0, within_us=1.0):
    if trace.level(node, after_us * 1e-6) != 1:
        return False, f"{node} was not high at {after_us} us"
    falls = trace.falls(node, after_us * 1e-6)
    if falls.size == 0:
        return False, f"{node} did not fall after {after_us} us"
    delay = falls[0] - after_us * 1e-6
    return delay <= within_us * 1e-6, f"{node} fell {delay * 1e6:.3f} us after {after_us} us (limit {within_us} us)"


# AMPLITUDE SEARCH

AMP_ADDRESS = 7
AMP_STEPS = 4
AMP_STEP = 15                # reference cycles a step
AMP_SETTLE = 5               # cycles of each step with settle_n low
AMP_BAND = 31                # coarse code of the search from reset
START_CYCLES = 100           # start wait, from the edge that leaves reset
SEARCH_WINDOW = 60           # the search's share of the start wait, cycles


def reaches(model, code):
    return model["swing"] * (1 + model["swing_step"] * code) >= model["trip"]


def smallest_code(model):
    """The smallest code whose swing reaches the trip, or 15 when none does."""
    return next((code for code in range(16) if reaches(model, code)), 15)


def search_trials(model):
    """The codes a binary search for the smallest reaching code tries, each with the bits below the one under trial
    set, and the code it ends on."""
    found, trials = 0, []
    for bit in (8, 4, 2, 1):
        trials.append(found | (bit - 1))
        if not reaches(model, trials[-1]):
            found |= bit
    return trials, found


def settle_pulses(trace, after=0.0):
    """Start and end times of each low pulse of settle_n after the time."""
    falls = trace.falls("settle_n", after)
    rises = trace.rises("settle_n", after)
    ends = [rises[rises > fall][0] if np.any(rises > fall) else np.nan for fall in falls]
    return falls, np.array(ends)


def amplitude_searches(trace):
    """The settle_n pulses grouped into searches: runs of pulses that start AMP_STEP periods apart. A fifth pulse in a
    run, when the search's last compare changed the code, is left to the search it ends."""
    falls, ends = settle_pulses(trace, release_time())
    searches, current = [], []
    for fall, end in zip(falls, ends):
        if current and abs((fall - current[-1][0]) / REFERENCE_PERIOD - AMP_STEP) < 0.5 and len(current) <= AMP_STEPS:
            current.append((fall, end))
        else:
            if current:
                searches.append(current)
            current = [(fall, end)]
    if current:
        searches.append(current)
    return [search for search in searches if len(search) >= AMP_STEPS]


def check_amp_search(trace, case, model, bands=(AMP_BAND,)):
    """Each amplitude search of the run, in order, at the given coarse codes: four steps AMP_STEP periods apart, each
    with settle_n low for AMP_SETTLE periods from its start, trying the codes of a binary search for the smallest code
    whose swing reaches the trip and ending on it, with the oscillator enabled throughout. The next search (band or
    tracking) starts its first probe on the last compare's edge, and the divider's restart follows within a period:
    at that edge when it was running, one edge later when it was held. A search from reset takes the last
    SEARCH_WINDOW cycles of the START_CYCLES wait, counted from the edge that leaves reset."""
    trials, found = search_trials(model)
    best = smallest_code(model)
    searches = amplitude_searches(trace)
    if len(searches) != len(bands):
        raise ValueError(f"{len(searches)} amplitude searches in the run, {len(bands)} expected")
    passed, figures = found == best, []
    references = trace.rises("ref_a")
    leave = references[references > release_time()][0]
    for search, band in zip(searches, bands):
        starts = np.array([fall for fall, _ in search[:AMP_STEPS]])
        widths = np.array([(end - fall) / REFERENCE_PERIOD for fall, end in search[:AMP_STEPS]])
        spacing = np.diff(starts) / REFERENCE_PERIOD
        tried = [int(trace.bus("amp", 4, start + LOGIC_EDGE)) for start in starts]
        end = starts[0] + AMP_STEPS * AMP_STEP * REFERENCE_PERIOD
        final = int(trace.bus("amp", 4, end + 2 * LOGIC_EDGE))
        coarse = [int(round(trace.code("coarse_code", start + 5 * LOGIC_EDGE))) for start in starts]
        changes = trace.change_times(["div_rst"])
        following = changes[changes > starts[0]]
        probe = (following[0] - end) / REFERENCE_PERIOD if following.size else np.nan
        enabled = trace.level("en_osc", np.linspace(starts[0] - LOGIC_EDGE, end, 64))
        ok = (np.all(np.abs(widths - AMP_SETTLE) < 0.1) and np.all(np.abs(spacing - AMP_STEP) < 0.1)
              and tried == trials and final == found and all(code == band for code in coarse)
              and np.all(enabled == 1) and -0.1 < probe < 1.1)
        figure = (f"steps at {starts[0] * 1e6:.3f} us every {spacing.mean():.2f} periods, settle_n low"
                  f" {widths.min():.2f} to {widths.max():.2f} periods, codes {tried} (expected {trials}), code {final}"
                  f" after (smallest reaching {best}), coarse {sorted(set(coarse))} (expected {band}), next probe"
                  f" {probe:.2f} periods after the last compare")
        if len(search) > AMP_STEPS:
            figure += ", a fifth pulse for the last compare's change"
            ok = ok and tried[-1] != final
        if search is searches[0] and case.get("start", "reset") == "reset":
            first, last = (starts[0] - leave) / REFERENCE_PERIOD, (end - leave) / REFERENCE_PERIOD
            ok = ok and abs(first - (START_CYCLES - SEARCH_WINDOW)) < 0.5 and abs(last - START_CYCLES) < 0.5
            figure += f"; from reset, cycles {first:.1f} to {last:.1f} of the {START_CYCLES}-cycle wait"
        passed &= bool(ok)
        figures.append(figure)
    return passed, "; ".join(figures)


def check_amp_fixed(trace, case, model):
    """amp and settle_n do not change while lock is asserted."""
    rises, falls = trace.rises("lock", release_time()), trace.falls("lock", release_time())
    if rises.size == 0:
        return False, "lock never asserted"
    changes, stretches = 0, 0
    times = trace.change_times(AMP + ["settle_n"])
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if later.size else trace.stop
        changes += int(np.count_nonzero((times > rise) & (times < end)))
        stretches += 1
    code = int(trace.bus("amp", 4, trace.stop))
    return changes == 0, f"{changes} changes of amp or settle_n in {stretches} stretches of lock, code {code} at the end"


def check_amp_held(trace, case, model, value=0, after_us=0.0):
    """From the time on, amp holds the value, settle_n stays high, and AMP reads the value with the override on when
    the case reads AMP."""
    after = after_us * 1e-6
    times = np.concatenate([[after], trace.change_times(AMP + ["settle_n"])])
    times = times[times >= after]
    codes = trace.bus("amp", 4, times)
    low = int(np.count_nonzero(trace.level("settle_n", times) != 1))
    passed = bool(np.all(codes == value)) and low == 0
    figure = f"codes {sorted(set(codes.tolist()))} after {after_us} us (override {value}), settle_n low at {low} changes"
    if case.get("read") == AMP_ADDRESS:
        read = int(trace.bus("rdata", 8, trace.stop))
        passed &= read == 0x10 | value
        figure += f", AMP reads 0x{read:02x}"
    return passed, figure


# PROPORTIONAL PATH

GEAR_ADDRESS = 1
TRACK_ADDRESS = 5
ACQUISITION_PAIRS = 0b1111
TRACKING_PAIRS = {0b0001: 1, 0b0011: 2}
SLEW_RUN = 12                # agreeing decisions that start the slew term
SLEW_HOLDOFF = 64            # edges from the end of a slew before the next may start


def cycle_readings(trace, after=0.0, before=None):
    """Every reference edge after release and the time: the decision the logic takes on it, and the enabled pairs,
    bank code, gear and register reading it sets for the period that follows, read half a period later."""
    end = trace.stop if before is None else before
    edges = trace.rises("ref_a", max(after, release_time()))
    edges = edges[edges + REFERENCE_PERIOD / 2 < end]
    middle = edges + REFERENCE_PERIOD / 2
    return {"edge": edges, "early": trace.level("early", edges), "pairs": trace.bus("prop_en", 4, middle),
            "track": trace.code("track_code", middle), "gear": trace.level("status3", middle),
            "integral": trace.bus("rdata", 8, middle)}


def tracking_pairs(values):
    """Mean enabled pairs of prop_en readings and the number of readings that are not one or two pairs from bit 0."""
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError("no prop_en reading")
    counts = np.array([TRACKING_PAIRS.get(int(value), 0) for value in values])
    return counts.mean(), int(np.count_nonzero(counts == 0))


def check_step_settings(trace, case, model, settle_periods=3):
    """After each GEAR write of the case, the tracking gear's mean of enabled pairs up to the next write is
    (13 + GEAR[1:0]) / 8. A first-order modulator keeps the mean of N periods within 1/N of its rate, so that is
    the tolerance. prop_en must hold one or two pairs at every reading and every change."""
    writes = sorted((event["at_us"] * 1e-6, event["write"][1]) for event in case.get("events", [])
                    if "write" in event and event["write"][0] == GEAR_ADDRESS)
    if not writes:
        raise ValueError("the case writes no GEAR setting")
    ends = [when for when, _ in writes[1:]] + [trace.stop]
    passed, figures = True, []
    for (when, value), end in zip(writes, ends):
        start = when + (settle_periods + 1) * REFERENCE_PERIOD
        cycles = cycle_readings(trace, start, end)
        count = cycles["edge"].size
        if count < 16:
            raise ValueError(f"only {count} reference periods after the GEAR write at {when * 1e6:.2f} us")
        mean, wrong = tracking_pairs(cycles["pairs"])
        changes = trace.change_times(PROP_EN)
        changes = changes[(changes > start) & (changes < end)]
        wrong += tracking_pairs(trace.bus("prop_en", 4, changes))[1] if changes.size else 0
        acquiring = int(np.count_nonzero(cycles["gear"] != 0))
        expected = (13 + (value & 3)) / 8
        ok = abs(mean - expected) < 1 / count and wrong == 0 and acquiring == 0
        passed &= ok
        figures.append(f"setting {value & 3}: {mean:.4f} pairs over {count} periods ({expected:.4f} +/- {1 / count:.4f}),"
                       f" {wrong} readings not 1 or 2 pairs" + (f", {acquiring} periods not in tracking" if acquiring else ""))
    return bool(passed), "; ".join(figures)


def gear_value(case, running_from):
    """The GEAR value the case runs with: its last GEAR write, or the reset value. A write that reaches the logic
    after the filter has started to run would change the rule inside the run, so it is refused."""
    writes = sorted((event["at_us"] * 1e-6, event["write"][1]) for event in case.get("events", [])
                    if "write" in event and event["write"][0] == GEAR_ADDRESS)
    if writes and writes[-1][0] + 2 * REFERENCE_PERIOD >= running_from:
        raise ValueError(f"GEAR written at {writes[-1][0] * 1e6:.2f} us, after the filter started to run")
    return writes[-1][1] if writes else linear_loop.gear_reset()


def slew_readings(cycles):
    """Per period: the bank code less the integrator's whole units, the run of agreeing decisions that the logic
    counts, and whether the period opens a stretch in which the filter runs (a pair enabled). The pairs are
    enabled from the edge at which the filter starts to run, and the decision on that edge is not counted."""
    early, pairs, integral = cycles["early"], cycles["pairs"], cycles["integral"]
    if np.any(early < 0) or np.any(pairs < 0) or np.any(integral < 0):
        raise ValueError("unknown decision, prop_en or rdata level")
    track = np.round(cycles["track"]).astype(int)
    if np.any(np.abs(cycles["track"] - track) > 0.1):
        raise ValueError("a bank code between whole units")
    running = pairs != 0
    opens = running & ~np.concatenate([[False], running[:-1]])
    run = np.zeros(early.size, int)
    for index in range(1, early.size):
        if running[index] and not opens[index]:
            agrees = run[index - 1] > 0 and early[index] == early[index - 1]
            run[index] = run[index - 1] + 1 if agrees else 1
    return track - integral, run, opens


def slew_rule(early, run, opens, acquiring, units):
    """The slew offset the logic should add in each period, and the periods in which a run of SLEW_RUN or more
    agreeing decisions is kept off by the hold-off. The hold-off counts reference edges from the decision that
    ended the last episode and starts afresh with every stretch."""
    expected, held_off = np.zeros(early.size, int), np.zeros(early.size, bool)
    ended, slewing = None, False
    for index in range(early.size):
        if opens[index] or run[index] == 0:
            ended, slewing = None, False
            continue
        wanted = acquiring[index] and run[index] >= SLEW_RUN
        free = ended is None or index - ended >= SLEW_HOLDOFF
        held_off[index] = wanted and not free
        if slewing and not (wanted and free):
            ended = index
        slewing = wanted and free
        if slewing:
            expected[index] = units if early[index] == 1 else -units
    return expected, held_off


def check_slew(trace, case, model):
    """In the acquisition gear the bank code carries GEAR[7:6] * 4 units in the decisions' direction (early adds
    units) from the twelfth agreeing decision of a run up to the first decision that disagrees. Within SLEW_HOLDOFF
    edges of the decision that ended the last episode no slew starts, and a run that is still going when the
    hold-off ends slews from there. It never holds in the tracking gear. The integrator's whole units are read on
    rdata, so the case reads TRACK between writes, and the bank code is that plus the fraction modulator's bit
    (0 or 1) plus the offset."""
    if case.get("read") != TRACK_ADDRESS:
        raise ValueError(f"the case must read TRACK (address {TRACK_ADDRESS}) between writes")
    cycles = cycle_readings(trace)
    running = cycles["pairs"] > 0
    if not running.any():
        raise ValueError("the filter never ran")
    value = gear_value(case, cycles["edge"][np.argmax(running)])
    units = 4 * (value >> 6)
    if units == 0:
        raise ValueError(f"GEAR 0x{value:02x} turns the slew term off")
    difference, run, opens = slew_readings(cycles)
    early, acquiring = cycles["early"], cycles["pairs"] == ACQUISITION_PAIRS
    expected, held_off = slew_rule(early, run, opens, acquiring, units)
    fraction = difference - expected
    wrong = int(np.count_nonzero(running & ((fraction < 0) | (fraction > 1))))

    # Episodes as read: the offset is the difference less the modulator's bit
    offset = np.where(running, units * np.round((difference - 0.5) / units).astype(int), 0)
    on = np.nonzero(running & ~opens & (offset != 0) & (np.concatenate([[0], offset[:-1]]) == 0))[0]
    off = np.nonzero(running & ~opens & (offset == 0) & (np.concatenate([[0], offset[:-1]]) != 0))[0]
    if on.size == 0:
        return False, f"the slew term never came on (GEAR 0x{value:02x}, {units} units)"
    stretch = np.cumsum(opens)
    waits = []
    for start in on:
        before = off[(off < start) & (stretch[off] == stretch[start])]
        if before.size:
            waits.append(int(start - before[-1]))
    inside = sum(wait < SLEW_HOLDOFF for wait in waits)
    kept = int(np.count_nonzero(held_off & ~np.concatenate([[False], held_off[:-1]])))
    starts, ends = sorted(set(run[on].tolist())), sorted(set(run[off].tolist()))
    tracking = running & ~acquiring
    held = int(np.count_nonzero(tracking & (offset != 0)))
    chances = int(np.count_nonzero(tracking & (run >= SLEW_RUN)))
    wait = f"shortest wait {min(waits)} edges" if waits else "no second start in a stretch"
    passed = wrong == 0 and held == 0 and bool(np.all(np.abs(offset[on]) == units))
    return passed, (f"{on.size} slew episodes of {units} units (GEAR 0x{value:02x}), on at decision {starts} of a run"
                    f" and off at decision {ends}; {kept} runs of {SLEW_RUN} kept off by the hold-off, {inside} slews"
                    f" started inside it, {wait}; {wrong} periods differ from the rule; offset held in {held} of"
                    f" {int(tracking.sum())} tracking periods, {chances} of them after {SLEW_RUN} or more agreeing"
                    f" decisions")


def divided_errors(trace, model, after=0.0):
    """Each divided edge after the time and how far it comes early of the detector's threshold, which lies the
    detector's offset after the nearest reference edge."""
    divided, reference = trace.rises("fb", after), trace.rises("ref_a")
    if divided.size == 0 or reference.size < 2:
        raise ValueError("no divided or reference edges")
    right = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    nearest = np.where(np.abs(reference[right] - divided) < np.abs(reference[right - 1] - divided),
                       reference[right], reference[right - 1])
    return divided, nearest - divided + model["offset"]


def check_shift_phase(trace, case, model, before=32, after=16):
    """The shift from acquisition to tracking costs no phase: over the divided edges after the last shift, the
    phase moves by no more a period, and strays no further from the threshold, than over those before it."""
    shifts = trace.falls("status3", release_time())
    if shifts.size == 0:
        raise ValueError("the gear never shifted into tracking")
    edges, errors = divided_errors(trace, model, release_time())
    first = int(np.searchsorted(edges, shifts[-1]))
    if first < before + 1 or first + after > edges.size:
        raise ValueError(f"fewer than {before} divided edges before the shift or {after} after it")
    ahead, behind = errors[first - before:first], errors[first - 1:first + after]
    step_before, step_after = np.abs(np.diff(ahead)).max(), np.abs(np.diff(behind)).max()
    spread_before, spread_after = np.abs(ahead).max(), np.abs(behind[1:]).max()
    passed = step_after <= step_before and spread_after <= spread_before + step_before
    return passed, (f"shift at {shifts[-1] * 1e6:.3f} us: steps up to {step_after * 1e12:.2f} ps after, "
                    f"{step_before * 1e12:.2f} ps before; phase within {spread_after * 1e12:.2f} ps after, "
                    f"{spread_before * 1e12:.2f} ps before")


STATUS_NAMES = ("lol", "cal_fail", "ref_lost", "gear")
CHECKS = {
    "lock_within": check_lock_within, "lock_holds": check_lock_holds, "band": check_band,
    "track_inside": check_track_inside, "status_never": check_status_never, "status_set": check_status_set,
    "lock_never": check_lock_never, "lock_drops": check_lock_drops, "relock": check_relock,
    "band_step": check_band_step, "coarse_follows": check_coarse_follows, "fall_at_end": check_fall_at_end,
    "lock_clears": check_lock_clears_after_reference, "reference_released": check_reference_released,
    "status_clears": check_status_clears, "mode_order": check_mode_order, "selected": check_selected,
    "deselected": check_deselected, "falls": check_falls, "step_settings": check_step_settings,
    "slew": check_slew, "shift_phase": check_shift_phase, "amp_search": check_amp_search,
    "band_search_code": check_band_search_code,
    "amp_fixed": check_amp_fixed, "amp_held": check_amp_held,
}
READINGS = {"first_edge": read_first_edge}


def judge(trace, case, model):
    """Each check of the case as (name, passed, figure), passed None for a reading, and the readings by kind.
    A check or reading that cannot be made fails."""
    results, readings = [], {}
    for check in case["checks"]:
        kind = check["kind"]
        settings = {key: value for key, value in check.items() if key != "kind"}
        name = kind + "".join(f" {key}={value}" for key, value in settings.items())
        try:
            if kind in READINGS:
                value, figure = READINGS[kind](trace, case, model, **settings)
                readings[kind], passed = value, None
            else:
                passed, figure = CHECKS[kind](trace, case, model, **settings)
                passed = bool(passed)
        except (ValueError, IndexError, KeyError, TypeError) as failure:
            passed, figure = False, f"check could not be made: {failure}"
        results.append((name, passed, figure))
    return results, readings


# CASE RUNS

def align(case, model, place):
    """The divider preset that restart calibration would find, and the shift of the reference edges after the
    test load's restart that then puts the first divided edge START_PHASE early of the detector's threshold.
    A preset that is cycles off would bias every later tracking search of the case."""
    period = 1 / frequency(model, *start_codes(case, model))
    error, first, cpu = first_error(case, dict(model, preset=DIVIDER_PRESET), place)
    # One more preset step holds the first divided edge back by one oscillator cycle.
    preset = DIVIDER_PRESET + int(round(error / period))
    if not 0 <= preset <= 31:
        raise ValueError(f"{case['name']}: the first divided edge is {error * 1e9:.2f} ns early; no preset fits")
    error, first, spent = first_error(case, dict(model, preset=preset), place)
    return preset, START_PHASE - error, first, cpu + spent


def first_error(case, model, place):
    """A short run up to the first divided edge after the test load's restart: that edge's time early of the
    detector's threshold, and the index of the first reference edge after the restart."""
    stop = release_time() + 6 * REFERENCE_PERIOD
    short = dict(case, events=[])
    starts = reference_edges(short, stop + REFERENCE_PERIOD)
    _, cpu = run(deck(short, model, place, stop, starts), place, "align")
    trace = Trace.read(place, stop)
    restart = trace.falls("div_rst")
    if restart.size == 0:
        raise ValueError(f"{case['name']}: the test load never released the divider")
    divided = trace.rises("fb", restart[0])
    reference = trace.rises("ref_a", restart[0])
    if divided.size == 0 or reference.size == 0:
        raise ValueError(f"{case['name']}: no divided edge after the test load's restart")
    nearest = int(np.argmin(np.abs(reference - divided[0])))
    error = reference[nearest] - divided[0] + model["offset"]
    first = int(np.searchsorted(starts, restart[0]))
    return error, first, cpu


def run_case(case, nominal, place):
    model = model_of(case, nominal)
    stop = case["stop_us"] * 1e-6
    place.mkdir(parents=True, exist_ok=True)
    cpu, note = 0.0, ""
    shift, first = 0.0, None
    if case.get("start") == "test_load":
        model["preset"], shift, first, cpu = align(case, model, place / "align")
        if abs(shift) > OSCILLATOR_PERIOD:
            raise ValueError(f"{case['name']}: the first divided edge is still {shift * 1e12:.0f} ps off with preset"
                             f" {model['preset']}")
        note = f", test load with preset {model['preset']}, reference shifted {shift * 1e12:+.1f} ps"
    starts = reference_edges(case, stop, shift, first)
    _, spent = run(deck(case, model, place, stop, starts), place, case["name"])
    trace = Trace.read(place, stop)
    results, readings = judge(trace, case, model)
    return results, readings, cpu + spent, note


def reset_figure(place):
    import reset
    return reset.reset_unknowns(place)


def main():
    parser = argparse.ArgumentParser(description="Self-checking bench of pll_ctrl around the model.")
    parser.add_argument("--case", nargs="*", help="run only these cases")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LOGIC_WORKERS", "3")))
    parser.add_argument("--cases", default=str(CASES), help="case file")
    options = parser.parse_args()

    sources = sorted((common.ROOT / "rtl").glob("*.sv"))
    if not cosim.LIBRARY.exists() or any(source.stat().st_mtime > cosim.LIBRARY.stat().st_mtime for source in sources):
        print(f"logic: {cosim.LIBRARY} is missing or older than the RTL: make cosim", file=sys.stderr)
        return 1

    nominal, cases = load_cases(options.cases)
    if options.case:
        unknown = set(options.case) - {case["name"] for case in cases}
        if unknown:
            parser.error(f"unknown cases {sorted(unknown)}")
        cases = [case for case in cases if case["name"] in options.case]
    place = common.folder("logic")

    def one(case):
        try:
            return case, *run_case(case, nominal, place / case["name"]), None
        except (common.SimulationError, ValueError, OSError, ImportError, AttributeError) as failure:
            return case, [], {}, 0.0, "", failure

    with ThreadPoolExecutor(max_workers=max(1, min(options.workers, 3))) as pool:
        outcomes = list(pool.map(one, cases))

    failures, broken, total_cpu, first_edges = 0, [], 0.0, {}
    for case, results, readings, cpu, note, problem in outcomes:
        if any(check["kind"] == "first_edge" for check in case["checks"]):
            first_edges[case["name"]] = readings.get("first_edge")
        print(f"case {case['name']}: {case.get('about', '')} ({cpu:.1f} s CPU{note})")
        if problem is not None:
            print(f"  FAIL simulation: {problem}")
            broken.append(case["name"])
            continue
        for name, passed, figure in results:
            print(f"  {'READ' if passed is None else 'PASS' if passed else 'FAIL'} {name}: {figure}")
            failures += passed is False
        total_cpu += cpu
    common.report("failures", failures + len(broken))
    common.report("cases", len(outcomes) - len(broken))
    common.report("cpu_s", total_cpu)

    # Worst first edge, given only when every case that reads it did. A case file with no such case (the
    # temperature ramps) gives none.
    unread = False
    if first_edges:
        try:
            worst, worst_case = worst_distance(first_edges)
        except ValueError as failure:
            print(f"logic: restart_edge_ps not given: {failure}", file=sys.stderr)
            unread = True
        else:
            print(f"worst first edge in {worst_case} of {len(first_edges)} cases")
            common.report("restart_edge_ps", worst * 1e12)

    try:
        unknowns = reset_figure(place / "reset")
    except (ImportError, AttributeError, OSError, RuntimeError, subprocess.SubprocessError) as failure:
        print(f"logic: the reset test could not run: {failure}", file=sys.stderr)
        return 1
    common.report("reset_unknowns", unknowns)
    if broken:
        print(f"logic: simulation failed in {', '.join(broken)}", file=sys.stderr)
    return 1 if broken or unread else 0


if __name__ == "__main__":
    sys.exit(main())
