import argparse
import math
import sys

import numpy as np

import common

SWING = 1.8  # reference source amplitude at every corner
PAD = "1p"  # estimate of pad, ESD diodes and route on ref_in
SUPPLY_STEP = 0.05  # VDDA moved either way for the sensitivities
SHIFTS = [0.0, -SUPPLY_STEP, SUPPLY_STEP]
EDGE_IN = 11.1e-9  # midpoint of the source's second rising edge, the edge under test
STOP = 17.5e-9  # past the falling edge after it, at which the retiming flop presents the decision
SETTLE_LIMIT = 2e-9
GENERATOR_EDGE = 30e-12
PRESET = 1e-9  # first fb edge this far before or after the first reference edge
SAMPLES = 16
SEED = 11

# The nominal supply narrows from 100 ps to 0.1 ps steps. The shifted supplies join from the nominal's
# 10 ps bracket and stop at 0.2 ps steps, which is enough for their sensitivities. Each level reaches a few
# steps past the bracket before it, because a flip within 0.1 ps of a bracket's edge can land on either side
# of it in a run with other copies beside it.
PLANS = [[(400e-12, 100e-12), (120e-12, 10e-12), (14e-12, 1e-12), (1.6e-12, 0.1e-12)],
         [None, None, (24e-12, 2e-12), (2.8e-12, 0.2e-12)],
         [None, None, (24e-12, 2e-12), (2.8e-12, 0.2e-12)]]
MAX_STEP = 50e-12

# Every run gets the same breakpoints every picosecond from the start of the reference edge to the end of the
# decision. Without them the step pattern follows each run's own copies and the flip moves by about 1 ps.
# The settling run also gets them every 2 ps to 13.5 ns and around the falling edge, so that the latch's and
# the flop's output edges are resolved.
GRID = [(10.95e-9, 11.45e-9, 1e-12)]
SETTLE_GRID = GRID + [(11.452e-9, 13.5e-9, 2e-12), (15.95e-9, 17.0e-9, 2e-12)]

# The fb generator stands for the last TSPC stage's output inverters and has its own supply, so that the detector's
# power leaves it out. The loads are the top level's wire estimates and the gates that follow.
SUBCIRCUITS = """
.subckt divider_output gfb gfbb fb fbb vdiv vss
rfb gfb gfbx 200 $ latch output resistance ahead of the inverter
rfbb gfbb gfbbx 200
xfn fb gfbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 33 to 46 ps edges into the detector (bench)
xfp fb gfbx vdiv vdiv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ Wp/Wn 2 (inverter table)
xbn fbb gfbbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xfn
xbp fbb gfbbx vdiv vdiv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xfp
.ends

.subckt next_stage ref_a ref_d early fb fbb vddd vss
cwa ref_a vss 10f $ wire estimates as at the top level
cwd ref_d vss 30f
cwe early vss 20f
cwf fb vss 6f
cwb fbb vss 6f
xcn clock_root ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ input of a standard-cell clock buffer, about 3 fF
xcp clock_root ref_d vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ with xcn
xmn mux_input ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ the multiplexer's bypass input, minimum gate
xmp mux_input ref_d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ with xmn
xen flop_input early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ a flip-flop's D input, about 2 fF
xep flop_input early vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ with xen
.ends
"""


# DECK

def cells():
    """The whole netlist under signoff, else only the two cells under test, so that other cells in progress stay out."""
    if common.under_signoff():
        return common.netlist()
    return "".join(f'.include "{common.ROOT / "spice" / name}.sp"\n' for name in ("refbuf", "bbpd"))


def generator(early_first, delay):
    """PWL points of the inverter inputs behind fb and fbb: a preset edge, its fall, and the edge under test."""
    first = 1.1e-9 + (-PRESET if early_first else PRESET)
    edges = [(first, True), (first + 5e-9, False), (EDGE_IN + delay, True)]
    behind_fb, behind_fbb = ["0 {vdd}"], ["0 0"]
    for moment, rising in edges:
        start, end = moment - GENERATOR_EDGE / 2, moment + GENERATOR_EDGE / 2
        before, after = ("{vdd}", "0") if rising else ("0", "{vdd}")
        behind_fb += [f"{start:.6e} {before}", f"{end:.6e} {after}"]
        behind_fbb += [f"{start:.6e} {after}", f"{end:.6e} {before}"]
    return " ".join(behind_fb), " ".join(behind_fbb)


