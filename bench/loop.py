#!/usr/bin/env python3
import argparse
import math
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
import osc  # noqa: E402
import threshold  # noqa: E402
from threshold import decision_threshold, phase_errors  # noqa: E402,F401

BEHAVIOURAL = common.ROOT / "model"
BLOCKS = ("oscillator", "divider", "detector", "refbuf")
MODEL_FILES = {"oscillator": "osc_behav.sp", "divider": "div_behav.sp", "detector": "bbpd_behav.sp",
               "refbuf": "refbuf_behav.sp"}
CELLS = {"oscillator": ("coil", "vco", "bias", "outbuf", "postdiv", "outmux"), "divider": ("div2",), "detector": ("bbpd",),
         "refbuf": ("refbuf",)}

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
TRACKING_KP = 1              # proportional half-units of the tracking gear at the GEAR reset value

# Settling run
SETTLE_STEP = 1.99e-12      # off the PWL corners' grid (threshold.pwl)
LOCK_CYCLES = 40             # lock before the step
STEP_CYCLES = 110            # after the step
PHASE_STEP = 30e-12          # reference edges come this much later from the step on

# Ten-cycle run
OSC_STEP = threshold.STEP    # about fifty trapezoidal steps a cycle, in the fit and the whole deck
CHECK_CYCLES = 10
CHECK_PHASE = 15e-12         # divided edge early of the detector's threshold at the start
WINDOW = 8                   # tracking units drawn one by one either side of the fitted code
KICK_START = 20e-12          # start of the tank's kick
TWIN_LEAD = 1e-9             # the twin's bank controls freeze this long before the first divided edge
MERGE_CHECK_NS = 12.0
MERGE_SETTLE_NS = 4.0

FIT_SPAN = 8                 # tracking units either side of the code for the local gain

TRACK = [f"track{i}" for i in range(256)]
PROP = [f"prop{i}" for i in range(8)]
COARSE = [f"coarse{i}" for i in range(5)]
DIV_PRE = [f"div_pre{i}" for i in range(5)]

# Timed nets between the slots: driver, receivers and the supply of their levels.
NETS = {"ref_a": ("refbuf", ("detector",), "vdd"), "ref_d": ("refbuf", ("logic",), "vddd"),
        "clk_fb": ("oscillator", ("divider",), "vdd"), "fb": ("divider", ("detector", "logic"), "vdd"),
        "fbb": ("divider", ("detector",), "vdd"), "early": ("detector", ("logic",), "vdd"),
        "div_rst": ("logic", ("divider",), "vddd"), **{name: ("logic", ("divider",), "vddd") for name in DIV_PRE}}

# Wire load estimates, the same as in pll_top, placed wherever the net is analog
WIRE_LOADS = {"clk_fb": 8e-15, "fb": 6e-15, "fbb": 6e-15, "ref_a": 10e-15, "ref_d": 30e-15, "early": 20e-15}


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


def step_against_twin(divided_edges, twin_edges, first, sign):
    """period_step of a run less that of its twin, whose logic outputs were held, on the same edge indices. Drift
    that both runs share cancels."""
    divided_edges, twin_edges = np.asarray(divided_edges, float), np.asarray(twin_edges, float)
    if divided_edges.shape != twin_edges.shape:
        raise ValueError(f"{divided_edges.size} divided edges against the twin's {twin_edges.size}")
    return period_step(divided_edges, first, sign) - period_step(twin_edges, first, sign)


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


def reference_source(edges):
    """The reference through 50 ohm with 200 ps edges, as a PWL with a corner at every edge's midpoint. Each pulse
    is high for half a period, the first for half the short cycle, so a phase step moves no earlier corner."""
    points = [(0.0, 0.0)]
    for index, start in enumerate(edges):
        fall = start + ((RELEASE_EDGE - FIRST_EDGE) / 2 if index == 0 else REFERENCE_PERIOD / 2)
        for edge, low, high in ((start, 0, 1), (fall, 1, 0)):
            points += [(edge, low), (edge + REFERENCE_EDGE / 2, 0.5), (edge + REFERENCE_EDGE, high)]
    return f"vreference reference_source vss pwl({threshold.pwl(points)})\nrreference reference_source ref_in 50\n"


