import argparse
import re
import sys

import numpy as np

import common

FREQUENCY = 3.2e9
TANK_SOURCE = 100.0  # each side, the tank's 200 ohm differential
REF_SWING = 1.8
REF_SOURCE = 50.0
PAD = "1p"  # pad, ESD diodes and route on ref_in
PERIOD = 10e-9
FIRST_EDGE = 1.1e-9  # midpoint of the source's first rising edge
STEP = 2e-12
MAX_STEP = 5e-12
SAMPLES = 16  # mismatch copies at tt
SEED = 7
MISMATCH_SPAN = 0.1  # each mismatched trip is searched this far either side of the nominal one (V)
MISMATCH_RESOLUTION = 0.007  # five halvings
SETTLE_EDGES = 3  # rising edges left for the detector and the level to settle
READ_EDGES = 3  # rising edges on which every copy is read
STEP_HIGH = 1.2  # swing before the step down (V, differential peak)
STEP_BELOW = 0.01  # the step ends this far under the trip (V)
STEP_EDGES = 10  # reference cycles watched after the step

# Mean of the tank nodes in the oscillator deck (bench/oscillator.py) at coarse 31, track 128, prop 4, where
# the swing is least, 6 ns after the start (runs ampdet/tankcm).
TANK_MEAN = {"tt": 0.723, "ss_hot": 0.790, "ff_cold": 0.655, "ss_cold": 0.806, "ff_hot": 0.795}

# The logic's flop on amp_high and the clock buffer on ref_d, with the top level's wire estimates. The
# detector (bbpd) shares ref_a, and the output buffer's unit device (xnb) shares nbias.
SUBCIRCUITS = """
.subckt next_stage ref_a ref_d amp_high vddd vss
cwa ref_a vss 10f
cwd ref_d vss 30f
cwh amp_high vss 20f
xcn clock_root ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock buffer input, about 3 fF
xcp clock_root ref_d vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn flop_input amp_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ flip-flop D input, about 2 fF
xfp flop_input amp_high vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
"""


# DECK

def cells():
    if common.under_signoff():
        return common.netlist()
    return "".join(f'.include "{common.ROOT / "spice" / name}.sp"\n' for name in ("bias", "refbuf", "bbpd", "ampdet"))


def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return [port for port in match[1].split() if "=" not in port]


def bias_line(copy):
    """The bias cell on this copy's nets, enabled, with any amplitude code at mid scale and its filter bypass released."""
    nets = {"en": "en", "pbias": f"pbias{copy}", "nbias": f"nbias{copy}", "vdda": "vdda_bias", "vss": "0",
            "settle_n": "vddd", "amp3": "vddd", "amp2": "0", "amp1": "0", "amp0": "0"}
    ports = subckt_ports((common.ROOT / "spice" / "bias.sp").read_text(), "bias")
    unknown = [port for port in ports if port.lower() not in nets]
    if unknown:
        raise ValueError(f"bias has ports this bench does not drive: {', '.join(unknown)}")
    return f"xbias{copy} " + " ".join(nets[port.lower()] for port in ports) + " bias"


def drive(copy, amplitude, mean):
    """The two tank sources, amplitude being a number (V, differential peak) or the name of a node that carries it."""
    if isinstance(amplitude, str):
        return [f"bp{copy} gp{copy} 0 v={mean}+0.5*v({amplitude})*sin(2*pi*{FREQUENCY:g}*time)",
                f"bn{copy} gn{copy} 0 v={mean}-0.5*v({amplitude})*sin(2*pi*{FREQUENCY:g}*time)"]
    return [f"vp{copy} gp{copy} 0 sin({mean} {amplitude / 2:.6g} {FREQUENCY:g})",
            f"vn{copy} gn{copy} 0 sin({mean} {-amplitude / 2:.6g} {FREQUENCY:g})"]


