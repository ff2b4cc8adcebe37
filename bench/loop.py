#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import osc  # noqa: E402

BEHAVIOURAL = common.ROOT / "model"
COSIM = common.ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
BLOCKS = ("oscillator", "divider", "detector", "refbuf")
MODEL_FILES = {"oscillator": "osc_behav.sp", "divider": "div_behav.sp", "detector": "bbpd_behav.sp",
               "refbuf": "refbuf_behav.sp"}
CELLS = {"oscillator": ("coil", "vco", "bias", "outbuf", "postdiv", "outmux"), "divider": ("div2",), "detector": ("bbpd",),
         "refbuf": ("refbuf",)}

REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 200e-12
OSCILLATOR_PERIOD = REFERENCE_PERIOD / 32
RELEASE_CYCLE = 2            # rst_n rises in the middle of this reference cycle
TARGET = 3.2e9
START_PHASE = 30e-12         # divided edge ahead of the reference when the loop starts
SETTLING_CYCLES = 200
CHECK_PHASE = 8e-12          # start of the transistor run, inside the lock window
CHECK_CYCLES = 10
TRANSISTOR_STEP = 4e-12
FIT_SPAN = 8                 # tracking units either side of the code for the local gain
DIVIDER_PRESET = 28
PHASE_LIMIT = 10e-12
ANALOG_EDGE = 30e-12         # bridged edges into transistors on VDDA
LOGIC_EDGE = 100e-12         # bridged logic outputs on VDDD

TRACK = [f"track{i}" for i in range(256)]
PROP = [f"prop{i}" for i in range(8)]
COARSE = [f"coarse{i}" for i in range(5)]
DIV_PRE = [f"div_pre{i}" for i in range(5)]

# Timed nets between the slots: driver, receiver and the supply of their levels.
NETS = {"ref_a": ("refbuf", "detector", "vdd"), "ref_d": ("refbuf", "logic", "vddd"),
        "clk_fb": ("oscillator", "divider", "vdd"), "fb": ("divider", "detector", "vdd"),
        "fbb": ("divider", "detector", "vdd"), "early": ("detector", "logic", "vdd"),
        "div_rst": ("logic", "divider", "vddd"), **{name: ("logic", "divider", "vddd") for name in DIV_PRE}}

# Wire load estimates, the same as in pll_top, placed wherever the net is analog
WIRE_LOADS = {"clk_fb": 8e-15, "fb": 6e-15, "fbb": 6e-15, "ref_a": 10e-15, "ref_d": 30e-15, "early": 20e-15}


# MEASUREMENTS

def _edge_times(times, name):
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"{name}: no edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: edge times must be finite and rising")
    return times


def phase_errors(reference_edges, divided_edges, period=REFERENCE_PERIOD):
    """Each reference edge minus the nearest divided edge.

    A positive value means that the divided clock is early. A reference edge
    without a divided edge within half a period raises.
    """
    reference_edges = _edge_times(reference_edges, "reference")
    divided_edges = _edge_times(divided_edges, "divided clock")
    after = np.clip(np.searchsorted(divided_edges, reference_edges), 0, divided_edges.size - 1)
    before = np.clip(after - 1, 0, None)
    nearest = np.where(np.abs(divided_edges[after] - reference_edges) < np.abs(divided_edges[before] - reference_edges),
                       after, before)
    error = reference_edges - divided_edges[nearest]
    if np.any(np.abs(error) >= period / 2):
        raise ValueError(f"a reference edge has no divided edge within {period / 2:.3g} s")
    return error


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


def read_events(text):
    """Change times and levels (1, 0, or -1 for unknown) of one digital node, from ngspice's eprint."""
    rows = re.findall(rf"(?m)^\s*({common.NUMBER})\s+([01Uu])[a-z]\s*$", text)
    if not rows:
        raise ValueError("no events in the eprint listing")
    times = np.array([float(time) for time, _ in rows])
    levels = np.array([{"0": 0, "1": 1}.get(level, -1) for _, level in rows])
    return times, levels