def deck(groups, title, grid, header):
    """groups holds (VDDA shift, [(early_first, delay), ...]). Returns the deck and the copies in order."""
    lines = [title, header, cells(),
             f"vsrc src 0 pulse(0 {SWING} 1n 200p 200p 4.8n 10n)",
             "vdiv vdiv 0 {vdd}"]
    marks = []
    for start, stop, step in grid:
        marks += [start + k * step for k in range(int(round((stop - start) / step)) + 1)]
    points = " ".join(f"{moment:.6e} {k % 2}m" for k, moment in enumerate(marks))
    lines += [f"vgrid grid 0 pwl(0 0 {points})", "rgrid grid 0 1meg"]

    order = []
    for group, (shift, copies) in enumerate(groups):
        lines += [f"vrefbuf{group} refbuf{group} 0 {{vdd+{shift}}}", f"vbbpd{group} bbpd{group} 0 {{vdd+{shift}}}",
                  f"vdigital{group} digital{group} 0 {{vddd}}"]
        for early_first, delay in copies:
            name = f"c{len(order)}"
            behind_fb, behind_fbb = generator(early_first, delay)
            lines += [f"rsrc{name} src in{name} 50",
                      f"cpad{name} in{name} 0 {PAD}",
                      f"xrb{name} in{name} a{name} d{name} refbuf{group} digital{group} 0 refbuf",
                      f"xpd{name} a{name} fb{name} fbb{name} e{name} bbpd{group} 0 bbpd",
                      f"vgfb{name} gfb{name} 0 pwl({behind_fb})",
                      f"vgfbb{name} gfbb{name} 0 pwl({behind_fbb})",
                      f"xdrv{name} gfb{name} gfbb{name} fb{name} fbb{name} vdiv 0 divider_output",
                      f"xload{name} a{name} d{name} e{name} fb{name} fbb{name} digital{group} 0 next_stage"]
            order.append((shift, early_first, delay))

    lines += SUBCIRCUITS.strip().splitlines()
    saves = " ".join(f"v(in{c}) v(a{c}) v(d{c}) v(e{c}) v(fb{c}) v(fbb{c}) v(xpd{c}.bbpd_q)"
                     for c in (f"c{k}" for k in range(len(order))))
    currents = " ".join(f"i(vrefbuf{g}) i(vbbpd{g}) i(vdigital{g})" for g in range(len(groups)))
    lines += [".option method=trap", ".control", "set filetype=binary", f"save {saves} {currents}",
              f"tran 1p {STOP:.4e} 0 {MAX_STEP:.4e}", "write result.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", order


# MEASUREMENT

def last_crossing(time_axis, signal, level, before, rising=True):
    found = common.crossings(time_axis, signal, level, rising)
    found = found[found < before]
    if not len(found):
        raise SystemExit(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V before {before * 1e9:.2f} ns")
    return found[-1]


def band_crossing(t, signal, target, band, index):
    """Time between samples index and index + 1 at which the signal crosses the edge of the band around target."""
    outside = signal[index] if abs(signal[index] - target) > band else signal[index + 1]
    edge = target - band if outside < target else target + band
    share = (edge - signal[index]) / (signal[index + 1] - signal[index])
    return t[index] + share * (t[index + 1] - t[index])


def settled(t, signal, target, band, start):
    """Time after start at which the signal last comes within band of target, or start if it never leaves."""
    away = np.nonzero((np.abs(signal - target) > band) & (t > start))[0]
    if not len(away):
        return start
    return band_crossing(t, signal, target, band, away[-1])


def steady(t, signal, target, band, moment):
    """How long the signal stays within band of target before and after moment; None on a side where it never leaves."""
    away = np.abs(signal - target) > band
    before = np.nonzero(away & (t < moment))[0]
    after = np.nonzero(away & (t > moment))[0]
    return (moment - band_crossing(t, signal, target, band, before[-1]) if len(before) else None,
            band_crossing(t, signal, target, band, after[0] - 1) - moment if len(after) else None)


def level(signal, vdda):
    final = signal[-1]
    return 1 if abs(final - vdda) < 0.1 * vdda else 0 if abs(final) < 0.1 * vdda else None


def measure(raw, order, vdd):
    """Timing of the edge under test, the latch's decision and the retimed output of every copy."""
    t = raw["time"]
    results = []
    for index, (shift, early_first, delay) in enumerate(order):
        vdda = vdd + shift
        band = 0.1 * vdda
        name = f"c{index}"
        early = raw[f"v(e{name})"]
        latch = raw[f"v(xpd{name}.bbpd_q)"]
        source = raw[f"v(in{name})"]
        t_in = last_crossing(t, source, SWING / 2, EDGE_IN + 0.5e-9)
        t_a = last_crossing(t, raw[f"v(a{name})"], vdda / 2, EDGE_IN + 0.5e-9)
        t_d = last_crossing(t, raw[f"v(d{name})"], vdd / 2, EDGE_IN + 1e-9)
        t_fb = last_crossing(t, raw[f"v(fb{name})"] - raw[f"v(fbb{name})"], 0.0, EDGE_IN + delay + 0.5e-9)
        falls = common.crossings(t, source, SWING / 2, rising=False)
        if not len(falls[falls > t_in]) or not len(falls[falls < t_in]):
            raise SystemExit(f"copy {index}: no falling reference edge on either side of the edge under test")
        t_fall_before, t_fall = falls[falls < t_in][-1], falls[falls > t_in][0]

        # first decision held by the latch through the reference fall and the fb fall, and by the flop from its
        # own settling to the next fall
        first = vdda if early_first else 0.0
        if np.max(np.abs(latch[(t > 3e-9) & (t < t_in)] - first)) > band:
            raise SystemExit(f"copy {index}: the latch did not hold its first decision through the reference cycle")
        if np.max(np.abs(early[(t > t_fall_before + SETTLE_LIMIT) & (t < t_fall)] - first)) > band:
            raise SystemExit(f"copy {index}: early did not hold the first decision up to the next falling edge")

        decision, retimed = level(latch, vdda), level(early, vdda)
        if decision is not None and retimed is not None and decision != retimed:
            raise SystemExit(f"copy {index}: early ({retimed}) does not follow the latch ({decision})")
        latch_settle = latch_output = early_settle = early_output = None
        if decision is not None:
            latch_settle = settled(t, latch, latch[-1], band, t_in) - t_in
            if decision != early_first:
                moved = common.crossings(t, latch, vdda / 2, rising=bool(decision))
                latch_output = moved[moved > t_in][0] - t_in
        if retimed is not None:
            early_settle = settled(t, early, early[-1], band, t_fall) - t_fall
            if retimed != early_first:
                moved = common.crossings(t, early, vdda / 2, rising=bool(retimed))
                early_output = moved[moved > t_fall][0] - t_fall
        steady_before, steady_after = steady(t, early, first, band, t_d)
        results.append(dict(shift=shift, delay=delay, early_first=early_first, t_in=t_in, t_a=t_a, t_d=t_d,
                            t_fb=t_fb, decision=decision, settle=latch_settle, output=latch_output,
                            early_settle=early_settle, early_output=early_output,
                            steady_before=steady_before, steady_after=steady_after))
    return results


def simulate(groups, vdd, place, name, spent, grid=GRID, header=None):
    text, order = deck(groups, f"bbpd {name}", grid, header or common.header())
    log = common.run(text, place, name)
    seconds = common.cpu_seconds(log)
    if seconds is None:
        raise SystemExit(f"{name}: ngspice printed no analysis time")
    raw = common.read_raw(place / "result.raw")
    results = measure(raw, order, vdd)
    spent.append((name, seconds, results))
    return results, raw


def flip(results, step):
    """Source delay where the decision turns from early to late, and the width of any disorder around it."""
    ordered = sorted(results, key=lambda item: item["delay"])
    delays = [item["delay"] for item in ordered]
    decisions = [item["decision"] for item in ordered]
    if decisions[0] != 1 or decisions[-1] != 0:
        raise SystemExit(f"no flip between {delays[0] * 1e12:.1f} and {delays[-1] * 1e12:.1f} ps: {decisions}")
    last_early = max(d for d, k in zip(delays, decisions) if k == 1)
    first_late = min(d for d, k in zip(delays, decisions) if k == 0)
    unresolved = [d for d, k in zip(delays, decisions) if k is None]
    if last_early < first_late and not unresolved:
        return (last_early + first_late) / 2, 0.0
    low = min([first_late] + unresolved)
    high = max([last_early] + unresolved)
    return (low + high) / 2, high - low + step


def mismatch(here, centre, place, spent):
    """Flip of each of SAMPLES mismatched copies, by bisection from 15 ps either side of the nominal flip."""
    header = common.mismatch_header(SEED)
    low = [centre - 15e-12] * SAMPLES
    high = [centre + 15e-12] * SAMPLES
    delays_seen = None
    while max(h - l for l, h in zip(low, high)) > 0.1e-12:
        probes = [(l + h) / 2 for l, h in zip(low, high)]
        results, _ = simulate([(0.0, [(False, probe) for probe in probes])], here["vdd"], place, "mismatch", spent,
                              header=header)
        # the same seed must give every copy the same devices in every run
        delays = [item["t_a"] - item["t_in"] for item in results]
        if delays_seen is not None and max(abs(a - b) for a, b in zip(delays, delays_seen)) > 0.01e-12:
            raise SystemExit("mismatch: the copies changed between runs")
        delays_seen = delays
        for index, item in enumerate(results):
            if item["decision"] is None:
                raise SystemExit(f"mismatch: copy {index} unresolved at {probes[index] * 1e12:.2f} ps")
            if item["decision"] == 1:
                low[index] = probes[index]
            else:
                high[index] = probes[index]
    if any(l <= centre - 15e-12 or h >= centre + 15e-12 for l, h in zip(low, high)):
        raise SystemExit("mismatch: a flip lies outside 15 ps of the nominal one")
    flips = np.array([(l + h) / 2 + item["t_fb"] - item["delay"] for l, h, item in zip(low, high, results)])
    latch = flips - np.array([item["t_a"] for item in results])
    path = flips - np.array([item["t_in"] for item in results])
    return latch, path


def sweep(plans, vdd, place, spent):
    """Runs the plans level by level. Returns the flip and disorder of every supply and the last level's results."""
    centres = [100e-12] * len(SHIFTS)
    disorder = [0.0] * len(SHIFTS)
    for level in range(len(plans[0])):
        groups, steps = [], {}
        for group, shift in enumerate(SHIFTS[:len(plans)]):
            if plans[group][level] is None:
                continue
            span, step = plans[group][level]
            if plans[group][level - 1] is None:
                centres[group] = centres[0]
            delays = [centres[group] - span / 2 + k * step for k in range(int(round(span / step)) + 1)]
            groups.append((shift, [(delay > centres[group], delay) for delay in delays]))
            steps[group] = step
        results, _ = simulate(groups, vdd, place, f"sweep{level}", spent)
        for group, step in steps.items():
            mine = [item for item in results if item["shift"] == SHIFTS[group]]
            centres[group], disorder[group] = flip(mine, step)
            if disorder[group] > 2 * step and level < len(plans[0]) - 1:
                raise SystemExit(f"sweep{level}: decisions out of order over {disorder[group] * 1e12:.2f} ps")
    return centres, disorder, results


def report(figures, spent):
    total = sum(seconds for _, seconds, _ in spent)
    figures["cpu_s"] = total
    figures["cpu_ms_per_copy_ns"] = total / (sum(len(results) for _, _, results in spent) * STOP * 1e9) * 1e3
    for name, value in figures.items():
        common.report(name, value)
    for name, seconds, results in spent:
        print(f"# {name}: {len(results)} copies, {seconds:.1f} s of analysis")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", action="store_true", help=f"flip spread of {SAMPLES} mismatched copies instead")
    options = parser.parse_args()
    here = common.corner()
    vdd = here["vdd"]
    place = common.folder("bbpd") / here["name"]
    spent = []
    figures = {}

    if options.mismatch:
        if common.under_signoff():
            raise SystemExit("the mismatch sweep runs by hand only")
        place = place.with_name(f"{here['name']}_mismatch")
        place.mkdir(parents=True, exist_ok=True)
        centres, _, _ = sweep([PLANS[0][:2]], vdd, place, spent)
        latch, path = mismatch(here, centres[0], place, spent)
        figures["offset_mismatch_mean_ps"] = np.mean(latch) * 1e12
        figures["offset_mismatch_sigma_ps"] = np.std(latch, ddof=1) * 1e12
        figures["path_offset_mismatch_sigma_ps"] = np.std(path, ddof=1) * 1e12
        figures["offset_mismatch_worst_ps"] = np.max(np.abs(latch - np.mean(latch))) * 1e12
        report(figures, spent)
        return 0

    centres, disorder, results = sweep(PLANS, vdd, place, spent)

    offsets, paths, delays = [], [], []
    for group, shift in enumerate(SHIFTS):
        mine = [item for item in results if item["shift"] == shift]
        # fb crossing against source delay is a straight line, so the flip is read off it
        lag = np.median([item["t_fb"] - item["delay"] for item in mine])
        t_a = np.median([item["t_a"] for item in mine])
        t_in = np.median([item["t_in"] for item in mine])
        offsets.append(centres[group] + lag - t_a)
        paths.append(centres[group] + lag - t_in)
        delays.append(t_a - t_in)
        if group == 0:
            figures["refd_delay_ps"] = (np.median([item["t_d"] for item in mine]) - t_in) * 1e12

    figures["refbuf_delay_ps"] = delays[0] * 1e12
    figures["refbuf_delay_sens_ps_per_v"] = (delays[2] - delays[1]) / (2 * SUPPLY_STEP) * 1e12
    figures["offset_ps"] = offsets[0] * 1e12
    figures["offset_sens_ps_per_v"] = (offsets[2] - offsets[1]) / (2 * SUPPLY_STEP) * 1e12
    figures["path_offset_ps"] = paths[0] * 1e12
    figures["path_offset_sens_ps_per_v"] = (paths[2] - paths[1]) / (2 * SUPPLY_STEP) * 1e12
    figures["disorder_ps"] = max(disorder) * 1e12

    # SETTLING FROM THE OPPOSITE DECISION
    phases = [0.1e-12, 1e-12, 10e-12]
    copies = []
    for phase in phases:
        copies += [(False, centres[0] - phase), (True, centres[0] + phase)]
    results, raw = simulate([(0.0, copies)], vdd, place, "settle", spent, SETTLE_GRID)
    settles = []
    for phase in phases:
        mine = [item for item in results if abs(abs(item["delay"] - centres[0]) - phase) < 1e-16]
        if len(mine) != 2 or any(item["decision"] in (None, item["early_first"]) for item in mine):
            raise SystemExit(f"settle: a copy {phase * 1e12:g} ps from the flip did not change its decision")
        settles.append(max(item["settle"] for item in mine))
        figures[f"latch_settle_{phase * 1e12:g}ps_ps".replace(".", "p")] = settles[-1] * 1e12
    figures["latch_delay_min_ps"] = min(item["output"] for item in results) * 1e12

    # Regeneration slope from 1 to 10 ps, extrapolated to the phase that takes the whole settling budget
    tau = (settles[1] - settles[2]) / math.log(phases[2] / phases[1])
    figures["tau_ps"] = tau * 1e12
    if tau <= 0:
        raise SystemExit("settle: no regeneration slope between 1 and 10 ps")
    figures["window_log10_s"] = math.log10(2 * phases[1]) - (SETTLE_LIMIT - settles[1]) / tau / math.log(10)

    # POWER OVER ONE REFERENCE CYCLE
    t = raw["time"]
    cycle = (t >= 1e-9) & (t <= 11e-9)

    def power(source, level):
        current = raw[f"i({source})"] if f"i({source})" in raw else raw[f"{source}#branch"]
        return -np.trapezoid(current[cycle], t[cycle]) / (t[cycle][-1] - t[cycle][0]) * level / len(copies)

    figures["refbuf_power_uw"] = (power("vrefbuf0", vdd) + power("vdigital0", here["vddd"])) * 1e6
    figures["bbpd_power_uw"] = power("vbbpd0", vdd) * 1e6

    # EDGES
    def edge(signal):
        low = last_crossing(t, signal, 0.1 * vdd, EDGE_IN + 0.6e-9)
        return (last_crossing(t, signal, 0.9 * vdd, EDGE_IN + 0.6e-9) - low) * 1e12

    figures["refa_edge_ps"] = edge(raw["v(ac0)"])
    figures["fb_edge_ps"] = edge(raw["v(fbc0)"])

    # RETIMED OUTPUT, WORST CASE OVER EVERY COPY OF EVERY RUN
    every = [item for _, _, results in spent for item in results]
    for key, worst, figure in (("early_settle", max, "early_settle_after_fall_ps"),
                               ("early_output", min, "early_delay_after_fall_min_ps"),
                               ("steady_before", min, "early_steady_before_refd_ps"),
                               ("steady_after", min, "early_steady_after_refd_ps")):
        found = [item[key] for item in every if item[key] is not None]
        if not found:
            raise SystemExit(f"{figure}: no copy gave it")
        figures[figure] = worst(found) * 1e12

    report(figures, spent)
    bad = [name for name in ("latch_settle_1ps_ps", "latch_settle_10ps_ps", "early_settle_after_fall_ps")
           if figures[name] > SETTLE_LIMIT * 1e12]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
