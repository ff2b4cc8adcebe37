#!/usr/bin/env python3
import argparse
import ctypes
import ctypes.util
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
import budget  # noqa: E402
import common  # noqa: E402
import cosim  # noqa: E402
import linear_loop  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402
import threshold  # noqa: E402
from threshold import decision_threshold, phase_errors  # noqa: E402,F401

BEHAVIOURAL = common.ROOT / "model"
BLOCKS = ("oscillator", "divider", "detector", "refbuf", "window")
MODEL_FILES = {"oscillator": "osc_behav.sp", "divider": "div_behav.sp", "detector": "bbpd_behav.sp",
               "refbuf": "refbuf_behav.sp", "window": "propwin_model.sp"}
CELLS = {"oscillator": ("coil", "vco", "bias", "outbuf", "postdiv", "outmux"), "divider": ("div2",), "detector": ("bbpd",),
         "refbuf": ("refbuf",), "window": ("propwin",)}

REFERENCE_PERIOD = threshold.REFERENCE_PERIOD
REFERENCE_EDGE = 200e-12
OSCILLATOR_PERIOD = REFERENCE_PERIOD / 32
FIRST_EDGE = 1e-9            # the edge that loads the test values, with rst_n low
RELEASE_EDGE = 4e-9          # the edge after rst_n rises, at which the divider restart is released
FIRST_DIVIDED = 2            # reference edge met by the first divided edge after the restart
TAIL = 6e-9                  # run on past the last reference edge, so that a divided edge up to half a period late is seen
TARGET = 3.2e9
DIVIDER_PRESET = 28
PHASE_LIMIT = 10e-12
ANALOG_EDGE = 30e-12         # bridged edges into transistors on VDDA
LOGIC_EDGE = 100e-12         # bridged logic outputs on VDDD
PROP_CENTRE = 4
FRACTION_BITS = 12           # of the integrator

# Settling run
SETTLE_STEP = 49.99e-12      # largest step between the fine windows, off the PWL corners' grid (threshold.pwl)
SETTLE_FINE = (2e-12, 0.0, 0.5e-9)   # breakpoint spacing, and the window from ref_in's edge on
LOCK_CYCLES = 40             # lock before the step
STEP_CYCLES = 200            # after the step
PHASE_STEP = 30e-12          # reference edges come this much later from the step on

# Ten-cycle run
OSC_STEP = threshold.STEP    # about fifty trapezoidal steps a cycle, in the fit and the whole deck
FIT_WORKERS = 2
CHECK_CYCLES = 10
CHECK_PHASE = 15e-12         # divided edge early of the detector's threshold at the start
# With the output buffer on its filtered rail the short probe read 1.8 MHz (ten units) off the warm-up's own
# frequency at ss_hot, so the window is wider than that.
WINDOW = 16                  # tracking units drawn one by one either side of the start code
KICK_START = 20e-12          # start of the tank's kick
TWIN_AHEAD = 1e-9            # the twin's decision into propwin freezes this long before the first divided edge
# Warm-up of the ten-cycle run: the loop released with its bank outputs latched, a reset that loads the start code
# read from the warm-up, and the release of the run itself.
WARMUP_EDGES = (FIRST_EDGE, RELEASE_EDGE, 14e-9, 24e-9, 34e-9, 37e-9, 39.5e-9)
WARMUP_RESET = (2.5e-9, 36.2e-9, 38e-9)  # rst_n rises, falls and rises again
WARMUP_HOLD = (37.6e-9,)                 # the latches open
# The release edge stays high past the first divided edge after it, and falls before the next. The logic samples its
# count of divided edges on the falling reference edge, and a reference period holding two of them reads as a cycle
# slip, which drops lock. The divider is still held when the release edge rises, and the preset keeps fb low, so
# the detector's decision there is late, and its retiming on the falling edge puts the late decision into the
# proportional window of the period before the loop's first divided edge.
RELEASE_HIGH = 7e-9
WHOLE_PRESET = 4             # fb low, the first divided edge five clock periods after the release
WARMUP_END = 36e-9           # end of the window in which the deck's own frequency is read
WARMUP_WINDOW = 10e-9
PROBE_WINDOW = (8e-9, 14e-9)  # the first reading of the deck's own frequency, which centres the window
PREDICT_AFTER = 8e-9         # the divided edge after the release is read this long after it, or later
PREDICT_LATEST = 24e-9
WHOLE_TAIL = 1e-9            # past the last reference edge, for its divided edge
# The loop's reference edges stay high for the longest duty cycle allowed, which retimes the decision latest
# and so leaves it least time before the proportional window opens.
LOOP_DUTY = 0.55
MERGE_CHECK_NS = 12.0
MERGE_SETTLE_NS = 4.0

TRACK = [f"track{i}" for i in range(256)]
PROP = [f"prop{i}" for i in range(8)]
PROP_EN = [f"prop_en{i}" for i in range(4)]
COARSE = [f"coarse{i}" for i in range(5)]
DIV_PRE = [f"div_pre{i}" for i in range(5)]

# Timed nets between the slots: driver, receivers and the supply of their levels.
NETS = {"ref_a": ("refbuf", ("detector",), "vdd"), "ref_d": ("refbuf", ("logic",), "vddd"),
        "clk_fb": ("oscillator", ("divider",), "vdd"), "fb": ("divider", ("detector", "logic", "window"), "vdd"),
        "fbb": ("divider", ("detector",), "vdd"), "early": ("detector", ("logic", "window"), "vdd"),
        "q4": ("divider", ("window",), "vdd"),
        "div_rst": ("logic", ("divider",), "vddd"), **{name: ("logic", ("divider",), "vddd") for name in DIV_PRE},
        **{name: ("logic", ("window",), "vddd") for name in PROP_EN},
        **{name: ("window", ("oscillator",), "vdd") for name in PROP}}

# Wire load estimates, the same as in pll_top, placed wherever the net is analog
WIRE_LOADS = {"clk_fb": 8e-15, "fb": 6e-15, "fbb": 6e-15, "ref_a": 10e-15, "ref_d": 30e-15, "early": 20e-15,
              "q4": 4e-15, **{name: 20e-15 for name in PROP_EN}, **{name: 6e-15 for name in PROP}}


# MEASUREMENTS