def decision_threshold(errors, decisions):
    """Phase error at which the detector changes its decision, and the width over which its decisions overlap.

    A decision of 1 (early) belongs with the larger errors. Where the two sets overlap, the threshold is the one
    that the fewest decisions contradict."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or not np.all(np.isfinite(errors)):
        raise ValueError("errors and decisions must be finite one-dimensional arrays of one length")
    early, late = errors[decisions == 1], errors[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise ValueError("the detector never changed its decision, so its threshold is not known")
    if late.max() < early.min():
        return (late.max() + early.min()) / 2, 0.0
    candidates = np.sort(errors)
    wrong = [np.sum(late > level) + np.sum(early <= level) for level in candidates]
    return candidates[int(np.argmin(wrong))], late.max() - early.min()


def divided_counts(clock_edges, divided_edges):
    """Clock edges in each divided period, from one divided edge up to the next."""
    clock_edges = _edge_times(clock_edges, "clock")
    divided_edges = _edge_times(divided_edges, "divided clock")
    if divided_edges.size < 2:
        raise ValueError("a count needs two divided edges")
    return np.diff(np.searchsorted(clock_edges, divided_edges))


def rising_edges(times, levels):
    """Times at which a digital node becomes 1."""
    times, levels = np.asarray(times, float), np.asarray(levels)
    rise = (levels[1:] == 1) & (levels[:-1] != 1)
    return times[1:][rise]


# DECK

def bus(names):
    lines, line = [], ""
    for name in names:
        if len(line) + len(name) > 100:
            lines.append(line)
            line = "+"
        line += " " + name
    return "\n".join(lines + [line])


class Wiring:
    """Node names of the timed nets, with a bridge wherever a digital port meets an analog one."""

    def __init__(self, blocks):
        self.digital = {block: kind == "behavioural" for block, kind in blocks.items()}
        self.digital["logic"] = True
        self.bridges = {}

    def analog(self, net):
        driver, receiver, _ = NETS[net]
        return not (self.digital[driver] and self.digital[receiver])

    def driver(self, net):
        driver, receiver, supply = NETS[net]
        if self.digital[driver] and not self.digital[receiver]:
            edge = LOGIC_EDGE if driver == "logic" else ANALOG_EDGE
            self.bridges[net] = f"a{net}_out [d_{net}] [{net}] bridge_{supply}_out_{edge * 1e12:.0f}\n"
            return f"d_{net}"
        return net

    def receiver(self, net):
        driver, receiver, supply = NETS[net]
        if self.digital[receiver] and not self.digital[driver]:
            self.bridges[net] = f"a{net}_in [{net}] [d_{net}] bridge_{supply}_in\n"
            return f"d_{net}"
        return net

    def loads_and_models(self):
        text = "".join(f"cw_{net} {net} vss {load:.3g}\n" for net, load in WIRE_LOADS.items() if self.analog(net))
        for supply in ("vdd", "vddd"):
            text += (f".model bridge_{supply}_in adc_bridge in_low={{{supply}/2}} in_high={{{supply}/2}}"
                     " rise_delay=1p fall_delay=1p\n")
            for edge in (ANALOG_EDGE, LOGIC_EDGE):
                text += (f".model bridge_{supply}_out_{edge * 1e12:.0f} dac_bridge out_low=0 out_high={{{supply}}}"
                         f" out_undef={{{supply}/2}} input_load=1f t_rise={edge:.3e} t_fall={edge:.3e}\n")
        return text


def reference_source(delay, cycles, shift=0.0, first_shifted=None):
    """100 MHz through 50 ohm with 200 ps edges, as a PWL with a corner at every edge's midpoint.
    Edges from first_shifted on come shift seconds later, a phase step of the reference."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = delay + cycle * REFERENCE_PERIOD + (shift if first_shifted is not None and cycle >= first_shifted else 0.0)
        fall = start + REFERENCE_PERIOD / 2
        for edge, low, high in ((start, 0, 1), (fall, 1, 0)):
            points += [(edge, low), (edge + REFERENCE_EDGE / 2, 0.5), (edge + REFERENCE_EDGE, high)]
    # Femtosecond resolution at microseconds needs twelve digits.
    text = " ".join(f"{time:.12e} {{{level}*vdd}}" for time, level in points)
    return f"vreference reference_source vss pwl({text})\nrreference reference_source ref_in 50\n"