def release_time():
    return (FIRST_EDGE + RELEASE_EDGE) / 2


# MERGED OSCILLATOR

def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, parameters text, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            parameters = " ".join(word for word in words[2:] if "=" in word)
            current = words[1].lower()
            found[current] = (ports, parameters, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][2].append(line)
    return found


def element_nodes(line):
    """Name, nodes and the rest of an element line (X, R, C or L)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        cell = plain[-1]
        return words[0], words[1:cell], words[cell:]
    if kind in "rcl":
        return words[0], words[1:3], words[3:]
    raise ValueError(f"cannot merge a netlist holding '{line}'")


def merged_vco(text, low, high):
    """The vco cell with its tracking units outside [low, high) merged, as subcircuit vco_merged.

    Units below low are on and units from high up are off for the whole run. Each merged group is one
    instance of vco_track_group, the unit with m={n} on every device line, since m on an instance of a
    subcircuit that holds kit devices is ignored. Units in the window keep their own instances."""
    cells = subcircuits(text)
    for name in ("vco", "vco_track_row", "vco_track_unit"):
        if name not in cells:
            raise ValueError(f"the netlist has no subcircuit {name}")
    ports, parameters, body = cells["vco"]
    row_ports, _, row_body = cells["vco_track_row"]
    unit_ports, unit_parameters, unit_body = cells["vco_track_unit"]

    lines, counts, controls = [], {"on": 0, "off": 0}, {}
    for line in body:
        name, nodes, rest = element_nodes(line)
        if name[0].lower() != "x" or rest[0].lower() != "vco_track_row":
            lines.append(line)
            continue
        outer = dict(zip(row_ports, nodes))
        for inner in row_body:
            inner_name, inner_nodes, inner_rest = element_nodes(inner)
            mapped = [outer.get(node, f"{name}_{node}") for node in inner_nodes]
            if inner_name[0].lower() == "x" and inner_rest[0].lower() == "vco_track_unit":
                unit = [int(match[1]) for node in mapped if (match := re.fullmatch(r"track(\d+)", node))]
                if len(unit) != 1:
                    raise ValueError(f"{name}.{inner_name} has no single tracking control")
                if low <= unit[0] < high:
                    lines.append(f"{inner_name}_{name} {' '.join(mapped)} {' '.join(inner_rest)}")
                else:
                    group = "on" if unit[0] < low else "off"
                    counts[group] += 1
                    controls[group] = mapped
            else:
                lines.append(f"{inner_name}_{name} {' '.join(mapped)} {' '.join(inner_rest)}")

    drawn = sum(1 for line in lines if line.split()[-1].lower() == "vco_track_unit")
    if drawn + counts["on"] + counts["off"] != len(TRACK) or drawn != high - low:
        raise ValueError(f"{drawn} units drawn and {counts['on'] + counts['off']} merged, not {len(TRACK)}")
    for group, count in counts.items():
        if count:
            lines.append(f"xtrack_{group} {' '.join(controls[group])} vco_track_group n={count}")

    group_lines = []
    for line in unit_body:
        name, nodes, rest = element_nodes(line)
        if name[0].lower() == "x" and not rest[0].lower().startswith("sky130_fd_pr__"):
            raise ValueError(f"the unit holds a subcircuit instance ({line}), on which m would be ignored")
        group_lines.append(f"{line} m={{n}}")
    return (f".subckt vco_track_group {' '.join(unit_ports)} {unit_parameters} n=1\n" + "\n".join(group_lines)
            + "\n.ends vco_track_group\n\n"
            + f".subckt vco_merged {common.bus(ports)} {parameters}\n" + "\n".join(lines) + "\n.ends vco_merged\n")


def vco_netlist():
    """The text of the vco cell as this run is given it."""
    if common.under_signoff():
        import os
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (common.ROOT / "spice" / "vco.sp").read_text()


def write_merged(place, model):
    """The merged vco cell that a deck with a window of drawn units includes, in its run folder."""
    if "window" in model:
        Path(place).mkdir(parents=True, exist_ok=True)
        (Path(place) / "vco_merged.sp").write_text(merged_vco(vco_netlist(), *model["window"]))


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
    fb, fbb = wiring.driver("fb"), wiring.driver("fbb")
    if kind == "behavioural":
        return (f"xdivider {clock} {' '.join(restart)} {fb} {fbb} vdda vss div_behav"
                f" restart_delay={model['restart_delay']:.4e}\n")
    stages = []
    for index in range(5):
        out = (fb, fbb) if index == 4 else (f"div{index}", f"div{index}b")
        stages.append(f"xdiv{index} {clock} {restart[0]} {restart[1 + index]} {out[0]} {out[1]} vdda vss div2\n")
        clock = out[0]
    return "".join(stages)


def oscillator_lines(cell, clk_fb, controls):
    """The transistor oscillator with its bias, buffer and the stopped output path as load."""
    return ("xcoil ind_p ind_n ct vss coil\n"
            f"xvco ind_p ind_n ct outp outn vddd {common.bus(controls)}\n+ pbias vdda vss {cell}\n"
            "xbias vddd pbias nbias vdda vss bias\n"
            f"xoutbuf outp outn {clk_fb} clk_hs nbias vdda vss outbuf\n"
            "cw_clk_hs clk_hs vss 20f\n"
            "* stopped post-dividers, and the multiplexer passing clk_hs into the output load\n"
            "xpostdiv clk_hs vss vss vss d2 d4 d8 vddd vss postdiv\n"
            "xoutmux clk_hs d2 d4 d8 ref_d vss vss vss vss rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux\n"
            "cload clk_out vss 50f\n"
            "* The tank starts from a 100 fC kick after the circuit's own operating point. An .ic on the tank\n"
            "* pinned the cross-coupled pair off balance, and the operating point then failed at ff_cold.\n"
            f"ikick ind_p ind_n pwl(0 0 {KICK_START:.3e} 0 {KICK_START + 10e-12:.3e} 2m {KICK_START + 50e-12:.3e} 2m"
            f" {KICK_START + 60e-12:.3e} 0)\n")


def oscillator(kind, wiring, model, controls):
    clk_fb = wiring.driver("clk_fb")
    if kind == "behavioural":
        return (f"xoscillator vddd {common.bus(COARSE + TRACK + PROP)}\n+ {clk_fb} clk_hs vdda vss osc_behav"
                f" f0={model['f0']:.9e} ktrack={model['ktrack']:.6e} kprop={model['kprop']:.6e} preset={model['preset']}\n")
    return oscillator_lines("vco_merged" if "window" in model else "vco", clk_fb, controls)


def logic(wiring, state, controls, hold=None):
    """The RTL through d_cosim, started by its test load. Its bank outputs are bridged to VDDD levels on the nodes
    in controls; the others, and the watched window edges, stay digital. With a hold time, each bridged output
    passes a latch that closes at that time (never, for math.inf)."""
    connections = {"ref_d": wiring.receiver("ref_d", "logic"), "fb": wiring.receiver("fb", "logic"),
                   "rst_n": "d_rst_n", "early": wiring.receiver("early", "logic"), "lock": "lock",
                   "div_rst": wiring.driver("div_rst"), **{name: wiring.driver(name) for name in DIV_PRE}}
    connections.update(cosim.test_load(state["coarse"], state["track"], state["fraction"], state["residue"],
                                       state["prop"], state["gear"], state["lock"], state["div"]))
    connections.update({name: f"d_{name}" for name in controls})
    bridged = list(controls)
    source = "d_"
    latches = ""
    if hold is not None:
        source = "h_"
        # corners on the 10 fs grid of the reference's PWL (threshold.pwl)
        corners = [int(round(time * 1e14)) for time in (hold, hold + 10e-12)] if math.isfinite(hold) else []
        level = f"pwl(0 {{vddd}} {corners[0]}e-14 {{vddd}} {corners[1]}e-14 0)" if corners else "{vddd}"
        latches = (f"vhold hold_level vss {level}\nahold [hold_level] [hold_open] bridge_vddd_in\n"
                   + "".join(f"ahold_{name} d_{name} hold_open NULL NULL h_{name} NULL hold_latch\n" for name in bridged)
                   + ".model hold_latch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p"
                     " rise_delay=1p fall_delay=1p\n")
    # dac_bridge fails to allocate with 200 or more ports, so the control lines go in groups.
    drives = "".join(f"adrive{start} [{common.bus(source + name for name in bridged[start:start + 32])}]\n"
                     f"+ [{common.bus(bridged[start:start + 32])}] logic_drive\n" for start in range(0, len(bridged), 32))
    return (latches + "areset [rst_n] [d_rst_n] bridge_vddd_in\n"
            "* Clock to output of the mapped logic\n"
            + cosim.instance("logic", connections, delay="400p")
            + drives
            + f".model logic_drive dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f"
            f" t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}\n")


def deck(blocks, state, model, edges, step, hold=None, nodeset=""):
    """The closed loop with each block behavioural or transistors, driven by the given reference edges and stopped
    a little after the last one. The logic starts from its test load. A hold time freezes the logic's bridged
    outputs from then on (see logic())."""
    stop = edges[-1] + TAIL
    wiring = Wiring(blocks)
    merged = blocks["oscillator"] == "transistor" and "window" in model
    controls = list(COARSE + TRACK + PROP)
    vco_nodes = list(COARSE + TRACK + PROP)
    statics = ""
    if merged:
        # The coarse code and the merged units hold still for the whole run, so they are tied from time zero and
        # the oscillator starts in its own band.
        low, high = model["window"]
        controls = TRACK[low:high] + PROP
        for index in list(range(low)) + list(range(high, len(TRACK))):
            vco_nodes[len(COARSE) + index] = "static_on" if index < low else "static_off"
        for bit in range(len(COARSE)):
            vco_nodes[bit] = "static_on" if state["coarse"] >> bit & 1 else "static_off"
        statics = "vstatic_on static_on vss {vddd}\nvstatic_off static_off vss 0\n"
    parts = (refbuf(blocks["refbuf"], wiring) + detector(blocks["detector"], wiring)
             + divider(blocks["divider"], wiring, model) + oscillator(blocks["oscillator"], wiring, model, vco_nodes))
    control = logic(wiring, state, controls, hold)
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
        includes += "".join(f'.include "{common.ROOT / "spice" / cell}.sp"\n' for block in transistors for cell in CELLS[block])
    if merged:
        includes += '.include "vco_merged.sp"\n'
    # Behavioural edges are exact events, so only transistors need short steps. An adc_bridge takes an
    # analog edge at the first time step past its threshold, so the step bounds its timing error.
    step = step if transistors else 1e-9
    analog = [net for net in ("ref_a", "fb", "early") if wiring.analog(net)]
    if blocks["oscillator"] == "transistor":
        analog.append("clk_fb")
    # ngspice refuses a transient that saves nothing.
    probes = " ".join(f"v({net})" for net in analog) or "v(rst_n)"
    events = "".join(f"eprint {net} > {net}.events\n" for net in ("ref_a", "fb") if net not in analog)
    events += "".join(f"eprint {net} > {net}.events\n" for net in watched)
    release = release_time()
    return f"""russet-gear closed loop
{common.header()}{includes}
* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}
{statics}
* REFERENCE AND RESET
{reference_source(edges)}vreset rst_n vss pwl(0 0 {release:.12e} 0 {release + 100e-12:.12e} {{vddd}})