def deck(amplitudes, stop, title, header, mean, extra=(), phase_detector=True):
    """One copy of the bias, the reference buffer, the phase detector on ref_a, the amplitude detector and the loads
    for each amplitude. Without phase_detector, ref_a carries only its wire, which the trip does not feel, to save
    the time of many copies."""
    lines = [title, header, cells(),
             "vdda_amp vdda_amp 0 {vdd}", "vdda_bias vdda_bias 0 {vdd}", "vdda_ref vdda_ref 0 {vdd}",
             "vddd vddd 0 {vddd}", "ven en 0 {vddd}",
             f"vsrc src 0 pulse(0 {REF_SWING} 1n 200p 200p 4.8n {PERIOD:g})", *extra]
    for copy, amplitude in enumerate(amplitudes):
        c = f"c{copy}"
        lines += drive(c, amplitude, mean)
        lines += [f"rp{c} gp{c} tp{c} {TANK_SOURCE:g}", f"rn{c} gn{c} tn{c} {TANK_SOURCE:g}",
                  f"vip{c} tp{c} ip{c} 0", f"vin{c} tn{c} in{c} 0",
                  f"rref{c} src rin{c} {REF_SOURCE:g}", f"cpad{c} rin{c} 0 {PAD}",
                  f"xrb{c} rin{c} a{c} d{c} vdda_ref vddd 0 refbuf",
                  *([f"xpd{c} a{c} 0 vdda_ref early{c} vdda_ref 0 bbpd"] if phase_detector else []),
                  bias_line(c),
                  f"xdet{c} ip{c} in{c} a{c} nbias{c} h{c} vdda_amp 0 ampdet",
                  f"xload{c} a{c} d{c} h{c} vddd 0 next_stage",
                  f"xnb{c} nbias_drain{c} nbias{c} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"vnb{c} vdda_bias nbias_drain{c} 0"]
    lines += SUBCIRCUITS.strip().splitlines()
    saves = " ".join(f"v(ip{c}) v(in{c}) v(h{c}) v(d{c}) i(vip{c}) i(vin{c})" for c in (f"c{k}" for k in range(len(amplitudes))))
    lines += [".option method=trap", ".control", "set filetype=binary", f"save v(src) {saves} i(vdda_amp)",
              f"tran {STEP:g} {stop:.4e} 0 {MAX_STEP:g}", "write result.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def swing(t, p, n, start, stop):
    """Differential peak between start and stop."""
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise ValueError("no samples in the window")
    return float(np.max(p[window] - n[window]))


def samples(t, signal, moments, level):
    """Logic level of the signal at each moment: 1 above level, 0 below."""
    t, signal = np.asarray(t, float), np.asarray(signal, float)
    if t.shape != signal.shape or len(t) < 2 or not np.all(np.isfinite(signal)):
        raise ValueError("garbled waveform")
    if min(moments) < t[0] or max(moments) > t[-1]:
        raise ValueError("a sampling moment lies outside the waveform")
    return [int(np.interp(moment, t, signal) > level) for moment in moments]


def quiet_before(t, signal, moments, level):
    """Shortest time from the signal's last crossing of level to each moment (None if it never crosses before)."""
    found = np.sort(np.concatenate([common.crossings(t, signal, level, True), common.crossings(t, signal, level, False)]))
    gaps = []
    for moment in moments:
        earlier = found[found < moment]
        if len(earlier):
            gaps.append(moment - earlier[-1])
    return min(gaps) if gaps else None


def trip(amplitudes, decisions):
    """Swing at which the decisions turn from low to high, interpolated on the share of high readings.

    Each entry of decisions is the list of readings of one copy. Readings that disagree within a copy count
    as their share; the decisions must rise with the swing."""
    if len(amplitudes) != len(decisions) or len(amplitudes) < 2:
        raise ValueError("one list of readings per swing")
    order = np.argsort(amplitudes)
    swings = np.asarray(amplitudes, float)[order]
    shares = np.array([np.mean(decisions[index]) if len(decisions[index]) else np.nan for index in order])
    if np.any(np.isnan(shares)):
        raise ValueError("a copy has no readings")
    if shares[0] > 0 or shares[-1] < 1:
        raise ValueError(f"no trip between {swings[0]:.3f} and {swings[-1]:.3f} V: {shares.tolist()}")
    if np.any(np.diff(shares) < 0):
        raise ValueError(f"decisions do not rise with the swing: {shares.tolist()}")
    above = np.nonzero(shares >= 0.5)[0][0]
    low, high = shares[above - 1], shares[above]
    return float(swings[above - 1] + (0.5 - low) / (high - low) * (swings[above] - swings[above - 1]))


def edges_to_fall(readings):
    """Count of readings after a step until the first low one, which the readings must then keep."""
    if not readings:
        raise ValueError("no readings")
    if 0 not in readings:
        return None
    first = readings.index(0)
    if any(readings[first:]):
        raise ValueError(f"amp_high rose again after falling: {readings}")
    return first + 1


def capacitance(t, voltage, current, frequency):
    """Capacitance drawn from a node at the frequency: the quadrature part of current over voltage, over whole periods."""
    t, voltage, current = (np.asarray(x, float) for x in (t, voltage, current))
    if not (t.shape == voltage.shape == current.shape) or len(t) < 3:
        raise ValueError("garbled waveforms")
    periods = np.floor((t[-1] - t[0]) * frequency)
    if periods < 1:
        raise ValueError("less than one period")
    window = t <= t[0] + periods / frequency
    t, voltage, current = t[window], voltage[window], current[window]
    phasor = np.exp(-2j * np.pi * frequency * t)
    v1 = np.trapezoid(voltage * phasor, t)
    i1 = np.trapezoid(current * phasor, t)
    return float(np.imag(i1 / v1) / (2 * np.pi * frequency))


# RUNS

def mean_level():
    name = common.corner_name()
    if name not in TANK_MEAN:
        raise SystemExit(f"no tank mean for corner {name}")
    return TANK_MEAN[name]


def edges(first, count):
    """Midpoints of count rising source edges, the first being edge number first."""
    return [FIRST_EDGE + PERIOD * (first + k) for k in range(count)]


def simulate(amplitudes, stop, place, name, spent, header=None, extra=(), phase_detector=True):
    text = deck(amplitudes, stop, f"ampdet {name}", header or common.header(), mean_level(), extra, phase_detector)
    log = common.run(text, place, name)
    seconds = common.cpu_seconds(log)
    if seconds is None:
        raise SystemExit(f"{name}: ngspice printed no analysis time")
    spent.append((name, seconds))
    return common.read_raw(place / "result.raw")


def readings(raw, copies, moments, vddd):
    """amp_high of each copy as the logic reads it: at each rising ref_d crossing of VDDD/2 after the moments."""
    t = raw["time"]
    found, quiet = [], []
    for copy in range(copies):
        c = f"c{copy}"
        rises = common.crossings(t, raw[f"v(d{c})"], vddd / 2, True)
        sampled = [rises[rises > moment][0] for moment in moments if np.any(rises > moment)]
        if len(sampled) != len(moments):
            raise SystemExit(f"copy {copy}: ref_d has too few rising edges")
        found.append(samples(t, raw[f"v(h{c})"], sampled, vddd / 2))
        gap = quiet_before(t, raw[f"v(h{c})"], sampled, vddd / 2)
        if gap is not None:
            quiet.append(gap)
    return found, quiet


def measured_swings(raw, copies, start, stop):
    t = raw["time"]
    return [swing(t, raw[f"v(ipc{k})"], raw[f"v(inc{k})"], start, stop) for k in range(copies)]


def search(place, spent, here, header=None, copies=1, name="search", window=(0.5, 1.5), resolution=0.002,
           phase_detector=True):
    """Trip of each of copies copies by bisection over the window (source amplitudes, V), all in one deck a step."""
    low, high = [window[0]] * copies, [window[1]] * copies
    stop = edges(SETTLE_EDGES + READ_EDGES, 1)[0]
    moments = [m - 0.5e-9 for m in edges(SETTLE_EDGES, READ_EDGES)]
    quiet_all, step = [], 0
    while max(h - l for l, h in zip(low, high)) > resolution:
        probes = [(l + h) / 2 for l, h in zip(low, high)]
        raw = simulate(probes, stop, place, f"{name}{step}", spent, header, phase_detector=phase_detector)
        found, quiet = readings(raw, copies, moments, here["vddd"])
        quiet_all += quiet
        real = measured_swings(raw, copies, moments[0], stop)
        for index, readings_here in enumerate(found):
            if len(readings_here) % 2 == 0:
                raise SystemExit(f"{name}{step}: an even number of readings has no majority")
            # a copy within a millivolt or two of its trip may read both ways; the majority decides
            if np.mean(readings_here) > 0.5:
                high[index] = probes[index]
            else:
                low[index] = probes[index]
        step += 1
    if any(l <= window[0] or h >= window[1] for l, h in zip(low, high)):
        raise SystemExit(f"{name}: a trip lies outside {window[0]:.3f} to {window[1]:.3f} V")
    # the source's amplitude is scaled to the swing at the pins, which the load lowers slightly
    scale = np.array(real) / np.array(probes)
    trips = (np.array(low) + np.array(high)) / 2 * scale
    return trips, raw, quiet_all


def step_down(trip_swing, place, spent, here):
    """Edges from the step of the swing down to just under the trip until amp_high reads low."""
    settle = edges(SETTLE_EDGES, 1)[0]
    moment = settle + 0.5e-9
    low = trip_swing - STEP_BELOW
    extra = [f"vamp amp 0 pwl(0 {STEP_HIGH} {moment:.6e} {STEP_HIGH} {moment + 0.2e-9:.6e} {low:.6g})", "ramp amp 0 1meg"]
    stop = edges(SETTLE_EDGES + STEP_EDGES + 1, 1)[0]
    raw = simulate(["amp"], stop, place, "step", spent, extra=extra)
    before, _ = readings(raw, 1, [moment - PERIOD], here["vddd"])
    if before[0] != [1]:
        raise SystemExit(f"step: amp_high was not high at {STEP_HIGH} V")
    after, quiet = readings(raw, 1, [moment + PERIOD * k for k in range(STEP_EDGES)], here["vddd"])
    held = swing(raw["time"], raw["v(ipc0)"], raw["v(inc0)"], moment + 2e-9, stop)
    return edges_to_fall(after[0]), held, raw, quiet


# ON THE OSCILLATOR

OSCILLATOR_STATES = [(31, 128, 4), (16, 128, 4), (8, 128, 4), (0, 128, 4)]  # coarse, track, prop; least swing first
OSCILLATOR_STOP_NS = 45.0
WATCHED = "v(amp_high) v(ref_d) v(xamp.hold) v(xamp.ref) "


def oscillator_deck():
    """The oscillator deck at fixed codes (bench/osc.py) with the reference path and the detector on the tank."""
    import osc
    text = osc.deck(OSCILLATOR_STATES, "tank", OSCILLATOR_STOP_NS, binary=True, receivers=True)
    lines = [f"vsrc src vss pulse(0 {REF_SWING} 1n 200p 200p 4.8n {PERIOD:g})",
             f"rref src rin {REF_SOURCE:g}", f"cpad rin vss {PAD}",
             "xrb rin ref_a ref_d vdda vddd vss refbuf",
             "xpd ref_a vss vdda early vdda vss bbpd",
             "xamp ind_p ind_n ref_a nbias amp_high vdda vss ampdet",
             "xload ref_a ref_d amp_high vddd vss next_stage"]
    if "ampdet" not in common.cells():
        lines.insert(0, f'.include "{common.ROOT / "spice" / "ampdet.sp"}"')
    marker = "\n.options method=trap"
    if text.count(marker) != 1 or text.count("v(outp) v(outn) ") < 2:
        raise SystemExit("the oscillator deck has changed; the detector is not placed")
    text = text.replace(marker, "\n" + "\n".join(lines + SUBCIRCUITS.strip().splitlines()) + marker)
    return text.replace("v(outp) v(outn) ", WATCHED + "v(outp) v(outn) ")


def oscillator_check(place, spent, here):
    """Swing and amp_high readings of the detector on the oscillator's own tank, one state a code."""
    log = common.run(oscillator_deck(), place, "tank")
    seconds = common.cpu_seconds(log)
    if seconds is None:
        raise SystemExit("tank: ngspice printed no analysis time")
    spent.append(("tank", seconds))
    found = []
    for index, state in enumerate(OSCILLATOR_STATES):
        raw = common.read_raw(place / f"tank_{index}.raw")
        t = raw["time"]
        held = swing(t, raw["v(ind_p)"], raw["v(ind_n)"], t[-1] - 10e-9, t[-1])
        moments = [m for m in edges(2, 3) if m < t[-1] - 1e-9]
        rises = common.crossings(t, raw["v(ref_d)"], here["vddd"] / 2, True)
        sampled = [rises[rises > moment][0] for moment in moments if np.any(rises > moment)]
        if len(sampled) != len(moments):
            raise SystemExit(f"tank state {state}: ref_d has too few rising edges")
        found.append((state, held, samples(t, raw["v(amp_high)"], sampled, here["vddd"] / 2)))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true", help=f"trip of {SAMPLES} mismatched copies at the corner")
    parser.add_argument("--centre", type=float, help="nominal trip (V) about which the mismatch run searches, "
                        "in place of its own search")
    parser.add_argument("--oscillator", action="store_true", help="the detector on the oscillator's tank at four coarse codes")
    options = parser.parse_args()
    here = common.corner()
    place = common.folder("ampdet") / here["name"]
    spent, figures = [], {}

    if options.oscillator:
        place = place.with_name(f"{here['name']}_oscillator")
        place.mkdir(parents=True, exist_ok=True)
        for state, held, readings_here in oscillator_check(place, spent, here):
            print(f"# coarse {state[0]}: swing {held:.4f} V, amp_high {readings_here}")
            figures[f"tank_swing_coarse{state[0]}_v"] = held
            figures[f"tank_amp_high_coarse{state[0]}"] = np.mean(readings_here)
    elif options.mismatch:
        if common.under_signoff():
            raise SystemExit("the mismatch run is by hand only")
        place = place.with_name(f"{here['name']}_mismatch")
        place.mkdir(parents=True, exist_ok=True)
        if options.centre is None:
            nominal, _, _ = search(place, spent, here)
            centre = nominal[0]
            common.report("trip_v", centre)
        else:
            centre = options.centre
        window = (centre - MISMATCH_SPAN, centre + MISMATCH_SPAN)
        trips, _, _ = search(place, spent, here, common.mismatch_header(SEED), SAMPLES, "mismatch", window, MISMATCH_RESOLUTION,
                             phase_detector=False)
        figures["trip_mismatch_mean_v"] = np.mean(trips)
        figures["trip_mismatch_sigma_v"] = np.std(trips, ddof=1)
        figures["trip_mismatch_low_v"] = np.min(trips)
        figures["trip_mismatch_high_v"] = np.max(trips)
        print("# trips: " + " ".join(f"{value:.4f}" for value in trips))
    else:
        place.mkdir(parents=True, exist_ok=True)
        trips, raw, quiet = search(place, spent, here)
        figures["trip_v"] = trips[0]
        common.report("trip_v", trips[0])

        # load on each tank node and supply current, at the last probe
        t = raw["time"]
        window = t > edges(SETTLE_EDGES, 1)[0]
        figures["tank_load_p_ff"] = capacitance(t[window], raw["v(ipc0)"][window], raw["i(vipc0)"][window], FREQUENCY) * 1e15
        figures["tank_load_n_ff"] = capacitance(t[window], raw["v(inc0)"][window], raw["i(vinc0)"][window], FREQUENCY) * 1e15
        cycle = t >= t[-1] - 2 * PERIOD
        figures["supply_ua"] = -np.trapezoid(raw["i(vdda_amp)"][cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0]) * 1e6

        edges_taken, held, _, step_quiet = step_down(trips[0], place, spent, here)
        if edges_taken is None:
            raise SystemExit(f"step: amp_high still high {STEP_EDGES} edges after the step to {held:.4f} V")
        figures["step_swing_v"] = held
        figures["step_edges"] = edges_taken
        found = quiet + step_quiet
        figures["amp_high_quiet_before_sample_ns"] = min(found) * 1e9 if found else float("nan")

    figures["cpu_s"] = sum(seconds for _, seconds in spent)
    for key, value in figures.items():
        if key != "trip_v":
            common.report(key, value)
    for name, seconds in spent:
        print(f"# {name}: {seconds:.1f} s of analysis")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