def refbuf(kind, wiring):
    ref_a, ref_d = wiring.driver("ref_a"), wiring.driver("ref_d")
    cell = "refbuf_behav" if kind == "behavioural" else "refbuf"
    return f"xrefbuf ref_in {ref_a} {ref_d} vdda vddd vss {cell}\n"


def detector(kind, wiring):
    ports = " ".join(wiring.receiver(net) for net in ("ref_a", "fb", "fbb"))
    early = wiring.driver("early")
    cell = "bbpd_behav" if kind == "behavioural" else "bbpd"
    return f"xdetector {ports} {early} vdda vss {cell}\n"


def divider(kind, wiring, model):
    clock = wiring.receiver("clk_fb")
    restart = " ".join(wiring.receiver(net) for net in ["div_rst"] + DIV_PRE)
    fb, fbb = wiring.driver("fb"), wiring.driver("fbb")
    if kind == "behavioural":
        return f"xdivider {clock} {restart} {fb} {fbb} vdda vss div_behav restart_delay={model['restart_delay']:.4e}\n"
    reset, presets = restart.split()[0], restart.split()[1:]
    stages = []
    for index in range(5):
        out = (fb, fbb) if index == 4 else (f"div{index}", f"div{index}b")
        stages.append(f"xdiv{index} {clock} {reset} {presets[index]} {out[0]} {out[1]} vdda vss div2\n")
        clock = out[0]
    return "".join(stages)


def oscillator(kind, wiring, model):
    clk_fb = wiring.driver("clk_fb")
    controls = bus(COARSE + TRACK + PROP)
    if kind == "behavioural":
        return (f"xoscillator vddd {controls}\n+ {clk_fb} clk_hs vdda vss osc_behav"
                f" f0={model['f0']:.9e} ktrack={model['ktrack']:.6e} kprop={model['kprop']:.6e} preset={model['preset']}\n")
    return ("xcoil ind_p ind_n ct vss coil\n"
            f"xvco ind_p ind_n ct outp outn vddd {controls}\n+ pbias vdda vss vco\n"
            "xbias vddd pbias nbias vdda vss bias\n"
            f"xoutbuf outp outn {clk_fb} clk_hs nbias vdda vss outbuf\n"
            "* stopped post-dividers, and the multiplexer passing clk_hs into the output load\n"
            "xpostdiv clk_hs vss vss vss d2 d4 d8 vddd vss postdiv\n"
            "xoutmux clk_hs d2 d4 d8 ref_d vss vss vss vss rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux\n"
            "cload clk_out vss 50f\n"
            ".ic v(ind_p)=0.85 v(ind_n)=0.75\n")