* BLOCKS
{parts}
* LOGIC
{control}
* BRIDGES
{''.join(wiring.bridges.values())}{wiring.loads_and_models()}{nodeset}
.control
save {probes}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
rusage
write loop.raw {probes}
{events}.endc
.end
"""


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
    """One closed-loop run and what it measured at each reference edge from the first divided edge on."""

    def __init__(self, blocks, state, model, edges, place, name, step, hold=None, nodeset=""):
        place = Path(place)
        self.place, self.blocks, self.edges = place, blocks, edges
        for stale in list(place.glob("*.events")) + [place / "loop.raw"]:
            stale.unlink(missing_ok=True)
        write_merged(place, model)
        before = child_cpu()
        text = common.run(deck(blocks, state, model, edges, step, hold, nodeset), place, name)
        self.cpu = child_cpu() - before
        self.analysis_cpu = common.cpu_seconds(text)
        self.span = edges[-1] + TAIL

        wiring, self.vdd = Wiring(blocks), common.corner()["vdd"]
        reference = detector_edges(place, "ref_a", wiring.analog("ref_a"), self.vdd)
        self.divided = detector_edges(place, "fb", wiring.analog("fb"), self.vdd)
        # Every reference edge from the one that the first divided edge meets
        first = edges[FIRST_DIVIDED] - REFERENCE_PERIOD / 4
        self.reference = reference[reference > first]
        cycles = len(edges) - FIRST_DIVIDED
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


def operating_point(blocks, state, model, step, place, hold=None):
    """.nodeset lines from the operating point of the loop deck alone.

    Under HSPICE compatibility the transient's own operating point of the transistor loop failed at ff_cold in gmin
    and source stepping, and ngspice then fell back on a pseudo-transient of 10 us, while the op command on the same
    deck converges by source stepping. The transient starts from that answer."""
    text = deck(blocks, state, model, reference_edges(FIRST_DIVIDED + 1), step, hold)
    text = text[:text.index(".control")] + ".control\nop\nwrite op.raw all\n.endc\n.end\n"
    place = Path(place)
    write_merged(place, model)
    (place / "op.raw").unlink(missing_ok=True)
    common.run(text, place, "op")
    voltages = [(name[2:-1], values[0]) for name, values in common.read_raw(place / "op.raw").items()
                if re.fullmatch(r"v\([a-z0-9_.]+\)", name) and name != "v(vss)"]
    if not voltages:
        raise ValueError("the loop deck's operating point holds no node voltage")
    return "".join(".nodeset " + " ".join(f"v({name})={value:.9g}" for name, value in voltages[start:start + 8]) + "\n"
                   for start in range(0, len(voltages), 8))


def placed_run(blocks, state, model, cycles, start_error, steps, place, name, step, twin_lead=None):
    """A short run finds where the first divided edge falls; the run proper then delays the reference from that edge
    on so that the loop starts start_error from the mid-supply crossing (an error in the phase_errors sense).

    With twin_lead, the logic's bridged outputs pass latches in every run, and a twin whose latches close twin_lead
    before the reference edge of the first divided edge runs beside the run proper, each in its own folder; both
    are returned."""
    first = math.inf if twin_lead is not None else None
    nodeset = operating_point(blocks, state, model, step, place, first) if blocks["oscillator"] == "transistor" else ""
    found = Run(blocks, state, model, reference_edges(FIRST_DIVIDED + 1), place, f"{name}_find", step, first, nodeset)
    shift = start_error - found.errors[0]
    if abs(shift) > 0.4 * REFERENCE_PERIOD:
        raise ValueError(f"the first divided edge is {found.errors[0] * 1e9:.3f} ns from its reference edge;"
                         " set the divider preset")
    edges = reference_edges(FIRST_DIVIDED + cycles + 1, [(FIRST_DIVIDED, shift)] + list(steps))
    if twin_lead is None:
        run = Run(blocks, state, model, edges, place, name, step, nodeset=nodeset)
        run.cpu += found.cpu
        run.find_span, run.find_analysis_cpu = found.span, found.analysis_cpu
        return run

    def one(index, hold):
        return Run(blocks, state, model, edges, Path(place) / f"{name}{index}", f"{name}{index}", step, hold, nodeset)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(one, (0, 1), (math.inf, edges[FIRST_DIVIDED] - twin_lead)))
    for run in runs:
        run.find_span, run.find_analysis_cpu = found.span, found.analysis_cpu
    return runs


def fit_oscillator(step=OSC_STEP):
    """Codes nearest 3.2 GHz at this corner, and the oscillator's frequency and gains there, from its bench."""
    codes = osc.nearest_codes(TARGET / 1e9, "fit", step * 1e12)
    coarse, track = codes["coarse"], int(np.clip(codes["track"], FIT_SPAN, osc.TRACK_UNITS - FIT_SPAN))
    states = [(coarse, track - FIT_SPAN, 4), (coarse, track + FIT_SPAN, 4), (coarse, track, 0), (coarse, track, 8)]
    found, _ = osc.simulate(states, "gain", osc.PRESET_WINDOW, osc.workers(), step * 1e12)
    f = [entry["f_ghz"] * 1e9 for entry in found]
    ktrack, kprop = (f[0] - f[1]) / (2 * FIT_SPAN), (f[2] - f[3]) / 8
    if ktrack <= 0 or kprop <= 0:
        raise ValueError(f"the banks tune the wrong way: {ktrack:.4g} Hz a tracking unit, {kprop:.4g} Hz a half-unit")
    centre = (f[0] + f[1]) / 2
    nearest = int(np.clip(track + round((centre - TARGET) / ktrack), 0, osc.TRACK_UNITS))
    return {"coarse": coarse, "track": nearest, "f0": centre - ktrack * (nearest - track), "ktrack": ktrack,
            "kprop": kprop}