def levels_at(change_times, levels, instants):
    """The level in force at each instant, from the times at which it changed."""
    change_times, levels = np.asarray(change_times, float), np.asarray(levels)
    instants = np.asarray(instants, float)
    if change_times.ndim != 1 or change_times.shape != levels.shape or change_times.size == 0:
        raise ValueError("change times and levels must be one-dimensional arrays of one nonzero length")
    if not np.all(np.isfinite(change_times)) or np.any(np.diff(change_times) < 0):
        raise ValueError("change times must be finite and must not fall")
    index = np.searchsorted(change_times, instants, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an instant comes before the first known level")
    return levels[index]


def hold_cycles(errors, locked, limit=PHASE_LIMIT):
    """Cycles at the end of the run with lock asserted and |error| <= limit, counted back from the end."""
    errors = np.asarray(errors, float)
    locked = np.asarray(locked)
    if errors.ndim != 1 or errors.shape != locked.shape or errors.size == 0:
        raise ValueError("errors and locked must be one-dimensional arrays of one nonzero length")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    good = locked.astype(bool) & (np.abs(errors) <= limit)
    failed = np.nonzero(~good)[0]
    return int(errors.size if failed.size == 0 else errors.size - 1 - failed[-1])


def settling_cycles(errors, limit=PHASE_LIMIT):
    """Cycles until the error enters the limit for good: one past the last cycle outside it."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite one-dimensional array")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return int(0 if outside.size == 0 else outside[-1] + 1)


def overshoot(errors):
    """Largest error past zero on the side away from the first error, zero if it never crosses."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise ValueError("errors must be a finite one-dimensional array that starts off zero")
    return float(max(0.0, -np.min(errors * np.sign(errors[0]))))


def read_events(text):
    """Change times and levels (1, 0, or -1 for unknown) of one digital node, from ngspice's eprint."""
    rows = re.findall(rf"(?m)^\s*({common.NUMBER})\s+([01Uu])[a-z]\s*$", text)
    if not rows:
        raise ValueError("no events in the eprint listing")
    times = np.array([float(time) for time, _ in rows])
    levels = np.array([{"0": 0, "1": 1}.get(level, -1) for _, level in rows])
    return times, levels


def divided_counts(clock_edges, divided_edges):
    """Clock edges in each divided period, from one divided edge up to the next."""
    clock_edges = threshold.edge_times(clock_edges, "clock")
    divided_edges = threshold.edge_times(divided_edges, "divided clock")
    if divided_edges.size < 2:
        raise ValueError("a count needs two divided edges")
    return np.diff(np.searchsorted(clock_edges, divided_edges))


def count_errors(clock_edges, divided_edges, reference_edges, periods, expected=32, period=REFERENCE_PERIOD):
    """Periods, less those from one reference edge to the next with exactly one divided edge within half a period of
    each and exactly expected clock edges between the two divided edges. A missing or extra edge is an error."""
    clock_edges = np.asarray(clock_edges, float)
    divided_edges = np.asarray(divided_edges, float)
    reference_edges = threshold.edge_times(reference_edges, "reference")
    for name, edges in (("clock", clock_edges), ("divided clock", divided_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name}: edge times must be finite and rising")
    if reference_edges.size < periods + 1:
        raise ValueError(f"{reference_edges.size} reference edges for {periods} periods")
    good = 0
    for index in range(periods):
        ends = []
        for edge in reference_edges[index:index + 2]:
            near = divided_edges[np.abs(divided_edges - edge) < period / 2]
            ends.append(near[0] if near.size == 1 else None)
        if None in ends:
            continue
        count = np.searchsorted(clock_edges, ends[1]) - np.searchsorted(clock_edges, ends[0])
        good += int(count == expected)
    return periods - good


def period_step(divided_edges, first, sign):
    """Change of the divided period from the last one before the first correction to the mean of those after it,
    times sign (+1 when the loop starts with the divided clock early, so a longer period is toward the threshold).
    The first correction applies from divided edge first on."""
    divided_edges = threshold.edge_times(divided_edges, "divided clock")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    if not 1 <= first <= divided_edges.size - 2:
        raise ValueError(f"{divided_edges.size} divided edges leave no period on both sides of edge {first}")
    periods = np.diff(divided_edges)
    return sign * (np.mean(periods[first:]) - periods[first - 1])


def step_against_twin(divided_edges, twin_edges, sign):
    """Mean change of the divided periods from the twin's, on the same edges from the first divided edge of the loop
    on, times sign. The twin's proportional window keeps the late decision of the period before the first
    correction, so its periods continue that state, and drift that both runs share cancels."""
    divided_edges = threshold.edge_times(divided_edges, "divided clock")
    twin_edges = threshold.edge_times(twin_edges, "twin's divided clock")
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    if divided_edges.shape != twin_edges.shape or divided_edges.size < 2:
        raise ValueError(f"{divided_edges.size} divided edges against the twin's {twin_edges.size}")
    return sign * float(np.mean(np.diff(divided_edges) - np.diff(twin_edges)))


def rising_edges(times, levels):
    """Times at which a digital node becomes 1."""
    times, levels = np.asarray(times, float), np.asarray(levels)
    rise = (levels[1:] == 1) & (levels[:-1] != 1)
    return times[1:][rise]


# STIMULUS

def reference_edges(count, steps=()):
    """Rising reference edges: the load edge, a short cycle, then every reference period from the release edge.
    Each (edge, shift) in steps delays that edge and every later one by shift."""
    edges = np.array([FIRST_EDGE] + [RELEASE_EDGE + k * REFERENCE_PERIOD for k in range(count - 1)])
    for first, shift in steps:
        edges[first:] += shift
    return edges


def reference_points(edges, highs=None):
    """Corners of the reference: 200 ps edges, each pulse high for its time in highs, or by default for half a
    period, the first for half the short cycle, so that a phase step moves no earlier corner."""
    if highs is None:
        highs = [(RELEASE_EDGE - FIRST_EDGE) / 2] + [REFERENCE_PERIOD / 2] * (len(edges) - 1)
    if len(highs) != len(edges):
        raise ValueError(f"{len(highs)} high times for {len(edges)} reference edges")
    points = [(0.0, 0.0)]
    for start, high_time in zip(edges, highs):
        for edge, low, high in ((start, 0, 1), (start + high_time, 1, 0)):
            points += [(edge, low), (edge + REFERENCE_EDGE / 2, 0.5), (edge + REFERENCE_EDGE, high)]
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("reference pulses overlap")
    return points


def reference_source(edges, highs=None, spare=0):
    """The reference through 50 ohm, as a PWL with a corner at every edge's midpoint (reference_points()). With
    spare, that many sources in series (vlate0 and on) stand at zero for pulses that a paused run adds with alter,
    one pulse each, since ngspice garbles an alter command of more than about a thousand characters."""
    ends = [f"late{index}" for index in range(spare)] + ["vss"]
    return (f"vreference reference_source {ends[0]} pwl({threshold.pwl(reference_points(edges, highs))})\n"
            + "".join(f"vlate{index} late{index} {ends[index + 1]} 0\n" for index in range(spare))
            + "rreference reference_source ref_in 50\n")


def short_highs(edges):
    """High times of half a period, or of half the gap to the next edge where that is shorter."""
    gaps = np.append(np.diff(edges), REFERENCE_PERIOD)
    return list(np.minimum(REFERENCE_PERIOD / 2, gaps / 2))


def toggles(times, high, ramp=100e-12, start=0.0):
    """PWL corners (time, level) of a line that starts at start (0 or high) and toggles at each time, high at the
    given level; a time at infinity is left out."""
    points, level = [(0.0, start)], start
    for time in times:
        if not math.isfinite(time):
            break
        points += [(time, level), (time + ramp, high - level)]
        level = high - level
    if np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("toggle times must rise by more than the ramp")
    return points


def pwl_text(points, supply):
    """PWL corners on the 10 fs grid of threshold.pwl, with levels as shares of a supply parameter."""
    return " ".join(f"{int(round(time * 1e14))}e-14 {{{level:g}*{supply}}}" for time, level in points)


def pwl_values(points, supply):
    """The same corners with levels as numbers, as ngspice's alter takes them."""
    return " ".join(f"{int(round(time * 1e14))}e-14 {level * supply:.6g}" for time, level in points)


def release_time():
    return (FIRST_EDGE + RELEASE_EDGE) / 2


# MERGED OSCILLATOR

def write_merged(place, model):
    """The vco cell with the units outside the window merged, which a deck with a window of drawn units includes,
    in its run folder."""
    if "window" in model:
        Path(place).mkdir(parents=True, exist_ok=True)
        (Path(place) / "vco_merged.sp").write_text(oscillator.windowed_vco(oscillator.vco_text(), *model["window"]))


def static_lines(state, window):
    """{logic output: level} of the lines tied in the merged deck that the logic must hold: the coarse code and the
    units on either side of the window."""
    low, high = window
    lines = {name: state["coarse"] >> bit & 1 for bit, name in enumerate(COARSE)}
    lines.update({TRACK[index]: int(index < low) for index in (low - 1, high) if 0 <= index < len(TRACK)})
    return lines


def window(track):
    low = int(np.clip(track - WINDOW, 0, len(TRACK)))
    return low, int(np.clip(track + WINDOW, 0, len(TRACK)))


# DECK



class Wiring:
    """Node names of the timed nets, with a bridge wherever a digital port meets an analog one."""

    def __init__(self, blocks):
        self.digital = {block: kind != "transistor" for block, kind in blocks.items()}
        self.digital["logic"] = True
        self.bridges = {}

    def analog(self, net):
        driver, receivers, _ = NETS[net]
        return not all(self.digital[block] for block in (driver,) + receivers)

    def driver(self, net):
        """The node that the driving block connects to."""
        driver, _, supply = NETS[net]
        if self.digital[driver] and self.analog(net):
            edge = LOGIC_EDGE if driver == "logic" else ANALOG_EDGE
            self.bridges[f"{net}_out"] = f"a{net}_out [d_{net}] [{net}] bridge_{supply}_out_{edge * 1e12:.0f}\n"
            return f"d_{net}"
        return net

    def receiver(self, net, block):
        """The node that a receiving block connects to."""
        driver, _, supply = NETS[net]
        if not (self.digital[block] and self.analog(net)):
            return net
        if not self.digital[driver]:
            self.bridges[f"{net}_in"] = f"a{net}_in [{net}] [d_{net}] bridge_{supply}_in\n"
        return f"d_{net}"

    def loads_and_models(self):
        text = "".join(f"cw_{net} {net} vss {load:.3g}\n" for net, load in WIRE_LOADS.items() if self.analog(net))
        for supply in ("vdd", "vddd"):
            text += (f".model bridge_{supply}_in adc_bridge in_low={{{supply}/2}} in_high={{{supply}/2}}"
                     " rise_delay=1p fall_delay=1p\n")
            for edge in (ANALOG_EDGE, LOGIC_EDGE):
                text += (f".model bridge_{supply}_out_{edge * 1e12:.0f} dac_bridge out_low=0 out_high={{{supply}}}"
                         f" out_undef={{{supply}/2}} input_load=1f t_rise={edge:.3e} t_fall={edge:.3e}\n")
        return text


def refbuf(kind, wiring):
    ref_a, ref_d = wiring.driver("ref_a"), wiring.driver("ref_d")
    cell = "refbuf_behav" if kind == "behavioural" else "refbuf"
    return f"xrefbuf ref_in {ref_a} {ref_d} vdda vddd vss {cell}\n"


def detector(kind, wiring):
    ports = " ".join(wiring.receiver(net, "detector") for net in ("ref_a", "fb", "fbb"))
    early = wiring.driver("early")
    cell = "bbpd_behav" if kind == "behavioural" else "bbpd"
    return f"xdetector {ports} {early} vdda vss {cell}\n"


def divider(kind, wiring, model):
    clock = wiring.receiver("clk_fb", "divider")
    restart = [wiring.receiver(net, "divider") for net in ["div_rst"] + DIV_PRE]
    fb, fbb, q4 = wiring.driver("fb"), wiring.driver("fbb"), wiring.driver("q4")
    if kind == "behavioural":
        return (f"xdivider {clock} {' '.join(restart)} {fb} {fbb} {q4} vdda vss div_behav"
                f" restart_delay={model['restart_delay']:.4e}\n")
    stages = []
    for index in range(5):
        out = (fb, fbb) if index == 4 else (q4, "div3b") if index == 3 else (f"div{index}", f"div{index}b")
        stages.append(f"xdiv{index} {clock} {restart[0]} {restart[1 + index]} {out[0]} {out[1]} vdda vss div2\n")
        clock = out[0]
    return "".join(stages)


def proportional_window(kind, wiring, hold):
    """propwin between the divider's last two stages, the detector's decision and the logic's prop_en, driving the
    proportional lines. With hold, a list of times, the decision reaches it through a latch that opens and closes at
    those times in turn (vdecision), which the twin of the ten-cycle run closes before its first reference edge."""
    early, latch = wiring.receiver("early", "window"), ""
    if hold is not None:
        analog = wiring.analog("early")
        source = "d_window_early" if analog else early
        level = f"pwl({pwl_text(toggles(hold, 1.0, 10e-12), 'vddd')})" if len(hold) else "0"
        latch = (f"vdecision decision_level vss {level}\nadecision [decision_level] [decision_open] bridge_vddd_in\n"
                 + (f"awindow_early_in [early] [d_window_early] bridge_vdd_in\n" if analog else ""))
        latch += f"ahold_window_early {source} decision_open NULL NULL h_window_early NULL hold_latch0\n"
        early = "h_window_early"
        if not wiring.digital["window"]:
            latch += f"awindow_early_out [h_window_early] [window_early] bridge_vdd_out_{ANALOG_EDGE * 1e12:.0f}\n"
            early = "window_early"
    ports = ([wiring.receiver("q4", "window"), wiring.receiver("fb", "window"), early]
             + [wiring.receiver(name, "window") for name in PROP_EN] + [wiring.driver(name) for name in PROP])
    if kind == "behavioural":
        return latch + f"xwindow {common.bus(ports)} propwin_model\n"
    return latch + f"xwindow {common.bus(ports)} vdda vss propwin\n"


def oscillator_lines(cell, clk_fb, controls):
    """The transistor oscillator with its bias, buffer and the stopped output path as load."""
    return ("xcoil ind_p ind_n ct vss coil\n"
            f"xvco ind_p ind_n ct outp outn vddd {common.bus(controls)}\n+ pbias vdda vss {cell}\n"
            "xbias vddd pbias nbias vdda vss bias\n"
            f"xoutbuf outp outn vddd {clk_fb} clk_hs nbias vdda vss outbuf\n"
            "cw_clk_hs clk_hs vss 20f\n"
            "* stopped post-dividers, and the multiplexer passing clk_hs into the output load\n"
            "xpostdiv clk_hs vss vss vss d2 d4 d8 vddd vss postdiv\n"
            "xoutmux clk_hs d2 d4 d8 ref_d vss vss vss vss rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux\n"
            "cload clk_out vss 50f\n"
            "* The tank starts from a 100 fC kick after the circuit's own operating point. An .ic on the tank\n"
            "* pinned the cross-coupled pair off balance, and the operating point then failed at ff_cold.\n"
            f"ikick ind_p ind_n pwl(0 0 {KICK_START:.3e} 0 {KICK_START + 10e-12:.3e} 2m {KICK_START + 50e-12:.3e} 2m"
            f" {KICK_START + 60e-12:.3e} 0)\n")


def oscillator_part(kind, wiring, model, controls):
    clk_fb = wiring.driver("clk_fb")
    if kind == "behavioural":
        # The behavioural oscillator sums its lines through resistors, so the proportional lines reach it at full
        # level through a bridge rather than loading propwin's outputs.
        lines = [wiring.receiver(name, "oscillator") for name in PROP]
        restore = (f"arestore [{common.bus(lines)}]\n+ [{common.bus('b_' + name for name in PROP)}]"
                   f" bridge_vdd_out_{ANALOG_EDGE * 1e12:.0f}\n")
        return restore + (f"xoscillator vddd {common.bus(COARSE + TRACK + ['b_' + name for name in PROP])}\n"
                          f"+ {clk_fb} clk_hs vdda vss osc_behav"
                          f" f0={model['f0']:.9e} ktrack={model['ktrack']:.6e} kprop={model['kprop']:.6e}"
                          f" preset={model['preset']}\n")
    return oscillator_lines("vco_merged" if "window" in model else "vco", clk_fb, controls)


ALTERABLE = [f"test_track{bit}" for bit in range(9)] + [f"test_fraction{bit}" for bit in range(FRACTION_BITS)]


def load_sources(state):
    """Sources for the test load's tracking code and fraction, which a paused run can alter (vtest_track0 and so
    on), bridged into the logic."""
    bits = cosim.test_load(state["coarse"], state["track"], state["fraction"], state["residue"], state["gear"],
                           state["lock"], state["div"])
    lines = [f"v{name} {name}_level vss {{vddd*{bits[name]}}}" for name in ALTERABLE]
    lines.append(f"atest [{common.bus(f'{name}_level' for name in ALTERABLE)}]\n+ [{common.bus(ALTERABLE)}] bridge_vddd_in")
    return "\n".join(lines) + "\n"


def load_level(state, name):
    """The level of a bank line under the test load: thermometer codes of the tracking and proportional units."""
    kind, index = re.fullmatch(r"(track|prop)(\d+)", name).groups()
    return int(int(index) < state[kind])


def logic(wiring, state, controls, hold=None, alterable=False):
    """The RTL through d_cosim, started by its test load. Its bank outputs are bridged to VDDD levels on the nodes
    in controls; the others, and the watched window edges, stay digital. With hold, a list of times, each bridged
    output passes a latch that starts closed on the test load's level, and opens and closes again at those times
    in turn. prop_en passes latches of its own on hold_enable_open, which open and close with the others. With
    alterable, the tracking code and fraction of the test load come from load_sources()."""
    connections = {"ref_d": wiring.receiver("ref_d", "logic"), "fb": wiring.receiver("fb", "logic"),
                   "rst_n": "d_rst_n", "early": wiring.receiver("early", "logic"), "lock": "lock",
                   "div_rst": wiring.driver("div_rst"), **{name: wiring.driver(name) for name in DIV_PRE}}
    connections.update(cosim.test_load(state["coarse"], state["track"], state["fraction"], state["residue"],
                                       state["gear"], state["lock"], state["div"]))
    # The test load starts in lock, where the amplitude code is fixed, and the bias here has no amplitude ports
    # yet, so amp and settle_n stay on digital nodes of their own and the detector's input is held low.
    connections["amp_high"] = "0"
    if hold is None:
        connections.update({name: wiring.driver(name) for name in PROP_EN})
    else:
        connections.update({name: f"d_{name}" for name in PROP_EN})
    if alterable:
        connections.update({name: name for name in ALTERABLE})
    connections.update({name: f"d_{name}" for name in controls})
    bridged = list(controls)
    source = "d_"
    latches = ""
    if hold is not None:
        source = "h_"
        # Verilator sees the reset only at the first reference edge, so the logic's outputs hold the test load
        # only from the release edge on. Until the latches first open, they give the bank the test load's levels.
        level = f"pwl({pwl_text(toggles(hold, 1.0, 10e-12), 'vddd')})" if len(hold) else "0"
        latches = (f"vhold hold_level vss {level}\nahold [hold_level] [hold_open] bridge_vddd_in\n"
                   + "".join(f"ahold_{name} d_{name} hold_open NULL NULL h_{name} NULL hold_latch{load_level(state, name)}\n"
                             for name in bridged)
                   + f"vhold_enable hold_enable_level vss {level}\n"
                   + "ahold_enable [hold_enable_level] [hold_enable_open] bridge_vddd_in\n")
        for name in PROP_EN:
            out = f"h_{name}" if wiring.analog(name) else name
            latches += f"ahold_{name} d_{name} hold_enable_open NULL NULL {out} NULL hold_latch0\n"
            if wiring.analog(name):
                latches += f"adrive_{name} [{out}] [{name}] logic_drive\n"
        latches += ("".join(f".model hold_latch{level} d_dlatch data_delay=1p enable_delay=1p set_delay=1p"
                            f" reset_delay=1p rise_delay=1p fall_delay=1p ic={level}\n" for level in (0, 1)))
    # dac_bridge fails to allocate with 200 or more ports, so the control lines go in groups.
    drives = "".join(f"adrive{start} [{common.bus(source + name for name in bridged[start:start + 32])}]\n"
                     f"+ [{common.bus(bridged[start:start + 32])}] logic_drive\n" for start in range(0, len(bridged), 32))
    return (latches + (load_sources(state) if alterable else "") + "areset [rst_n] [d_rst_n] bridge_vddd_in\n"
            "* Clock to output of the mapped logic\n"
            + cosim.instance("logic", connections, delay="400p")
            + drives
            + f".model logic_drive dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f"
            f" t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}\n")


def deck(blocks, state, model, edges, step, hold=None, nodeset="", fine=None, reset=None, alterable=False,
         control=True, highs=None, spare=0):
    """The closed loop with each block behavioural or transistors, driven by the given reference edges (pulses high
    for highs, see reference_points()) and stopped a little after the last one. The logic starts from its test
    load, and rst_n starts low and toggles at the times in reset (by default it rises between the first two edges).
    hold sets latches on the logic's bridged outputs (see logic()). With fine, a Fine window, step is the largest
    step only between the windows about the reference edges. Without control the deck ends before its control
    block, for a run that its caller drives. spare adds reference sources for a paused run (reference_source())."""
    stop = edges[-1] + TAIL
    wiring = Wiring(blocks)
    merged = blocks["oscillator"] == "transistor" and "window" in model
    controls = list(COARSE + TRACK)
    vco_nodes = list(COARSE + TRACK) + [wiring.receiver(name, "oscillator") for name in PROP]
    statics = ""
    if merged:
        # The coarse code and the merged units hold still for the whole run, so they are tied from time zero and
        # the oscillator starts in its own band.
        low, high = model["window"]
        controls = TRACK[low:high]
        for index in list(range(low)) + list(range(high, len(TRACK))):
            vco_nodes[len(COARSE) + index] = "static_on" if index < low else "static_off"
        for bit in range(len(COARSE)):
            vco_nodes[bit] = "static_on" if state["coarse"] >> bit & 1 else "static_off"
        statics = "vstatic_on static_on vss {vddd}\nvstatic_off static_off vss 0\n"
    parts = (refbuf(blocks["refbuf"], wiring) + detector(blocks["detector"], wiring)
             + divider(blocks["divider"], wiring, model)
             + proportional_window(blocks["window"], wiring, hold)
             + oscillator_part(blocks["oscillator"], wiring, model, vco_nodes))
    logic_part = logic(wiring, state, controls, hold, alterable)
    watched = ["lock"]
    if merged:
        # The logic's own lines for the tied ones are watched.
        watched += [f"logic_{name}" for name in static_lines(state, model["window"])]

    includes = "".join(f'.include "{BEHAVIOURAL / MODEL_FILES[block]}"\n' for block in BLOCKS if blocks[block] == "behavioural")
    transistors = [block for block in BLOCKS if blocks[block] == "transistor"]
    # By hand, only the cells in use are read, so a cell being edited elsewhere cannot stop the run.
    if transistors and common.under_signoff():
        includes += common.netlist()
    elif transistors:
        includes += "".join(f'.include "{common.cell_file(cell)}"\n' for block in transistors for cell in CELLS[block])
    if merged:
        includes += '.include "vco_merged.sp"\n'
    # Behavioural edges are exact events, so only transistors need short steps. An adc_bridge takes an
    # analog edge at the first time step past its threshold, so the step bounds its timing error.
    step = step if transistors else 1e-9
    grid = grid_source(edges, fine) if fine is not None and transistors else ""
    first = fine.spacing if grid else step
    analog = [net for net in ("ref_a", "fb", "early") if wiring.analog(net)]
    if blocks["oscillator"] == "transistor":
        analog.append("clk_fb")
    # ngspice refuses a transient that saves nothing.
    probes = " ".join(f"v({net})" for net in analog) or "v(rst_n)"
    events = "".join(f"eprint {net} > {net}.events\n" for net in ("ref_a", "fb") if net not in analog)
    events += "".join(f"eprint {net} > {net}.events\n" for net in watched)
    reset = (release_time(),) if reset is None else reset
    options = f".options gmin={oscillator.GMIN:g}\n" if blocks["oscillator"] == "transistor" else ""
    text = f"""russet-gear closed loop
{common.header()}{includes}
* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}
{statics}
* REFERENCE AND RESET
{reference_source(edges, highs, spare)}vreset rst_n vss pwl({pwl_text(toggles(reset, 1.0), 'vddd')})

* BLOCKS
{parts}
* LOGIC
{logic_part}
* BRIDGES
{''.join(wiring.bridges.values())}{wiring.loads_and_models()}{nodeset}{grid}{options}"""
    if not control:
        return text + ".end\n"
    return text + f"""
.control
save {probes}
tran {first:.3e} {stop:.6e} 0 {step:.3e}
rusage
write loop.raw {probes}
{events}.endc
.end
"""


class Fine:
    """A window of short steps about each reference edge: breakpoints every spacing from before ahead of the edge
    (at ref_in's start) to after it, where the detector has decided."""

    def __init__(self, spacing, before, after):
        if spacing <= 0 or before < 0 or after <= 0:
            raise ValueError("a fine window needs a positive spacing and length")
        self.spacing, self.before, self.after = spacing, before, after

    def marks(self, edges):
        """Breakpoint times on the 10 fs grid of threshold.pwl, in order; windows that meet are joined."""
        unit = 1e-14
        spacing = int(round(self.spacing / unit))
        found = []
        for edge in np.sort(np.asarray(edges, float)):
            start, stop = int(round((edge - self.before) / unit)), int(round((edge + self.after) / unit))
            start = max(start, found[-1] + spacing if found else spacing)
            found += range(start, stop + 1, spacing)
        return np.array(found) * unit


def grid_source(edges, fine):
    """A PWL source whose corners are the fine window's breakpoints. It drives only its own resistor."""
    marks = fine.marks(edges)
    points = [f"{int(round(moment * 1e14))}e-14 {index % 2}m" for index, moment in enumerate(marks)]
    lines = ["+ " + " ".join(points[start:start + 12]) for start in range(0, len(points), 12)]
    return "vgrid grid vss pwl(0 0\n" + "\n".join(lines) + ")\nrgrid grid vss 1meg\n"


# RUN

def detector_edges(place, net, analog, supply):
    """Rising edges at a detector input, interpolated on an analog net or exact on a digital one."""
    if analog:
        wave = common.read_raw(Path(place) / "loop.raw")
        return common.crossings(wave["time"], wave[f"v({net})"], supply / 2)
    return rising_edges(*read_events((Path(place) / f"{net}.events").read_text()))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Run:
    """A closed-loop run's record in its folder, and what it measured at each reference edge from the one (index
    first of edges) that the first divided edge of the loop meets."""

    def __init__(self, blocks, edges, place, name, first=FIRST_DIVIDED):
        place = Path(place)
        self.place, self.blocks, self.edges = place, blocks, edges
        wiring, self.vdd = Wiring(blocks), common.corner()["vdd"]
        reference = detector_edges(place, "ref_a", wiring.analog("ref_a"), self.vdd)
        self.divided = detector_edges(place, "fb", wiring.analog("fb"), self.vdd)
        self.reference = reference[reference > edges[first] - REFERENCE_PERIOD / 4]
        cycles = len(edges) - first
        if self.reference.size != cycles:
            raise ValueError(f"{name}: {self.reference.size} reference edges at the detector, {cycles} expected")
        self.errors = phase_errors(self.reference, self.divided)
        # Lock is sampled a quarter period before each reference edge, where the logic holds it steady.
        self.locked = levels_at(*read_events((place / "lock.events").read_text()),
                                self.reference - REFERENCE_PERIOD / 4) == 1
        self.wiring = wiring

    def decisions(self):
        """The detector's decision for each reference edge, from the analog early line."""
        wave = common.read_raw(self.place / "loop.raw")
        if "v(early)" not in wave:
            raise ValueError("early is not an analog node in this run")
        edges = self.reference[self.reference + 0.75 * REFERENCE_PERIOD < wave["time"][-1]]
        return threshold.decisions_at(wave["time"], wave["v(early)"], edges, self.vdd)

    def steady(self, node, level, after):
        """Raises unless a watched digital node holds level at every change after the given time."""
        times, levels = read_events((self.place / f"{node}.events").read_text())
        moved = (times > after) & (levels != level)
        if np.any(moved) or levels_at(times, levels, [after])[0] != level:
            raise ValueError(f"{node} left {level} at {times[moved][0] * 1e9 if np.any(moved) else after * 1e9:.3f} ns:"
                             " a line tied in the merged deck moved (the tracking code left the window of units"
                             " drawn one by one, or the coarse code changed)")


def simulated_run(blocks, state, model, edges, place, name, step, hold=None, nodeset="", fine=None):
    """One deck run by ngspice in its folder, read as a Run, with its CPU."""
    place = Path(place)
    for stale in list(place.glob("*.events")) + [place / "loop.raw"]:
        stale.unlink(missing_ok=True)
    write_merged(place, model)
    before = child_cpu()
    text = common.run(deck(blocks, state, model, edges, step, hold, nodeset, fine), place, name)
    run = Run(blocks, edges, place, name)
    run.cpu = child_cpu() - before
    run.analysis_cpu = common.cpu_seconds(text)
    run.span = edges[-1] + TAIL
    return run


def operating_point(text, place, model):
    """.nodeset lines from the operating point of a loop deck given without its control block.

    Under HSPICE compatibility the transient's own operating point of the transistor loop failed at ff_cold in gmin
    and source stepping, and ngspice then fell back on a pseudo-transient of 10 us, while the op command on the same
    deck converges by source stepping. The transient starts from that answer. With the extracted core and the whole
    output path the op itself failed at ff_cold while the first divider stage took its clock from the buffer, so a
    first op holds that clock at ground and seeds the second."""
    text = reset_held(text[:text.rindex(".end")])
    place = Path(place)
    write_merged(place, model)
    held = clock_held(text)
    nodeset = node_voltages(held, place, "op_held", {"op_clock_held"}) if held else ""
    found = node_voltages(text + nodeset, place, "op", set())
    return found + divider_ic(found)


# Dynamic nodes of each div2 stage. Out of reset on a clk_fb resting high they float, and at ff_cold the transient's
# own operating point then needed true gmin stepping and its steps took about seven times the Newton iterations.
# Set from the reset-held answer through the operating point and released at time zero, they start defined.
DIVIDER_DYNAMIC = ("x", "x1", "y", "y1", "y2", "y3", "y4", "s3")


def divider_ic(nodeset):
    """.ic lines for the transistor divider stages' dynamic nodes, from .nodeset lines, or "" without a stage."""
    found = re.findall(r"v\((xdiv\d\.(?:%s))\)=(\S+)" % "|".join(DIVIDER_DYNAMIC), nodeset)
    return "".join(".ic " + " ".join(f"v({node})={value}" for node, value in found[start:start + 8]) + "\n"
                   for start in range(0, len(found), 8))


def reset_held(text):
    """The deck with div_rst held high from a source in place of its bridge from the logic, or the deck unchanged
    without that bridge.

    The logic's reset holds div_rst high, but XSPICE's digital outputs read low in an operating point. With the
    reworked buffer clk_fb rests high at the operating point, and a first divider stage out of reset then sits in
    its evaluate phase with dynamic nodes that only gmin holds: at ff_cold the op failed gmin and source stepping
    and fell back on a pseudo-transient of 10 us."""
    held, count = re.subn(r"(?m)^adiv_rst_out \[d_div_rst\] \[div_rst\] \S+$", "vop_reset_held div_rst vss {vddd}", text)
    if count == 0 and re.search(r"(?m)^xdiv0 ", text):
        raise ValueError("the deck's transistor divider has no div_rst bridge for its operating point to hold")
    return held


def clock_held(text):
    """The deck with the first transistor divider stage clocked from a source at ground, or None without one."""
    held, count = re.subn(r"(?m)^(xdiv0 )\S+", r"\1op_clock_held", text)
    return held + "vop_clock_held op_clock_held vss 0\n" if count == 1 else None


def node_voltages(text, place, name, left_out):
    """.nodeset lines from the op of a deck given without its control block and .end."""
    (place / f"{name}.raw").unlink(missing_ok=True)
    common.run(text + f".control\nop\nwrite {name}.raw all\n.endc\n.end\n", place, name)
    voltages = [(node[2:-1], values[0]) for node, values in common.read_raw(place / f"{name}.raw").items()
                if re.fullmatch(r"v\([a-z0-9_.]+\)", node) and node != "v(vss)" and node[2:-1] not in left_out]
    if not voltages:
        raise ValueError("the loop deck's operating point holds no node voltage")
    return "".join(".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in voltages[start:start + 8]) + "\n"
                   for start in range(0, len(voltages), 8))


def placed_run(blocks, state, model, cycles, start_error, steps, place, name, step, fine=None):
    """A short run finds where the first divided edge falls; the run proper then delays the reference from that edge
    on so that the loop starts start_error from the mid-supply crossing (an error in the phase_errors sense)."""
    nodeset = ""
    if blocks["oscillator"] == "transistor":
        nodeset = operating_point(deck(blocks, state, model, reference_edges(FIRST_DIVIDED + 1), step, control=False),
                                  place, model)
    found = simulated_run(blocks, state, model, reference_edges(FIRST_DIVIDED + 1), place, f"{name}_find", step,
                          nodeset=nodeset, fine=fine)
    shift = start_error - found.errors[0]
    if abs(shift) > 0.4 * REFERENCE_PERIOD:
        raise ValueError(f"the first divided edge is {found.errors[0] * 1e9:.3f} ns from its reference edge;"
                         " set the divider preset")
    edges = reference_edges(FIRST_DIVIDED + cycles + 1, [(FIRST_DIVIDED, shift)] + list(steps))
    run = simulated_run(blocks, state, model, edges, place, name, step, nodeset=nodeset, fine=fine)
    run.cpu += found.cpu
    run.find_span, run.find_analysis_cpu = found.span, found.analysis_cpu
    return run


# CHARACTERISATION

def characterise(place, driver):
    """The oscillator's fit at the ten-cycle deck's step, then the detector's threshold (fb from the given driver,
    as threshold.detector_threshold takes it) and the divider's timing for the model. They run one after the
    other, so that each CPU figure is its own."""
    import fit as oscillator_fit
    import measure
    fitted = oscillator_fit.fit_band(place / "fit", OSC_STEP * 1e12, FIT_WORKERS)
    found = threshold.detector_threshold(place / "threshold", OSC_STEP, driver=driver)
    common.report("threshold_cpu_s", found["cpu_s"])
    before = child_cpu()
    found.update(measure.divider_timing(place / "model_divider"))
    common.report("divider_cpu_s", child_cpu() - before)
    return fitted, found


def report_fit(fitted, at_step):
    """The fit's codes and gains: continuous, or as the deck at the fit's step sees them."""
    track, f0, ktrack, kprop = ((fitted["step_track"], fitted["step_f0"], fitted["step_ktrack"], fitted["step_kprop"])
                                if at_step else (fitted["track"], fitted["f0"], fitted["ktrack"], fitted["kprop"]))
    for name, value in (("fit_coarse", fitted["coarse"]), ("fit_track", track), ("fit_f0_ghz", f0 / 1e9),
                        ("fit_ktrack_khz", ktrack / 1e3), ("fit_kprop_khz", kprop / 1e3),
                        ("fit_trapezoidal_khz", fitted["trapezoidal_hz"] / 1e3), ("fit_cpu_s", fitted["cpu_s"])):
        common.report(name, value)


def loaded_state(codes, fraction=0, div=DIVIDER_PRESET):
    return {"coarse": codes["coarse"], "track": codes["track"], "fraction": fraction, "residue": 0, "gear": 0, "lock": 1,
            "div": div}


# SETTLING RUN

SETTLING_BLOCKS = {"oscillator": "behavioural", "divider": "behavioural", "detector": "transistor",
                   "refbuf": "transistor", "window": "transistor"}


def settling_model(fitted):
    return {"f0": fitted["f0"], "ktrack": fitted["ktrack"], "kprop": fitted["kprop"], "preset": fitted["track"],
            "restart_delay": 0.5e-9}


def settling(place):
    """The settling run: behavioural oscillator and divider fitted at this corner, transistor reference buffer and
    detector, the logic through d_cosim, locked in the tracking gear before a 30 ps reference phase step."""
    import fit as oscillator_fit
    missing = model_ready()
    if missing is not None:
        raise ValueError(f"{missing} is missing, so the model's settling and agreement_pct are not run")
    # The run starts where the detector flips with the behavioural divider's edges, so that the loop is
    # locked well before the step.
    fitted, found = characterise(place, "bridge")
    report_fit(fitted, at_step=False)
    # The fit's code leaves up to half a unit of frequency, more than the tracking gear's windowed steps hold, so
    # the integrator starts with the fraction that puts the oscillator at 3.2 GHz.
    code, fraction, _ = start_code(fitted["track"], fitted["f0"], fitted["ktrack"])
    state, model = loaded_state(dict(fitted, track=code), fraction), settling_model(fitted)
    common.report("settle_start_threshold_ps", found["error_s"] * 1e12)
    cycles = LOCK_CYCLES + STEP_CYCLES
    steps = [(FIRST_DIVIDED + LOCK_CYCLES, PHASE_STEP)]
    run = placed_run(SETTLING_BLOCKS, state, model, cycles, found["error_s"], steps, place / "settle", "settle",
                     SETTLE_STEP, Fine(*SETTLE_FINE))
    decisions = run.decisions()[:cycles]
    if decisions.size != cycles:
        raise ValueError(f"{decisions.size} detector decisions read, {cycles} expected")
    errors, locked = run.errors[:cycles], run.locked[:cycles]
    np.savetxt(place / "settle_cycles.txt", np.column_stack([errors * 1e12, locked, decisions]), fmt="%.4f %d %d",
               header="edge phase error ps (positive: divided clock early), lock, detector decision")

    # The detector decides at its own threshold, not where the edges cross at mid-supply, so the phase error is
    # counted from the threshold that its decisions in this run show.
    level, overlap = decision_threshold(errors, decisions)
    relative = (errors - level)[LOCK_CYCLES:]
    held = locked[LOCK_CYCLES:]
    common.report("settle_threshold_ps", level * 1e12)
    common.report("settle_overlap_ps", overlap * 1e12)
    common.report("settle_lock_end_ps", (errors[LOCK_CYCLES - 1] - level) * 1e12)
    common.report("settle_start_ps", relative[0] * 1e12)
    common.report("settle_cycles", settling_cycles(relative))
    common.report("settle_overshoot_ps", overshoot(relative) * 1e12)
    common.report("settle_end_ps", relative[-1] * 1e12)
    common.report("settle_hold_cycles", hold_cycles(relative, held))
    if None in (run.analysis_cpu, run.find_analysis_cpu):
        raise ValueError("ngspice printed no analysis time for the settling run")
    common.report("settle_cpu_s", run.analysis_cpu + run.find_analysis_cpu)

    # The same fit gives the model oscillator, and its detector takes the threshold that this run's decisions show.
    run = {"state": state, "offset": -level, "restart_delay": found["restart_delay_s"],
           "stage_delay": found["stage_delay_s"], "tank": oscillator_fit.model_parameters(fitted)}
    model = placed_model_run(run, cycles, level, steps, place / "settle_model", "settle_model")
    model_level, _ = decision_threshold(model.errors[:model.decisions.size], model.decisions)
    model_relative = (model.errors - model_level)[LOCK_CYCLES:cycles]
    model_cycles = settling_cycles(model_relative)
    transistor_cycles = settling_cycles(relative)
    if transistor_cycles == 0:
        raise ValueError("the settling run never left 10 ps of the threshold, so no agreement can be read")
    common.report("model_threshold_ps", model_level * 1e12)
    common.report("model_start_ps", model_relative[0] * 1e12)
    common.report("model_settle_cycles", model_cycles)
    common.report("model_hold_cycles", hold_cycles(model_relative, model.locked[LOCK_CYCLES:cycles]))
    common.report("model_cpu_s", model.cpu)
    common.report("agreement_pct", abs(model_cycles - transistor_cycles) / transistor_cycles * 100)


# IN-PROCESS NGSPICE

class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("kind", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


COMMAND_LIMIT = 900             # characters; a 1,500-character alter took only its first part


class Spice:
    """ngspice loaded as a library, so that a transient paused in this process can be forked into its twin.

    A command runs in this thread and returns when it is done or the transient meets a stop condition. Any output
    line that common.ERROR flags raises. The library starts once a process."""

    library = None
    output = []
    exits = []

    def __init__(self, place, name):
        if Spice.library is None:
            Spice.start()
        self.place, self.name, self.first = Path(place), name, len(Spice.output)
        # The library reads no .spiceinit from SPICE_USERINIT_DIR, as the program does under sign-off. Without
        # num_threads=1 the session ran two OpenMP threads, and the forked twin then hung in libgomp.
        for line in common.SPICEINIT:
            self.command(line)

    @classmethod
    def start(cls):
        library = ctypes.CDLL(ctypes.util.find_library("ngspice") or "libngspice.so.0")
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
        # kept on the class, so that they outlive every call
        cls.callbacks = (printer(cls.printed), leaving(cls.left))
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        if library.ngSpice_Init(cls.callbacks[0], None, cls.callbacks[1], None, None, None, None) != 0:
            raise common.SimulationError("the ngspice library did not start")
        cls.library = library

    @staticmethod
    def printed(text, ident, data):
        line = text.decode(errors="replace")
        Spice.output.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    @staticmethod
    def left(status, unload, leave, ident, data):
        Spice.exits.append(status)
        return 0

    def command(self, text):
        if len(text) > COMMAND_LIMIT and not text.startswith("source "):
            raise ValueError(f"an ngspice command of {len(text)} characters would be garbled: {text[:40]}")
        start = len(Spice.output)
        Spice.library.ngSpice_Command(text.encode())
        found = [line.strip() for line in Spice.output[start:] if common.ERROR.search(line)]
        if found or Spice.exits:
            self.keep_log()
            raise common.SimulationError(f"ngspice {self.name}: {text.split()[0]}: "
                                         f"{'; '.join(found[:3]) or 'ngspice exited'}; see {self.place / self.name}.log")

    def vector(self, name):
        """A copy of a vector of the current plot."""
        pointer = Spice.library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.real or pointer.contents.length < 1:
            raise common.SimulationError(f"ngspice {self.name}: no vector {name}")
        info = pointer.contents
        return np.ctypeslib.as_array(info.real, (info.length,)).copy()

    def keep_log(self):
        (self.place / f"{self.name}.log").write_text("\n".join(Spice.output[self.first:]) + "\n")


def self_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# TEN-CYCLE RUN

WHOLE_BLOCKS = dict.fromkeys(BLOCKS, "transistor")


def clock_frequency(time, wave, level, start, stop):
    """Mean frequency of the rising crossings of level within [start, stop]."""
    edges = common.crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 9:
        raise ValueError(f"{edges.size} clock edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns, 9 at least needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def start_code(track, frequency, ktrack, target=TARGET, bits=FRACTION_BITS):
    """Tracking code and integrator fraction that put an oscillator running at frequency with track units on at the
    target, a unit moving it by ktrack. The code is rounded, since the first divided periods see only the code, and
    the fraction keeps what rounding up cannot carry. Returns the code, the fraction and the exact units."""
    if not (ktrack > 0 and frequency > 0 and math.isfinite(frequency)):
        raise ValueError("the frequency and the tracking gain must be positive")
    exact = track + (frequency - target) / ktrack
    code = int(round(exact))
    fraction = int(np.clip(round((exact - code) * (1 << bits)), 0, (1 << bits) - 1))
    return code, fraction, exact


def next_divided(divided, clock_edges, count=32):
    """The divided edge count clock periods after divided, at the mean clock period of the given clock edges."""
    clock_edges = threshold.edge_times(clock_edges, "clock")
    if clock_edges.size < 5:
        raise ValueError(f"{clock_edges.size} clock edges give no period")
    return divided + count * (clock_edges[-1] - clock_edges[0]) / (clock_edges.size - 1)


def with_previous(divided, near):
    """The divided edges nearest the reference edges, with the divided edge before the first of them put in front."""
    divided, near = np.asarray(divided, float), np.asarray(near, float)
    before = divided[divided < near[0] - REFERENCE_PERIOD / 2]
    if before.size == 0:
        raise ValueError("no divided edge before the first one of the loop")
    return np.concatenate([before[-1:], near])


def start_period_error(divided_edges, first, period=REFERENCE_PERIOD):
    """Mean of the divided periods before the one that starts at edge first (the first that a correction moves),
    less the reference period."""
    divided_edges = threshold.edge_times(divided_edges, "divided clock")
    if not 1 <= first < divided_edges.size:
        raise ValueError(f"{divided_edges.size} divided edges leave no period before edge {first}")
    periods = np.diff(divided_edges[:first + 1])
    if np.any(np.abs(periods - period) > period / 4):
        raise ValueError("a divided period before the first correction is a quarter period off the reference's")
    return float(np.mean(periods) - period)


def probe_frequency(state, model, place):
    """The deck's own frequency early in its warm-up (PROBE_WINDOW), with the window of drawn units at the given
    code, and the CPU."""
    place = Path(place)
    warmup = np.array(WARMUP_EDGES[:3])
    kwargs = dict(hold=(), highs=short_highs(warmup), control=False)
    before = child_cpu()
    nodeset = operating_point(deck(WHOLE_BLOCKS, state, model, warmup, OSC_STEP, **kwargs), place, model)
    text = deck(WHOLE_BLOCKS, state, model, warmup, OSC_STEP, nodeset=nodeset, **kwargs)
    (place / "probe.raw").unlink(missing_ok=True)
    common.run(text[:text.rindex(".end")] + f""".control
save v(clk_fb)
tran {OSC_STEP:.3e} {PROBE_WINDOW[1] + 0.5e-9:.6e} 0 {OSC_STEP:.3e}
rusage
write probe.raw v(clk_fb)
.endc
.end
""", place, "probe")
    wave = common.read_raw(place / "probe.raw")
    found = clock_frequency(wave["time"], wave["v(clk_fb)"], common.corner()["vdd"] / 2, *PROBE_WINDOW)
    return found, child_cpu() - before


def ten_cycle_session(state, model, ktrack, start_error, place):
    """The ten-cycle run and its twin, from one ngspice session forked at the twin's hold.

    The loop first runs a warm-up with its bank outputs latched on the test load, so that the oscillator keeps the
    given code while the divider runs, and the deck's own frequency there sets the start code and fraction. A
    reset then loads them, the latches open, and the next reference edge releases the divider. The divided edge 32
    clock periods after the last one read since the release is predicted, and the reference edges from then on are
    placed so that the loop starts start_error from the mid-supply crossing. The twin's decision into propwin is
    held from TWIN_AHEAD before the first of them, on the release edge's late decision. The logic runs on in both:
    its decisions stay early in both, so its outputs stay alike, while holding them would stop the integral
    modulator's carries of a whole unit. Returns the run, the twin, the start and the CPU."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    vdd, vddd = common.corner()["vdd"], common.corner()["vddd"]
    low, high = model["window"]
    warmup = np.array(WARMUP_EDGES)
    release = warmup[-1]
    highs = short_highs(warmup)[:-1] + [RELEASE_HIGH]
    kwargs = dict(hold=WARMUP_HOLD, reset=WARMUP_RESET, alterable=True, control=False, highs=highs, spare=CHECK_CYCLES + 1)
    before = self_cpu() + child_cpu()
    nodeset = operating_point(deck(WHOLE_BLOCKS, state, model, warmup, OSC_STEP, **kwargs), place, model)
    (place / "whole.sp").write_text(deck(WHOLE_BLOCKS, state, model, warmup, OSC_STEP, nodeset=nodeset, **kwargs))
    latest = release + PREDICT_LATEST + (CHECK_CYCLES + 2) * REFERENCE_PERIOD
    spice = Spice(place, "whole")
    probes = "v(ref_a) v(fb) v(early) v(clk_fb)"
    spice.command(f"source {place / 'whole.sp'}")
    spice.command(f"save {probes}")
    spice.command(f"stop when time > {WARMUP_END:.6e}")
    spice.command(f"tran {OSC_STEP:.3e} {latest:.6e} 0 {OSC_STEP:.3e}")

    # START CODE
    time, clock = spice.vector("time"), spice.vector("v(clk_fb)")
    deck_frequency = clock_frequency(time, clock, vdd / 2, WARMUP_END - WARMUP_WINDOW, WARMUP_END)
    code, fraction, exact = start_code(state["track"], deck_frequency, ktrack)
    # The code can move a unit either way in ten cycles, and the units next to the window are tied.
    if not low + 2 <= code <= high - 2:
        raise ValueError(f"the deck runs at {deck_frequency / 1e9:.6f} GHz with {state['track']} tracking units, so"
                         f" the start code is {exact:.1f}, outside the window of units drawn one by one ({low} to"
                         f" {high - 1})")
    start = dict(state, track=code, fraction=fraction)
    bits = cosim.test_load(start["coarse"], start["track"], start["fraction"], start["residue"], start["gear"],
                           start["lock"], start["div"])
    for name in ALTERABLE:
        spice.command(f"alter v{name} dc = {vddd * int(bits[name]):.6g}")
    spice.command("delete all")

    # REFERENCE PLACEMENT
    stop = release + PREDICT_AFTER
    while True:
        spice.command(f"stop when time > {stop:.6e}")
        spice.command("resume")
        spice.command("delete all")
        time, wave = spice.vector("time"), spice.vector("v(fb)")
        clock = common.crossings(time, spice.vector("v(clk_fb)"), vdd / 2)
        clock = clock[clock > release + 1e-9]
        rises = common.crossings(time, wave, vdd / 2)
        rises = rises[rises > release + 0.5e-9]
        predicted = next_divided(rises[-1], clock) if rises.size else None
        if predicted is not None and predicted - time[-1] > TWIN_AHEAD + 0.5e-9:
            break
        stop += 1e-9
        if stop > release + PREDICT_LATEST:
            raise ValueError(f"no divided edge to start from within {PREDICT_LATEST * 1e9:.0f} ns of the release")
    arrivals = common.crossings(time, spice.vector("v(ref_a)"), vdd / 2)
    # ref_a's delay from the start of ref_in's edge, from the release edge
    delay = arrivals[arrivals > release][0] - release
    first = predicted + start_error - delay
    if first < release + RELEASE_HIGH + REFERENCE_EDGE or rises[0] > release + RELEASE_HIGH:
        raise ValueError(f"the divided edges at {rises[0] * 1e9:.2f} and {predicted * 1e9:.2f} ns do not straddle the"
                         f" fall of the release edge at {(release + RELEASE_HIGH) * 1e9:.2f} ns")
    edges = np.concatenate([warmup, first + np.arange(CHECK_CYCLES + 1) * REFERENCE_PERIOD])
    for index, edge in enumerate(edges[warmup.size:]):
        width = LOOP_DUTY * REFERENCE_PERIOD
        spice.command(f"alter vlate{index} pwl = [ {pwl_values(reference_points([edge], [width]), vdd)} ]")
    hold = first - TWIN_AHEAD
    end = edges[-1] + WHOLE_TAIL
    spice.command(f"stop when time > {hold - 0.1e-9:.6e}")
    spice.command("resume")
    spice.command("delete all")

    # RUN AND TWIN
    sys.stdout.flush()
    sys.stderr.flush()
    twin = os.fork()
    if twin == 0:
        status = 1
        try:
            spice.place, spice.name = place / "whole1", "whole1"
            spice.place.mkdir(exist_ok=True)
            closing = toggles(list(WARMUP_HOLD) + [hold], 1.0, 10e-12)
            spice.command(f"alter vdecision pwl = [ {pwl_values(closing, vddd)} ]")
            finish(spice, end, probes, start, model)
            status = 0
        except BaseException as failure:  # noqa: BLE001 - the twin reports through its log and exit status
            Spice.output.append(f"twin: {failure}")
            spice.keep_log()
        finally:
            os._exit(status)
    spice.place, spice.name = place / "whole0", "whole0"
    spice.place.mkdir(exist_ok=True)
    try:
        finish(spice, end, probes, start, model)
    finally:
        _, status, usage = os.wait4(twin, 0)
    if status != 0:
        raise common.SimulationError(f"the twin run failed (wait status {status}); see {place / 'whole1' / 'whole1.log'}")
    # The twin, once waited for, counts among the children.
    cpu = self_cpu() + child_cpu() - before
    twin_cpu = usage.ru_utime + usage.ru_stime
    runs = [Run(WHOLE_BLOCKS, edges, place / f"whole{index}", f"whole{index}", len(warmup)) for index in (0, 1)]
    return runs, {"state": start, "deck_hz": deck_frequency, "exact": exact, "predicted": predicted, "hold": hold,
                  "end": end, "twin_cpu": twin_cpu}, cpu


def finish(spice, end, probes, state, model):
    """Runs a forked session to its end and writes its waveforms and watched nodes into its folder."""
    for stale in list(spice.place.glob("*.events")) + [spice.place / "loop.raw"]:
        stale.unlink(missing_ok=True)
    spice.command(f"stop when time > {end:.6e}")
    spice.command("resume")
    spice.command(f"write {spice.place / 'loop.raw'} {probes}")
    watched = ["lock"] + [f"logic_{name}" for name in static_lines(state, model["window"])]
    for node in watched:
        spice.command(f"eprint {node} > {spice.place / f'{node}.events'}")
    spice.keep_log()


def whole(place):
    """Ten reference cycles with every block as transistors, started with lock asserted in the tracking gear, the
    divided edge 15 ps early of the detector's threshold and the proportional term on the late decision."""
    import fit as oscillator_fit
    missing = model_ready()
    if missing is not None:
        raise ValueError(f"{missing} is missing, so the model run and agreement_pct are not run")
    fitted, found = characterise(place, "divider")
    report_fit(fitted, at_step=True)
    common.report("whole_threshold_ps", found["error_s"] * 1e12)
    common.report("whole_threshold_overlap_ps", found["overlap_s"] * 1e12)

    # The deck runs a few megahertz off the oscillator bench's fixed-code decks, so its own frequency, read first
    # in a short run, centres the window of units drawn one by one, and the warm-up of the run sets the start code.
    state = loaded_state({"coarse": fitted["coarse"], "track": fitted["step_track"]}, div=WHOLE_PRESET)
    probed, probe_cpu = probe_frequency(state, {"window": window(state["track"])}, place / "probe")
    centre, _, _ = start_code(state["track"], probed, fitted["step_ktrack"])
    common.report("probe_ghz", probed / 1e9)
    common.report("probe_track", centre)
    common.report("probe_cpu_s", probe_cpu)
    state = dict(state, track=int(np.clip(centre, 0, len(TRACK))))
    model = {"window": window(state["track"])}
    # The divided period still settles for about 25 ns after the start. The warm-up runs past that, and the twin,
    # whose proportional window keeps the late decision from just before the first divided edge of the loop on,
    # carries whatever drift is left and the late step in every period, so the step is read against it.
    (run, held), started, session_cpu = ten_cycle_session(state, model, fitted["step_ktrack"],
                                                          found["error_s"] + CHECK_PHASE, place / "whole")
    state = started["state"]
    # The logic presents its test values from the release edge on.
    for name, level in static_lines(state, model["window"]).items():
        run.steady(f"logic_{name}", level, WARMUP_EDGES[-1] + 1e-9)

    wave = common.read_raw(run.place / "loop.raw")
    clock = common.crossings(wave["time"], wave["v(clk_fb)"], run.vdd / 2)
    reference = run.reference[:CHECK_CYCLES + 1]
    errors = run.errors[:CHECK_CYCLES + 1] - found["error_s"]
    failed = count_errors(clock, run.divided, reference, CHECK_CYCLES)
    sign = int(np.sign(errors[0]))
    # The divided edge nearest each reference edge. The decision at the first reference edge moves the next divided
    # edge through the proportional window, so the period before the first correction is the one that ends at the
    # first divided edge, which the twin shares; the drift is the twin's change from it.
    near = reference - run.errors[:CHECK_CYCLES + 1]
    held_near = held.reference[:CHECK_CYCLES + 1] - held.errors[:CHECK_CYCLES + 1]
    step = step_against_twin(near, held_near, sign)
    drift = period_step(with_previous(held.divided, held_near), 1, sign)
    # The twin is the loop frozen in its start state, late window and integral modulator included; the first period
    # after the divider's release, shared by both runs, ran about 1.6 ps short at tt and is left out.
    start_error = start_period_error(held_near, CHECK_CYCLES)
    decisions = run.decisions()
    np.savetxt(place / "whole_cycles.txt",
               np.column_stack([errors * 1e12, run.locked[:CHECK_CYCLES + 1], np.append(decisions, -1)[:CHECK_CYCLES + 1],
                                np.append(np.diff(near) * 1e12, np.nan), np.append(np.diff(held_near) * 1e12, np.nan)]),
               fmt="%.4f %d %d %.4f %.4f",
               header="phase error from the threshold ps (positive: divided clock early), lock, detector decision"
                      " (-1 not read), divided period from the edge ps, the same in the twin run, whose decision into"
                      " the proportional window was held, ps")
    for index, error in enumerate(errors):
        print(f"# cycle {index}: phase error {error * 1e12:.3f} ps from the threshold")
    common.report("whole_deck_ghz", started["deck_hz"] / 1e9)
    common.report("start_track", state["track"])
    common.report("start_fraction", state["fraction"])
    common.report("start_period_error_ps", start_error * 1e12)
    common.report("whole_start_ps", errors[0] * 1e12)
    common.report("whole_end_ps", errors[-1] * 1e12)
    common.report("count_errors", failed)
    common.report("loop_change_ps", (step + drift) * 1e12)
    common.report("drift_change_ps", drift * 1e12)
    common.report("step_ps", step * 1e12)
    common.report("step_above_min_ps", step * 1e12 - budget.spec_row("lock_sign_corners")["min"])
    common.report("whole_lock_cycles", int(np.sum(run.locked[:CHECK_CYCLES + 1])))
    common.report("whole_cpu_s", session_cpu)
    common.report("twin_cpu_s", started["twin_cpu"])
    # the run from time zero, and the twin from the fork
    common.report("cpu_s_per_ns", session_cpu / ((2 * started["end"] - started["hold"]) * 1e9))

    # Started in the same state: the same codes and fraction, the model's fixed capacitance set so that its frozen
    # start state runs at the twin's mean period (start_error from the reference period), and the same threshold and
    # start. The tank is fitted at the whole code with the proportional lines at their centre, so the fraction's
    # units and the late window's pairs are taken off the twin's frequency.
    pairs, _ = linear_loop.gear_steps("tracking")
    start_frequency = (32 / (REFERENCE_PERIOD + start_error) + state["fraction"] / (1 << FRACTION_BITS) * fitted["step_ktrack"]
                       - pairs * fitted["step_kprop"] * linear_loop.WINDOW_CYCLES / 32)
    tank = oscillator_fit.model_parameters(fitted, oscillator_fit.fixed_for(
        fitted, state["coarse"], state["track"], start_frequency, PROP_CENTRE))
    run = {"state": state, "offset": found["threshold_s"], "restart_delay": found["restart_delay_s"],
           "stage_delay": found["stage_delay_s"], "phase": True, "tank": tank}
    model, model_twin = placed_model_run(run, CHECK_CYCLES, errors[0] + found["error_s"], [], place / "whole_model",
                                         "whole_model", twin=True)
    model_near, model_held = (one.reference[:CHECK_CYCLES + 1] - one.errors[:CHECK_CYCLES + 1] for one in (model, model_twin))
    model_errors = model.errors[:CHECK_CYCLES + 1] - found["error_s"]
    model_step = step_against_twin(model_near, model_held, int(np.sign(model_errors[0])))
    common.report("model_start_ps", model_errors[0] * 1e12)
    common.report("model_step_ps", model_step * 1e12)
    common.report("model_cpu_s", model.cpu + model_twin.cpu)
    common.report("agreement_pct", abs(model_step - step) / abs(step) * 100)


# MODEL

MODEL = common.ROOT / "model"
OSDI = common.ROOT / "build" / "model" / "osc_model.osdi"
MODEL_STEP = 5e-12           # largest step of the model decks
MODEL_FILES_NEEDED = ("osc_model.sp", "div_model.sp", "bbpd_model.sp", "refbuf_model.sp", "fit.py", "measure.py",
                      "counter.py")


def model_ready():
    """The model's netlists, fit and compiled oscillator, or the first of them that is missing."""
    for name in MODEL_FILES_NEEDED:
        if not (MODEL / name).exists():
            return MODEL / name
    return None if OSDI.exists() else OSDI


def model_deck(run):
    """The loop with every block a model: reference buffer, detector with the transistor threshold, divider with the
    transistor restart latency and the fitted oscillator, the RTL through d_cosim, started by its test load."""
    import counter
    here = common.corner()
    state = run["state"]
    connections = {name: name for name in ["ref_d", "fb", "rst_n", "early", "lock", "div_rst"] + DIV_PRE + PROP_EN
                   + COARSE + TRACK}
    connections.update(cosim.test_load(state["coarse"], state["track"], state["fraction"], state["residue"],
                                       state["gear"], state["lock"], state["div"]))
    connections["amp_high"] = "0"
    release = release_time()
    stop = run["edges"][-1] + run.get("tail", 2e-9)
    events = "".join(f"eprint {node} > {node}.events\n" for node in ("ref_a", "fb", "early", "lock"))
    phase = "save v(xoscillator.xcore.angle)\n" if run.get("phase") else ""
    window_early, held = "early", ""
    if run.get("hold"):
        # The twin: the decision into the window passes a latch that closes at the hold.
        window_early = "window_early"
        held = (f"vhold hold_level vss pwl(0 {{vddd}} {run['hold']:.12e} {{vddd}} {run['hold'] + 10e-12:.12e} 0)\n"
                "ahold [hold_level] [hold_open] model_sense\n"
                "ahold_early early hold_open NULL NULL window_early NULL model_hold\n"
                ".model model_hold d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
                " rise_delay=1p fall_delay=1p\n")
    written = "write phase.raw v(xoscillator.xcore.angle)\n" if run.get("phase") else ""
    return f"""russet-gear model loop
.param vdd={here['vdd']} vddd={here['vddd']}
.temp {here['temp']}
.include "{MODEL / 'osc_model.sp'}"
.include "{MODEL / 'div_model.sp'}"
.include "{MODEL / 'bbpd_model.sp'}"
.include "{MODEL / 'refbuf_model.sp'}"
.include "{MODEL / 'propwin_model.sp'}"
{counter.digital_oscillator()}
* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}

* REFERENCE AND RESET
{reference_source(run['edges'])}vreset rst_level vss pwl(0 0 {release:.12e} 0 {release + 100e-12:.12e} {{vddd}})
areset [rst_level] [rst_n] model_sense
.model model_sense adc_bridge in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=1p fall_delay=1p

* BLOCKS
xrefbuf ref_in ref_a ref_d vdda vddd vss refbuf_model
xdetector ref_a fb fbb early bbpd_model offset={run['offset']:.6e}
xdivider clk_fb div_rst {' '.join(DIV_PRE)} fb fbb q4 div_model
+ restart_delay={run['restart_delay']:.4e} stage_delay={run['stage_delay']:.4e}
xwindow q4 fb {window_early} {common.bus(PROP_EN + PROP)} propwin_model
{held}* The oscillator is enabled from time zero, as in the transistor decks.
aenable enable model_enable
.model model_enable d_pullup load=1f
xoscillator enable {common.bus(COARSE + TRACK + PROP)}
+ clk_fb clk_hs vdda vss osc_model_digital
+ {run['tank']} vlogic={here['vddd']} phase=0 edge_cap=1p

* LOGIC
{cosim.instance("logic", connections)}
.options method=trap
.control
pre_osdi {OSDI}
{phase}tran {MODEL_STEP:.3e} {stop:.6e} 0 {MODEL_STEP:.3e}
rusage
{written}{events}.endc
.end
"""


class ModelRun:
    """One model run, measured at the detector's inputs from the reference edge met by the first divided edge."""

    def __init__(self, run, place, name):
        place = Path(place)
        place.mkdir(parents=True, exist_ok=True)
        for stale in list(place.glob("*.events")) + [place / "phase.raw"]:
            stale.unlink(missing_ok=True)
        before = child_cpu()
        common.run(model_deck(run), place, name)
        self.cpu = child_cpu() - before
        events = {node: read_events((place / f"{node}.events").read_text()) for node in ("ref_a", "fb", "early", "lock")}
        edges = run["edges"]
        reference = rising_edges(*events["ref_a"])
        self.reference = reference[reference > edges[FIRST_DIVIDED] - REFERENCE_PERIOD / 4]
        cycles = len(edges) - FIRST_DIVIDED
        if self.reference.size != cycles:
            raise ValueError(f"{name}: {self.reference.size} reference edges at the model detector, {cycles} expected")
        self.divided = rising_edges(*events["fb"])
        if run.get("phase"):
            # from the edge that meets the first divided edge, after the divider's last restart
            wave = common.read_raw(place / "phase.raw")
            later = self.divided > edges[FIRST_DIVIDED] - REFERENCE_PERIOD / 2
            self.divided[later] = phase_edges(wave["time"], wave["v(xoscillator.xcore.angle)"], self.divided[later])
        self.errors = phase_errors(self.reference, self.divided)
        self.locked = levels_at(*events["lock"], self.reference - REFERENCE_PERIOD / 4) == 1
        read = self.reference[self.reference + 0.75 * REFERENCE_PERIOD < edges[-1] + run.get("tail", 2e-9)]
        self.decisions = levels_at(*events["early"], read + 0.75 * REFERENCE_PERIOD)
        if np.any(self.decisions < 0):
            raise ValueError(f"{name}: the model detector's decision is unknown")


def phase_edges(time, angle, edges):
    """Divided edges moved onto the model oscillator's own phase.

    A digital edge leaves the model's bridge at the first time step past its threshold, up to a step late, so
    single periods scatter by a few tenths of a picosecond. Each edge is taken instead where the oscillator's phase
    passes the level nearest its phase at that edge, on a grid of whole turns, and the edges keep their mean time."""
    time, angle, edges = (np.asarray(values, float) for values in (time, angle, edges))
    if time.size < 2 or np.any(np.diff(time) <= 0) or np.any(np.diff(angle) < 0):
        raise ValueError("the model oscillator's phase must rise with time")
    if edges.size == 0 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("the divided edges lie outside the phase record")
    at = np.interp(edges, time, angle)
    turns = at / (2 * math.pi)
    level = math.atan2(np.mean(np.sin(2 * math.pi * turns)), np.mean(np.cos(2 * math.pi * turns))) / (2 * math.pi)
    target = (np.round(turns - level) + level) * 2 * math.pi
    if np.max(np.abs(target - at)) > math.pi / 4:
        raise ValueError("the divided edges do not keep one phase of the model oscillator")
    exact = np.interp(target, angle, time)
    return exact + np.mean(edges - exact)


def placed_model_run(run, cycles, start_error, steps, place, name, twin=False):
    """As placed_run, for the model. With twin, a second run whose detector decision into the proportional window is
    held from TWIN_AHEAD before the loop's first reference edge on; both are returned."""
    # The model's first divided edge can fall anywhere in the period, and its runs are cheap, so the search
    # runs on for half a period.
    found = ModelRun(dict(run, edges=reference_edges(FIRST_DIVIDED + 1), tail=REFERENCE_PERIOD / 2), place,
                     f"{name}_find")
    shift = start_error - found.errors[0]
    if abs(shift) > 0.4 * REFERENCE_PERIOD:
        raise ValueError(f"the model's first divided edge is {found.errors[0] * 1e9:.3f} ns from its reference edge")
    edges = reference_edges(FIRST_DIVIDED + cycles + 1, [(FIRST_DIVIDED, shift)] + list(steps))
    model = ModelRun(dict(run, edges=edges), place, name)
    model.cpu += found.cpu
    if not twin:
        return model
    held = ModelRun(dict(run, edges=edges, hold=edges[FIRST_DIVIDED] - TWIN_AHEAD), Path(place) / "twin", f"{name}_twin")
    return model, held


# MERGE CHECK

def free_running_deck(fit, merged, stop_ns):
    """The oscillator, its buffer and the divider chain running, with the controls held at the fitted codes."""
    controls = list(COARSE + TRACK + PROP)
    sources = [f"v{name} {name} vss {{vddd*{int(fit['coarse'] >> bit & 1)}}}" for bit, name in enumerate(COARSE)]
    sources += [f"v{name} {name} vss {{vddd*{int(index < fit['track'])}}}" for index, name in enumerate(TRACK)]
    sources += [f"v{name} {name} vss {{vddd*{int(index < PROP_CENTRE)}}}" for index, name in enumerate(PROP)]
    stages = "".join(f"xdiv{index} {'clk_fb' if index == 0 else f'div{index - 1}'} vss vss div{index} div{index}b vdda vss div2\n"
                     for index in range(5))
    include = '.include "vco_merged.sp"\n' if merged else ""
    return f"""oscillator, {'merged' if merged else 'full'} tracking bank
{common.header()}{common.netlist()}{include}
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}
vreference ref_d vss 0
vreset rst_n vss 0
{chr(10).join(sources)}
{oscillator_lines('vco_merged' if merged else 'vco', 'clk_fb', controls)}cw_clk_fb clk_fb vss 8f
{stages}
* The default solver stopped the full bank's deck on "timestep too small" at its first steps; KLU ran both.
.options klu
.control
save v(outp) v(outn)
tran {OSC_STEP:.3e} {stop_ns}n 0 {OSC_STEP:.3e}
rusage
write free.raw v(outp) v(outn)
.endc
.end
"""


def merge_check(place, codes=None):
    """Full and merged oscillators free-running at the fitted codes, or at codes found by an earlier fit at this
    corner: frequency and CPU per simulated ns."""
    if codes is None:
        import fit as oscillator_fit
        fitted = oscillator_fit.fit_band(place / "fit", OSC_STEP * 1e12, 2)
        report_fit(fitted, at_step=True)
        codes = (fitted["coarse"], fitted["step_track"])
    fit = {"coarse": codes[0], "track": codes[1]}
    low, high = window(fit["track"])

    def one(merged):
        folder = place / ("merged" if merged else "full")
        folder.mkdir(parents=True, exist_ok=True)
        if merged:
            write_merged(folder, {"window": (low, high)})
        text = common.run(free_running_deck(fit, merged, MERGE_CHECK_NS), folder, "free")
        wave = common.read_raw(folder / "free.raw")
        edges = common.crossings(wave["time"], wave["v(outp)"] - wave["v(outn)"], 0.0)
        edges = edges[edges > MERGE_SETTLE_NS * 1e-9]
        if edges.size < 10:
            raise ValueError(f"{folder}: {edges.size} oscillator cycles after {MERGE_SETTLE_NS} ns")
        seconds = common.cpu_seconds(text)
        if seconds is None:
            raise ValueError(f"{folder}: ngspice printed no analysis time")
        return (edges.size - 1) / (edges[-1] - edges[0]), seconds / MERGE_CHECK_NS

    with ThreadPoolExecutor(max_workers=min(2, osc.workers())) as pool:
        (full, full_cpu), (merged, merged_cpu) = pool.map(one, (False, True))
    common.report("full_ghz", full / 1e9)
    common.report("merged_ghz", merged / 1e9)
    common.report("merged_error_pct", (merged - full) / full * 100)
    common.report("full_cpu_s_per_ns", full_cpu)
    common.report("merged_cpu_s_per_ns", merged_cpu)
    common.report("window_low", low)
    common.report("window_high", high)


# BY HAND

def by_hand(options):
    chosen = set(BLOCKS) if "all" in options.transistor else set(options.transistor)
    blocks = {block: "transistor" if block in chosen else "behavioural" for block in BLOCKS}
    state = {"coarse": options.coarse, "track": options.track, "fraction": 0, "residue": 0,
             "gear": int(options.gear == "acquisition"), "lock": int(not options.unlocked and options.gear == "tracking"),
             "div": options.div}
    model = {"f0": TARGET, "ktrack": 170e3, "kprop": 85e3, "preset": options.track, "restart_delay": 0.5e-9}
    place = common.folder("loop")
    run = placed_run(blocks, state, model, options.cycles, options.phase, [], place, "loop", options.step)
    np.savetxt(place / "loop_cycles.txt", np.column_stack([run.errors * 1e12, run.locked]), fmt="%.4f %d",
               header="phase error ps (positive: divided clock early), lock")
    print("blocks: " + ", ".join(f"{block} {kind}" for block, kind in blocks.items()))
    common.report("start_phase_ps", run.errors[0] * 1e12)
    common.report("hold_cycles", hold_cycles(run.errors, run.locked))
    common.report("settle_cycles", settling_cycles(run.errors))
    common.report("lock_cycle", np.argmax(run.locked) if run.locked.any() else -1)
    common.report("cpu_s", run.cpu)
    common.report("cpu_s_per_ns", run.cpu / (run.span * 1e9))


def main():
    parser = argparse.ArgumentParser(description="Closed loop from preset codes with a phase error.")
    parser.add_argument("--whole", action="store_true", help="ten reference cycles with every block as transistors")
    parser.add_argument("--merge-check", action="store_true",
                        help="full against merged tracking bank, free-running at the fitted codes")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("COARSE", "TRACK"),
                        help="with --merge-check, the codes of an earlier fit at this corner instead of a new fit")
    parser.add_argument("--transistor", nargs="*", default=None, choices=BLOCKS + ("all",),
                        help="a run by hand with these blocks as transistors and the others behavioural")
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--phase", type=float, default=PHASE_STEP, help="divided edge ahead of the reference at the start, s")
    parser.add_argument("--gear", choices=("tracking", "acquisition"), default="tracking")
    parser.add_argument("--unlocked", action="store_true", help="start with lock low instead of locked in the gear")
    parser.add_argument("--track", type=int, default=128, help="tracking preset")
    parser.add_argument("--coarse", type=int, default=16, help="coarse preset")
    parser.add_argument("--div", type=int, default=DIVIDER_PRESET, help="divider preset")
    parser.add_argument("--step", type=float, default=OSC_STEP, help="largest time step with transistors in the loop, s")
    options = parser.parse_args()
    try:
        if not cosim.LIBRARY.exists():
            raise SystemExit(f"{cosim.LIBRARY} is missing: make cosim")
        place = common.folder("loop")
        if options.merge_check:
            if common.under_signoff():
                raise SystemExit("the merge check runs by hand only")
            merge_check(place, options.codes)
        elif options.whole:
            whole(place)
            common.report("cpu_s", self_cpu() + child_cpu())
        elif options.transistor is None:
            settling(place)
            common.report("cpu_s", self_cpu() + child_cpu())
        else:
            by_hand(options)
    except (common.SimulationError, ValueError, KeyError, OSError, ArithmeticError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # The ngspice library loaded for the ten-cycle run aborted in its own teardown at exit (munmap_chunk(): invalid
    # pointer) after every figure had been printed, so the process leaves without running it.
    status = main()
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)