def logic(wiring, settings):
    """The RTL through d_cosim. The oscillator's control lines are always bridged to VDDD levels."""
    constants = []
    for name, width in (("coarse", 5), ("track", 9), ("gear", 1), ("lock", 1), ("div", 5)):
        constants += ["one" if settings[name] >> bit & 1 else "zero" for bit in reversed(range(width))]
    inputs = [wiring.receiver("ref_d"), "d_rst_n", wiring.receiver("early")] + constants
    timed = {net: wiring.driver(net) for net in ["div_rst"] + DIV_PRE}
    status = [f"unused{i}" for i in range(10)] + ["lock", "lol", "gear", timed["div_rst"]]
    status += [timed[name] for name in reversed(DIV_PRE)]
    controls = list(reversed(COARSE)) + list(reversed(PROP)) + list(reversed(TRACK))
    outputs = status + [f"d_{name}" for name in controls]
    # dac_bridge fails to allocate with 200 or more ports, so the control lines go in groups.
    drives = "".join(f"adrive{start} [{bus('d_' + name for name in controls[start:start + 32])}]\n"
                     f"+ [{bus(controls[start:start + 32])}] logic_drive\n" for start in range(0, len(controls), 32))
    return (
        "areset [rst_n] [d_rst_n] bridge_vddd_in\n"
        "aone one logic_one\n.model logic_one d_pullup load=1f\n"
        "azero zero logic_zero\n.model logic_zero d_pulldown load=1f\n"
        "* Clock to output of the mapped logic\n"
        f"acontrol [{bus(inputs)}]\n+ [{bus(outputs)}] logic\n"
        f'.model logic d_cosim simulation="{COSIM}" delay=400p\n'
        f"{drives}"
        f".model logic_drive dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} input_load=1f"
        f" t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}\n"
    )


def deck(blocks, settings, model, delay, cycles, step=2e-12, shift=0.0, release_cycle=RELEASE_CYCLE):
    """The closed loop with each block behavioural or transistors, run for a number of reference cycles.
    The reference edges after the restart edge come shift seconds late."""
    release = (release_cycle + 0.5) * REFERENCE_PERIOD + delay
    stop = delay + (release_cycle + 1.5 + cycles) * REFERENCE_PERIOD
    wiring = Wiring(blocks)
    parts = (refbuf(blocks["refbuf"], wiring) + detector(blocks["detector"], wiring)
             + divider(blocks["divider"], wiring, model) + oscillator(blocks["oscillator"], wiring, model))
    control = logic(wiring, settings)
    includes = "".join(f'.include "{BEHAVIOURAL / MODEL_FILES[block]}"\n' for block in BLOCKS if blocks[block] == "behavioural")
    transistors = [block for block in BLOCKS if blocks[block] == "transistor"]
    # By hand, only the cells in use are read, so a cell being edited elsewhere cannot stop the run.
    if transistors and common.under_signoff():
        includes += common.netlist()
    elif transistors:
        includes += "".join(f'.include "{common.ROOT / "spice" / cell}.sp"\n' for block in transistors for cell in CELLS[block])
    # Behavioural edges are exact events, so only transistors need short steps. An adc_bridge takes an
    # analog edge at the first time step past its threshold, so the step bounds its timing error.
    step = step if transistors else 1e-9
    analog = [net for net in ("ref_a", "fb") if wiring.analog(net)]
    if blocks["oscillator"] == "transistor":
        analog.append("clk_fb")
    if wiring.analog("early"):
        analog.append("early")
    # ngspice refuses a transient that saves nothing.
    probes = " ".join(f"v({net})" for net in analog) or "v(rst_n)"
    events = "".join(f"eprint {net} > {net}.events\n" for net in ("ref_a", "fb") if net not in analog)
    return f"""russet-gear closed loop
{common.header()}{includes}
* SUPPLIES
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}

* REFERENCE AND RESET
{reference_source(delay, release_cycle + cycles + 2, shift, release_cycle + 2)}vreset rst_n vss pwl(0 0 {release:.12e} 0 {release + 100e-12:.12e} {{vddd}})

* BLOCKS
{parts}
* LOGIC
{control}
* BRIDGES
{''.join(wiring.bridges.values())}{wiring.loads_and_models()}
.control
save {probes}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
rusage
write loop.raw {probes}
{events}eprint lock > lock.events
.endc
.end
"""


# RUN