def fitted_codes(step=OSC_STEP):
    """Coarse code and tracking units nearest 3.2 GHz at this corner, from the oscillator's decks at the given step."""
    codes = osc.nearest_codes(TARGET / 1e9, "fit", step * 1e12)
    common.report("fit_coarse", codes["coarse"])
    common.report("fit_track", codes["track"])
    return codes


def report_fit(fit):
    for name, value in (("fit_coarse", fit["coarse"]), ("fit_track", fit["track"]), ("fit_f0_ghz", fit["f0"] / 1e9),
                        ("fit_ktrack_khz", fit["ktrack"] / 1e3), ("fit_kprop_khz", fit["kprop"] / 1e3)):
        common.report(name, value)


def loaded_state(fit, prop=PROP_CENTRE):
    return {"coarse": fit["coarse"], "track": fit["track"], "fraction": 0, "residue": 0, "prop": prop, "gear": 0,
            "lock": 1, "div": DIVIDER_PRESET}


# SETTLING RUN

SETTLING_BLOCKS = {"oscillator": "behavioural", "divider": "behavioural", "detector": "transistor",
                   "refbuf": "transistor"}


def settling_model(fit):
    return {"f0": fit["f0"], "ktrack": fit["ktrack"], "kprop": fit["kprop"], "preset": fit["track"],
            "restart_delay": 0.5e-9}


def settling(place):
    """The settling run: behavioural oscillator and divider fitted at this corner, transistor reference buffer and
    detector, the logic through d_cosim, locked in the tracking gear before a 30 ps reference phase step."""
    fit = fit_oscillator()
    report_fit(fit)
    state, model = loaded_state(fit), settling_model(fit)
    # The run starts where the detector flips with the behavioural divider's edges, so that the loop is
    # locked well before the step.
    found = threshold.detector_threshold(place / "threshold", OSC_STEP, driver="bridge")
    common.report("settle_start_threshold_ps", found["error_s"] * 1e12)
    cycles = LOCK_CYCLES + STEP_CYCLES
    steps = [(FIRST_DIVIDED + LOCK_CYCLES, PHASE_STEP)]
    missing = model_ready()
    if missing is not None:
        raise ValueError(f"{missing} is missing, so the model's settling and agreement_pct are not run")
    # The model's fit needs nothing from the settling run, so it runs beside it.
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_part = pool.submit(model_blocks, place)
        run = placed_run(SETTLING_BLOCKS, state, model, cycles, found["error_s"], steps, place / "settle", "settle",
                         SETTLE_STEP)
        oscillator_fit, fitted, timing = model_part.result()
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
    common.report("settle_cpu_s", run.analysis_cpu + run.find_analysis_cpu + found["cpu_s"])

    # The model detector takes the threshold that this run's decisions show.
    run = {"state": state, "offset": -level, "restart_delay": timing["restart_delay_s"],
           "stage_delay": timing["stage_delay_s"], "tank": oscillator_fit.model_parameters(fitted)}
    if (fitted["coarse"], fitted["track"]) != (fit["coarse"], fit["track"]):
        print(f"# the model's fit puts 3.2 GHz at codes {fitted['coarse']}, {fitted['track']}; the settling run's"
              f" codes {fit['coarse']}, {fit['track']} are used, with the model's fixed capacitance moved to match")
    run["tank"] = oscillator_fit.model_parameters(fitted, oscillator_fit.fixed_for(fitted, fit["coarse"], fit["track"],
                                                                                   fit["f0"]))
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
    common.report("agreement_pct", abs(model_cycles - transistor_cycles) / transistor_cycles * 100)