def detector_edges(place, net, analog, supply):
    """Rising edges at a detector input, interpolated on an analog net or exact on a digital one."""
    if analog:
        wave = common.read_raw(Path(place) / "loop.raw")
        return common.crossings(wave["time"], wave[f"v({net})"], supply / 2)
    return rising_edges(*read_events((Path(place) / f"{net}.events").read_text()))


def simulate(blocks, settings, model, delay, cycles, place, name, step=2e-12, shift=0.0, release_cycle=RELEASE_CYCLE):
    """One run: its phase errors and lock flags at the detector, per reference cycle, and the CPU time it took."""
    place = Path(place)
    for stale in list(place.glob("*.events")) + [place / "loop.raw"]:
        stale.unlink(missing_ok=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run(deck(blocks, settings, model, delay, cycles, step, shift, release_cycle), place, name)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = spent.ru_utime + spent.ru_stime - used.ru_utime - used.ru_stime

    wiring, vdd = Wiring(blocks), common.corner()["vdd"]
    reference = detector_edges(place, "ref_a", wiring.analog("ref_a"), vdd)
    divided = detector_edges(place, "fb", wiring.analog("fb"), vdd)
    # The first reference edge with the divider running is the one after the restart edge.
    first = delay + (release_cycle + 1.5) * REFERENCE_PERIOD
    reference = reference[reference > first][:cycles]
    if reference.size < cycles:
        raise ValueError(f"{reference.size} reference edges at the detector, {cycles} expected")
    errors = phase_errors(reference, divided)
    # Lock is sampled a quarter period before each reference edge, where the logic holds it steady.
    locked = levels_at(*read_events((place / "lock.events").read_text()), reference - REFERENCE_PERIOD / 4) == 1
    span = delay + (release_cycle + 1.5 + cycles) * REFERENCE_PERIOD
    return errors, locked, cpu, span, reference


# TWO RUNS

def decisions_at(place, reference):
    """The detector's decision for each reference edge, read half a period after it."""
    wave = common.read_raw(Path(place) / "loop.raw")
    level = np.interp(reference + REFERENCE_PERIOD / 2, wave["time"], wave["v(early)"])
    return (level > common.corner()["vdd"] / 2).astype(int)


def fit_oscillator():
    """Codes nearest 3.2 GHz at this corner, and the oscillator's frequency and gains there, from its bench."""
    codes = osc.nearest_codes(TARGET / 1e9, "fit")
    coarse, track = codes["coarse"], int(np.clip(codes["track"], FIT_SPAN, osc.TRACK_UNITS - FIT_SPAN))
    states = [(coarse, track - FIT_SPAN, 4), (coarse, track + FIT_SPAN, 4), (coarse, track, 0), (coarse, track, 8)]
    found, _ = osc.simulate(states, "gain", osc.PRESET_WINDOW, 2)
    f = [entry["f_ghz"] * 1e9 for entry in found]
    ktrack, kprop = (f[0] - f[1]) / (2 * FIT_SPAN), (f[2] - f[3]) / 8
    if ktrack <= 0 or kprop <= 0:
        raise ValueError(f"the banks tune the wrong way: {ktrack:.4g} Hz a tracking unit, {kprop:.4g} Hz a half-unit")
    centre = (f[0] + f[1]) / 2
    nearest = int(np.clip(track + round((centre - TARGET) / ktrack), 0, osc.TRACK_UNITS))
    return {"coarse": coarse, "track": nearest, "f0": centre - ktrack * (nearest - track), "ktrack": ktrack, "kprop": kprop}


def phase_step_run(blocks, settings, model, start_phase, cycles, place, name, step, release_cycle):
    """A short run finds where the first divided edge falls; the run proper then steps the reference phase after
    the restart edge so that the loop starts start_phase from lock. The two runs are the same up to that edge."""
    errors, _, spent, found, _ = simulate(blocks, settings, model, 1e-9, 1, place, f"{name}_find", step, 0.0, release_cycle)
    shift = start_phase - errors[0]
    if abs(shift) > 0.4 * REFERENCE_PERIOD:
        raise ValueError(f"the first divided edge is {errors[0] * 1e9:.3f} ns from its reference edge; set the divider preset")
    errors, locked, cpu, span, reference = simulate(blocks, settings, model, 1e-9, cycles, place, name, step, shift,
                                                    release_cycle)
    return errors, locked, cpu + spent, span + found, reference


def settling_run(fit, place):
    blocks = {"oscillator": "behavioural", "divider": "behavioural", "detector": "transistor", "refbuf": "transistor"}
    settings = {"coarse": fit["coarse"], "track": fit["track"], "gear": 0, "lock": 1, "div": DIVIDER_PRESET}
    model = {"f0": fit["f0"], "ktrack": fit["ktrack"], "kprop": fit["kprop"], "preset": fit["track"], "restart_delay": 0.5e-9}
    errors, locked, cpu, span, reference = phase_step_run(blocks, settings, model, START_PHASE, SETTLING_CYCLES, place,
                                                          "settle", 2e-12, RELEASE_CYCLE)
    return errors, locked, decisions_at(place, reference), cpu


def transistor_run(fit, place):
    blocks = dict.fromkeys(BLOCKS, "transistor")
    settings = {"coarse": fit["coarse"], "track": fit["track"], "gear": 0, "lock": 1, "div": DIVIDER_PRESET}
    errors, locked, cpu, span, _ = phase_step_run(blocks, settings, {}, CHECK_PHASE, CHECK_CYCLES, place, "whole",
                                                  TRANSISTOR_STEP, 1)
    wave = common.read_raw(Path(place) / "loop.raw")
    vdd = common.corner()["vdd"]
    counts = divided_counts(common.crossings(wave["time"], wave["v(clk_fb)"], vdd / 2),
                            common.crossings(wave["time"], wave["v(fb)"], vdd / 2))
    return errors, locked, counts[-CHECK_CYCLES:], cpu, span


def report_fit(fit):
    for name, value in (("fit_coarse", fit["coarse"]), ("fit_track", fit["track"]), ("fit_f0_ghz", fit["f0"] / 1e9),
                        ("fit_ktrack_khz", fit["ktrack"] / 1e3), ("fit_kprop_khz", fit["kprop"] / 1e3)):
        common.report(name, value)


def settling():
    """The settling run of the two-run form: behavioural oscillator and divider fitted at this corner, transistor
    reference buffer and detector, the logic through d_cosim."""
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing: make cosim")
    place = common.folder("loop")
    fit = fit_oscillator()
    report_fit(fit)
    errors, locked, decisions, cpu = settling_run(fit, place / "settle")
    np.savetxt(place / "settle_cycles.txt", np.column_stack([errors * 1e12, locked, decisions]), fmt="%.4f %d %d",
               header="edge phase error ps (positive: divided clock early), lock, detector decision")
    common.report("settle_edge_start_ps", errors[0] * 1e12)
    common.report("settle_edge_end_ps", errors[-1] * 1e12)
    common.report("settle_cpu_s", cpu)

    # The detector decides at its own threshold, not where the edges cross at mid-supply, so the phase error is
    # counted from the threshold that its decisions in this run show.
    threshold, overlap = decision_threshold(errors, decisions)
    relative = errors - threshold
    outside = np.nonzero(np.abs(relative) > PHASE_LIMIT)[0]
    common.report("settle_offset_ps", threshold * 1e12)
    common.report("settle_overlap_ps", overlap * 1e12)
    common.report("settle_start_ps", relative[0] * 1e12)
    common.report("settle_hold_cycles", hold_cycles(relative, locked))
    common.report("settle_cycles", 0 if outside.size == 0 else outside[-1] + 1)


def whole():
    """The second run of the two-run form: ten reference cycles on transistors alone, started near lock."""
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing: make cosim")
    place = common.folder("loop")
    fit = fit_oscillator()
    report_fit(fit)
    errors, locked, counts, cpu, span = transistor_run(fit, place / "whole")
    np.savetxt(place / "whole_cycles.txt", np.column_stack([errors * 1e12, locked, counts]), fmt="%.4f %d %d",
               header="edge phase error ps (positive: divided clock early), lock, clk_fb edges in the divided period")
    common.report("whole_start_ps", errors[0] * 1e12)
    common.report("whole_count_min", counts.min())
    common.report("whole_count_max", counts.max())
    common.report("whole_correction_ps", (errors[0] - errors[-1]) * 1e12)
    common.report("whole_lock_cycles", int(np.sum(locked)))
    common.report("whole_cpu_s", cpu)
    common.report("whole_cpu_s_per_ns", cpu / (span * 1e9))


# BY HAND

def by_hand(options):
    chosen = set(BLOCKS) if "all" in options.transistor else set(options.transistor)
    blocks = {block: "transistor" if block in chosen else "behavioural" for block in BLOCKS}
    settings = {"coarse": options.coarse, "track": options.track, "gear": int(options.gear == "acquisition"),
                "lock": int(not options.unlocked and options.gear == "tracking"), "div": options.div}
    model = {"f0": TARGET, "ktrack": 170e3, "kprop": 85e3, "preset": options.track, "restart_delay": 0.5e-9}
    if not COSIM.exists():
        raise SystemExit(f"{COSIM} is missing: make cosim")

    place = common.folder("loop")
    errors, locked, cpu, span, _ = phase_step_run(blocks, settings, model, options.phase, options.cycles, place, "loop",
                                                  options.step, RELEASE_CYCLE)
    np.savetxt(place / "loop_cycles.txt", np.column_stack([errors * 1e12, locked]), fmt="%.4f %d",
               header="phase error ps (positive: divided clock early), lock")

    prefix = "whole_" if chosen == set(BLOCKS) else "mixed_" if chosen else "model_"
    print("blocks: " + ", ".join(f"{block} {kind}" for block, kind in blocks.items()))
    common.report("start_phase_ps", errors[0] * 1e12)
    common.report(f"{prefix}hold_cycles", hold_cycles(errors, locked))
    outside = np.nonzero(np.abs(errors) > PHASE_LIMIT)[0]
    common.report("settle_cycles", 0 if outside.size == 0 else outside[-1] + 1)
    common.report("lock_cycle", np.argmax(locked) if locked.any() else -1)
    common.report("cpu_s", cpu)
    common.report("cpu_s_per_ns", cpu / (span * 1e9))


def main():
    parser = argparse.ArgumentParser(description="Closed loop from preset codes with a phase error.")
    parser.add_argument("--whole", action="store_true", help="ten reference cycles with every block as transistors")
    parser.add_argument("--transistor", nargs="*", default=None, choices=BLOCKS + ("all",),
                        help="a run by hand with these blocks as transistors and the others behavioural")
    parser.add_argument("--cycles", type=int, default=120)
    parser.add_argument("--phase", type=float, default=START_PHASE, help="divided edge ahead of the reference at the start, s")
    parser.add_argument("--gear", choices=("tracking", "acquisition"), default="tracking")
    parser.add_argument("--unlocked", action="store_true", help="start with lock low instead of locked in the gear")
    parser.add_argument("--track", type=int, default=128, help="tracking preset")
    parser.add_argument("--coarse", type=int, default=16, help="coarse preset")
    parser.add_argument("--div", type=int, default=DIVIDER_PRESET, help="divider preset")
    parser.add_argument("--step", type=float, default=2e-12, help="largest time step with transistors in the loop, s")
    options = parser.parse_args()
    try:
        if options.whole:
            whole()
        elif options.transistor is None:
            settling()
        else:
            by_hand(options)
    except (common.SimulationError, ValueError, OSError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