# TEN-CYCLE RUN

WHOLE_BLOCKS = dict.fromkeys(BLOCKS, "transistor")


def whole(place):
    """Ten reference cycles with every block as transistors, started with lock asserted in the tracking gear, the
    divided edge 15 ps early of the detector's threshold and the proportional term on the late decision."""
    fit = fitted_codes()
    found = threshold.detector_threshold(place / "threshold", OSC_STEP)
    common.report("whole_threshold_ps", found["error_s"] * 1e12)
    common.report("whole_threshold_overlap_ps", found["overlap_s"] * 1e12)

    state = loaded_state(fit, PROP_CENTRE - TRACKING_KP)
    model = {"window": window(fit["track"])}
    # The oscillator still drifts from its start by up to 0.6 ps of divided period a cycle, more than the
    # correction measured (its coarse plates and the buffer's input settle over 100 ns and more). A twin run whose
    # logic outputs are frozen a nanosecond before the first divided edge carries the same drift and no correction,
    # so the step is read against it.
    missing = model_ready()
    if missing is not None:
        raise ValueError(f"{missing} is missing, so the model run and agreement_pct are not run")
    # The model's fit needs nothing from the transistor runs, so it runs beside them.
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_part = pool.submit(model_blocks, place)
        run, held = placed_run(WHOLE_BLOCKS, state, model, CHECK_CYCLES, found["error_s"] + CHECK_PHASE, [],
                               place / "whole", "whole", OSC_STEP, TWIN_LEAD)
        oscillator_fit, fitted, timing = model_part.result()
    # The logic presents its test values from the release edge on.
    for name, level in static_lines(state, model["window"]).items():
        run.steady(f"logic_{name}", level, run.edges[1] + 1e-9)

    wave = common.read_raw(run.place / "loop.raw")
    clock = common.crossings(wave["time"], wave["v(clk_fb)"], run.vdd / 2)
    reference = run.reference[:CHECK_CYCLES + 1]
    errors = run.errors[:CHECK_CYCLES + 1] - found["error_s"]
    failed = count_errors(clock, run.divided, reference, CHECK_CYCLES)
    sign = int(np.sign(errors[0]))
    # the divided edge nearest each reference edge
    near = reference - run.errors[:CHECK_CYCLES + 1]
    held_near = held.reference[:CHECK_CYCLES + 1] - held.errors[:CHECK_CYCLES + 1]
    # The first update of the filter comes at the edge after the first divided edge.
    step = step_against_twin(near, held_near, 1, sign)
    drift = period_step(held_near, 1, sign)
    decisions = run.decisions()
    np.savetxt(place / "whole_cycles.txt",
               np.column_stack([errors * 1e12, run.locked[:CHECK_CYCLES + 1], np.append(decisions, -1)[:CHECK_CYCLES + 1],
                                np.append(np.diff(near) * 1e12, np.nan), np.append(np.diff(held_near) * 1e12, np.nan)]),
               fmt="%.4f %d %d %.4f %.4f",
               header="phase error from the threshold ps (positive: divided clock early), lock, detector decision"
                      " (-1 not read), divided period ps, divided period of the twin run with the logic's outputs held ps")
    for index, error in enumerate(errors):
        print(f"# cycle {index}: phase error {error * 1e12:.3f} ps from the threshold")
    cpu = [one.analysis_cpu for one in (run, held)] + [run.find_analysis_cpu]
    if None in cpu:
        raise ValueError("ngspice printed no analysis time for a ten-cycle run")
    common.report("whole_start_ps", errors[0] * 1e12)
    common.report("whole_end_ps", errors[-1] * 1e12)
    common.report("count_errors", failed)
    common.report("loop_change_ps", (step + drift) * 1e12)
    common.report("drift_change_ps", drift * 1e12)
    common.report("step_ps", step * 1e12)
    common.report("whole_lock_cycles", int(np.sum(run.locked[:CHECK_CYCLES + 1])))
    common.report("whole_cpu_s", sum(cpu) + found["cpu_s"])
    common.report("cpu_s_per_ns", (run.analysis_cpu + run.find_analysis_cpu) / ((run.span + run.find_span) * 1e9))

    # Started in the same state: the same codes, with the model's fixed capacitance set so that it runs at 3.2 GHz
    # there as the transistor oscillator does at its deck's step, and the same threshold and start.
    run = {"state": state, "offset": found["threshold_s"], "restart_delay": timing["restart_delay_s"],
           "stage_delay": timing["stage_delay_s"], "phase": True,
           "tank": oscillator_fit.model_parameters(fitted, oscillator_fit.fixed_for(fitted, fit["coarse"], fit["track"]))}
    model = placed_model_run(run, CHECK_CYCLES, found["error_s"] + CHECK_PHASE, [], place / "whole_model", "whole_model")
    model_near = model.reference[:CHECK_CYCLES + 1] - model.errors[:CHECK_CYCLES + 1]
    model_errors = model.errors[:CHECK_CYCLES + 1] - found["error_s"]
    model_step = period_step(model_near, 1, int(np.sign(model_errors[0])))
    common.report("model_start_ps", model_errors[0] * 1e12)
    common.report("model_step_ps", model_step * 1e12)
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
    connections = {name: name for name in ["ref_d", "fb", "rst_n", "early", "lock", "div_rst"]
                   + DIV_PRE + COARSE + TRACK + PROP}
    connections.update(cosim.test_load(state["coarse"], state["track"], state["fraction"], state["residue"],
                                       state["prop"], state["gear"], state["lock"], state["div"]))
    release = release_time()
    stop = run["edges"][-1] + run.get("tail", 2e-9)
    events = "".join(f"eprint {node} > {node}.events\n" for node in ("ref_a", "fb", "early", "lock"))
    phase = "save v(xoscillator.xcore.angle)\n" if run.get("phase") else ""
    written = "write phase.raw v(xoscillator.xcore.angle)\n" if run.get("phase") else ""
    return f"""russet-gear model loop
.param vdd={here['vdd']} vddd={here['vddd']}
.temp {here['temp']}
.include "{MODEL / 'osc_model.sp'}"
.include "{MODEL / 'div_model.sp'}"
.include "{MODEL / 'bbpd_model.sp'}"
.include "{MODEL / 'refbuf_model.sp'}"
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
xdivider clk_fb div_rst {' '.join(DIV_PRE)} fb fbb div_model
+ restart_delay={run['restart_delay']:.4e} stage_delay={run['stage_delay']:.4e}
* The oscillator is enabled from time zero, as in the transistor decks.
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


def placed_model_run(run, cycles, start_error, steps, place, name):
    """As placed_run, for the model."""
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
    return model


def model_blocks(place):
    """The model oscillator's fit and the divider's timing at this corner, from the transistor cells."""
    import fit as oscillator_fit
    import measure
    fitted = oscillator_fit.fit_oscillator(place / "model_fit", OSC_STEP * 1e12, osc.workers())
    timing = measure.divider_timing(place / "model_divider")
    return oscillator_fit, fitted, timing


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
    fit = fitted_codes() if codes is None else {"coarse": codes[0], "track": codes[1]}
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
    state = {"coarse": options.coarse, "track": options.track, "fraction": 0, "residue": 0, "prop": PROP_CENTRE,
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
    parser.add_argument("--step", type=float, default=SETTLE_STEP, help="largest time step with transistors in the loop, s")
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
        elif options.transistor is None:
            settling(place)
        else:
            by_hand(options)
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
