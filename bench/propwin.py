#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import div  # noqa: E402
import threshold  # noqa: E402

FREQUENCY = 3.2e9
PERIOD = threshold.REFERENCE_PERIOD
STEP = threshold.STEP
RELEASE = 0.5e-9             # divider restart released, every preset at 0
REFERENCE_EDGE = 200e-12
LOGIC_DELAY = 0.4e-9         # prop_en changes this long after the reference edge at the source
LOGIC_EDGE = 100e-12
PHASE = 3e-12                # divided edge early (+) or late (-) of the detector's threshold
DUTIES = (0.45, 0.55)
ENABLES = (1, 2, 4, 0)       # pairs that follow early after each decision; the last decision keeps 0
FIRST_DIVIDED = 2.5e-9       # past the first divided edge after the restart
GUARD = 0.3e-9               # a line edge must come within this of the window edge that causes it
LINE_WIRE = "6f"             # 30 um to the oscillator's line buffers
PROP = [f"prop{i}" for i in range(8)]
EN = [f"en{i}" for i in range(4)]
CELLS = ("outbuf", "div2", "refbuf", "bbpd", "propwin")

# The proportional units are the vco cell's own, with their varactors on the bench's ideal tank nodes.
# Next stages of ref_d and early come from the threshold bench, since they are the product's.
SUBCIRCUITS = div.SUBCIRCUITS + threshold.LOADS


# DECK

def cells():
    if common.under_signoff():
        return common.netlist()
    # the schematic vco cell for its proportional unit, even where VCO_NETLIST names a flat extracted core
    files = [common.cell_file(cell) for cell in CELLS] + [common.ROOT / "spice" / "vco.sp"]
    return "".join(f'.include "{path}"\n' for path in files)


def pwl(points, supply):
    """PWL corners on the 10 fs grid of threshold.pwl, with levels as shares of a supply parameter."""
    return " ".join(f"{int(round(time * 1e14))}e-14 {{{level}*{supply}}}" for time, level in points)


def pulse_points(rises, highs, edge):
    """A waveform low at 0, up at each rise (midpoint), down at rise plus its high time."""
    points = [(0.0, 0)]
    for rise, high in zip(rises, highs):
        for middle, low, top in ((rise, 0, 1), (rise + high, 1, 0)):
            points += [(middle - edge / 2, low), (middle + edge / 2, top)]
    return points


def enable_points(changes, bit):
    """The inverted level of prop_en[bit], which the logic inverter on vddd turns back, at each change."""
    points, level = [(0.0, 1)], 1
    for moment, pairs in changes:
        wanted = 0 if pairs > bit else 1
        if wanted != level:
            points += [(moment, level), (moment + LOGIC_EDGE, wanted)]
            level = wanted
    return points


def deck(title, rises, duty, changes, stop):
    reference = pwl(pulse_points(rises, [duty * PERIOD] * len(rises), REFERENCE_EDGE), "vdd")
    lines = [title, common.header(), cells(), SUBCIRCUITS,
             "vanalog vdda 0 {vdd}", "vdigital vddd 0 {vddd}", "vbias_ref vref 0 {vdd}",
             "xbias nbias vref 0 bench_bias", div.tank(FREQUENCY, div.SWING, div.COMMON_MODE),
             "* BUFFER AND DIVIDER",
             "xbuf inp inn vddd clk_fb clk_hs nbias vdda 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
             f"vrestart restart_n 0 pwl({pwl([(0.0, 0), (RELEASE, 0), (RELEASE + LOGIC_EDGE, 1)], 'vddd')})",
             "xrestart restart_n rst vddd 0 bench_logic", "vpreset pre 0 0",
             "xdiv1 clk_fb rst pre q1 q1b vdda 0 div2", "xdiv2 q1 rst pre q2 q2b vdda 0 div2",
             "xdiv3 q2 rst pre q3 q3b vdda 0 div2", "xdiv4 q3 rst pre q4 q4b vdda 0 div2",
             "xdiv5 q4 rst pre fb fbb vdda 0 div2",
             "cw_clk_fb clk_fb 0 8f", "cw_q4 q4 0 4f",
             "* REFERENCE AND DETECTOR",
             f"vreference ref_source 0 pwl({reference})",
             "rreference ref_source ref_in 50",
             "xref ref_in ref_a ref_d vdda vddd 0 refbuf",
             "xpd ref_a fb fbb early vdda 0 bbpd",
             "xloads ref_a ref_d early fb fbb vddd 0 threshold_loads",
             "* WINDOW AND LINES"]
    for bit, name in enumerate(EN):
        lines += [f"v{name} {name}_n 0 pwl({pwl(enable_points(changes, bit), 'vddd')})",
                  f"x{name} {name}_n {name} vddd 0 bench_logic"]
    lines.append(f"xwin q4 fb early {' '.join(EN)} {' '.join(PROP)} vdda 0 propwin")
    for name in PROP:
        lines += [f"xunit_{name} sp sn {name} vdda 0 vco_prop_unit", f"cw_{name} {name} 0 {LINE_WIRE}"]
    saves = ("v(clk_fb) v(q1) v(q2) v(q3) v(q4) v(fb) v(fbb) v(ref_a) v(early) v(xwin.early_a) v(xwin.early_b) "
             "v(xwin.window) " + " ".join(f"v({name})" for name in EN + PROP))
    lines += [".option method=trap", ".control", "set filetype=binary", f"save {saves}",
              f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", "write propwin.raw", "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def edges(time, signal, level):
    """Rising and falling crossings; a signal with no crossing at all raises."""
    rising = common.crossings(time, signal, level, rising=True)
    falling = common.crossings(time, signal, level, rising=False)
    if not len(rising) and not len(falling):
        raise ValueError("the signal never crosses its threshold")
    return rising, falling


def windows(time, window, level):
    """(open, close) of every complete window: a rise of the window node and the fall after it."""
    opens, closes = edges(time, window, level)
    pairs = []
    for moment in opens:
        later = closes[closes > moment]
        if len(later):
            pairs.append((moment, later[0]))
    if not pairs:
        raise ValueError("no complete window")
    return pairs


def cycle_position(clock, start, moment):
    """Oscillator cycles from start to moment: clock rising edges after start up to moment, plus the share of the
    cycle in which moment lies."""
    clock = np.asarray(clock, float)
    after = clock[clock > start]
    count = int(np.sum(after <= moment))
    if count == 0 or count >= len(after):
        raise ValueError("the moment lies outside the clock edges seen after the start")
    last, following = after[count - 1], after[count]
    return count + (moment - last) / (following - last)


def last_change(time, signal, level, band, moment, since):
    """The last time in (since, moment) at which the signal was outside band of its level at moment, or None."""
    final = np.interp(moment, time, signal)
    if abs(final - level) > band:
        raise ValueError(f"the signal sits at {final:.3f} V, away from both rails, at {moment * 1e9:.3f} ns")
    away = np.nonzero((np.abs(signal - final) > band) & (time > since) & (time < moment))[0]
    if not len(away):
        return None
    index = away[-1]
    edge = final - band if signal[index] < final else final + band
    share = (edge - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def runts(time, line, level, centre_high, pairs, guard, share=0.9):
    """Line edges that do not follow a window edge within guard, and pulses shorter than share of their window."""
    rising, falling = common.crossings(time, line, level), common.crossings(time, line, level, rising=False)
    leave, back = (falling, rising) if centre_high else (rising, falling)
    opens = np.array([open_ for open_, _ in pairs])
    closes = np.array([close for _, close in pairs])

    def follows(moments, causes):
        return sum(1 for moment in moments if not np.any((moment - causes >= 0) & (moment - causes <= guard)))

    count = follows(back, closes)
    for moment in leave:
        returns = back[back > moment]
        owner = [(open_, close) for open_, close in pairs if 0 <= moment - open_ <= guard]
        if not len(returns) or not owner:
            count += 1
            continue
        open_, close = owner[0]
        if returns[0] - moment < share * (close - open_):
            count += 1
    return count


def off_centre(time, lines, level_high, pairs, guard):
    """Samples, over all lines, outside every window (plus guard after its close) at which a line is not within a
    tenth of the supply of its centre level: high for the first half of the lines, low for the rest."""
    outside = np.ones_like(time, dtype=bool)
    for open_, close in pairs:
        outside &= ~((time >= open_) & (time <= close + guard))
    count = 0
    for index, line in enumerate(lines):
        target = level_high if index < len(lines) // 2 else 0.0
        count += int(np.sum(np.abs(line[outside] - target) > 0.1 * level_high))
    return count


def expected_lines(enabled, early):
    """Line levels inside the window: pair i off-centre when enabled, centre-on line low when late, centre-off
    line high when early."""
    first = [not (on and not early) for on in enabled]
    second = [on and early for on in enabled]
    return first + second


# RUNS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(place, name, rises, duty, changes, stop):
    common.run(deck(f"propwin {name}", rises, duty, changes, stop), place / name, name)
    return common.read_raw(place / name / "propwin.raw")


def pilot(here, place, count):
    """The first count divided edges after the restart, and the reference buffer's delay from the source's
    midpoint to ref_a. The divided edges are read, not extrapolated, because the buffer's AC-coupled input
    is still settling and moves them by a few picoseconds over the run."""
    first = 1.0e-9
    wave = simulate(place, "pilot", [first], 0.5, [], FIRST_DIVIDED + count * PERIOD)
    time, vdd = wave["time"], here["vdd"]
    divided = common.crossings(time, wave["v(fb)"], vdd / 2)
    reference = common.crossings(time, wave["v(ref_a)"], vdd / 2)
    if len(divided) < count or not len(reference):
        raise ValueError(f"pilot: {len(divided)} divided edges and {len(reference)} reference edges seen")
    if np.any(np.abs(np.diff(divided) - PERIOD) > 0.05 * PERIOD):
        raise ValueError("pilot: the divided edges are not a reference period apart")
    return divided[:count], reference[0] - first


def schedule(divided, delay, threshold_s, signs):
    """Source midpoints of the reference edges that put each divided edge PHASE early (+1) or late (-1) of the
    threshold, and the prop_en changes after them."""
    rises = divided - threshold_s + np.array(signs) * PHASE - delay
    changes = [(rise + LOGIC_DELAY, pairs) for rise, pairs in zip(rises, ENABLES)]
    return list(rises), changes


def measure(wave, vdd, vddd):
    time = wave["time"]
    level = vdd / 2
    pairs = windows(time, wave["v(xwin.window)"], level)
    clock = common.crossings(time, wave["v(clk_fb)"], level)
    divided = common.crossings(time, wave["v(fb)"], level)
    lines = [wave[f"v({name})"] for name in PROP]
    found = {"lengths": [], "opens": [], "delays": [], "margins": [], "wrong": 0, "after_clock": [], "shares": [],
             "states": []}
    since = 0.0
    for open_, close in pairs:
        start = divided[divided < open_]
        if not len(start):
            since = close
            continue
        start = start[-1]
        found["opens"].append(cycle_position(clock, start, open_))
        found["lengths"].append(cycle_position(clock, start, close) - cycle_position(clock, start, open_))
        found["delays"].append(open_ - start)

        # the clk_fb edge that makes the next divided edge, traced back through the stages
        following = divided[divided > close - GUARD]
        if len(following):
            cause = following[0]
            for stage in ("q4", "q3", "q2", "q1", "clk_fb"):
                rises = common.crossings(time, wave[f"v({stage})"], level)
                cause = rises[rises < cause][-1]
            found["after_clock"].append(close - cause)

        # decision settled at the gates before the window opens
        changed = []
        for node in ("v(early)", "v(xwin.early_a)", "v(xwin.early_b)"):
            rail = vdd if np.interp(open_, time, wave[node]) > level else 0.0
            moment = last_change(time, wave[node], rail, 0.1 * vdd, open_, since)
            if moment is not None:
                changed.append(moment)
        if changed:
            found["margins"].append(open_ - max(changed))

        # line levels in the middle of the window
        middle = (open_ + close) / 2
        enabled = [np.interp(middle, time, wave[f"v({name})"]) > vddd / 2 for name in EN]
        early = np.interp(middle, time, wave["v(early)"]) > level
        levels = [np.interp(middle, time, line) > level for line in lines]
        found["wrong"] += sum(a != b for a, b in zip(levels, expected_lines(enabled, early)))
        found["states"].append((open_, sum(enabled), early, levels))
        for index, line in enumerate(lines):
            if enabled[index % 4]:
                leave, back = (common.crossings(time, line, level, rising=index >= 4),
                               common.crossings(time, line, level, rising=index < 4))
                leave = leave[(leave >= open_) & (leave <= open_ + GUARD)]
                back = back[(back >= close) & (back <= close + GUARD)]
                if len(leave) and len(back) and (levels[index] != (index < 4)):
                    found["shares"].append((back[0] - leave[0]) / (close - open_))
        since = close
    if not found["lengths"]:
        raise ValueError("no window after a divided edge")
    found["runts"] = sum(runts(time, line, level, index < 4, pairs, GUARD) for index, line in enumerate(lines))
    found["off_centre"] = off_centre(time, lines, vdd, pairs, GUARD)
    found["windows"] = pairs
    return found


def main():
    parser = argparse.ArgumentParser(description="Window and line gates behind the transistor divider and detector")
    parser.add_argument("--corner", help="corner name, instead of $CORNER")
    options = parser.parse_args()
    if options.corner:
        os.environ["CORNER"] = options.corner
    here = common.corner()
    place = common.folder("propwin")
    before = child_cpu()
    figures = {}
    try:
        detector = threshold.detector_threshold(place / "threshold", STEP)
        divided, delay = pilot(here, place, len(ENABLES) + 1)
        figures["threshold_ps"] = detector["threshold_s"] * 1e12
        figures["refbuf_delay_ps"] = delay * 1e12
        results = []
        for duty in DUTIES:
            signs = [(-1) ** index * (1 if duty < 0.5 else -1) for index in range(len(ENABLES) + 1)]
            rises, changes = schedule(divided, delay, detector["threshold_s"], signs)
            stop = divided[-1] + PERIOD + 0.5e-9
            wave = simulate(place, f"duty{round(duty * 100)}", rises, duty, changes, stop)
            found = measure(wave, here["vdd"], here["vddd"])
            results.append(found)
            tag = f"{round(duty * 100)}"
            if not found["margins"]:
                raise ValueError(f"duty {tag}%: early never changed before a window")
            figures[f"early_margin_{tag}_ns"] = min(found["margins"]) * 1e9
            figures[f"early_changes_{tag}"] = len(found["margins"])
            print(f"# duty {tag}%: {len(found['lengths'])} windows, {len(found['margins'])} with a new decision")
            for open_, pairs, early, levels in found["states"]:
                print(f"#   window at {open_ * 1e9:.3f} ns: {pairs} pairs, {'early' if early else 'late'}, "
                      f"lines {''.join(str(int(level)) for level in levels)}")
    except (common.SimulationError, ValueError, IndexError, KeyError, OSError) as failure:
        print(f"propwin: {failure}", file=sys.stderr)
        return 1

    lengths = [value for found in results for value in found["lengths"]]
    opens = [value for found in results for value in found["opens"]]
    delays = [value for found in results for value in found["delays"]]
    shares = [value for found in results for value in found["shares"]]
    after = [value for found in results for value in found["after_clock"]]
    if not shares or not after:
        print("propwin: no line pulse or no following divided edge to measure", file=sys.stderr)
        return 1
    figures["window_cycles_min"] = min(lengths)
    figures["window_cycles_max"] = max(lengths)
    figures["window_open_cycles_min"] = min(opens)
    figures["window_open_cycles_max"] = max(opens)
    figures["window_open_ns_min"] = min(delays) * 1e9
    figures["window_open_ns_max"] = max(delays) * 1e9
    figures["window_close_after_clock_ps_max"] = max(after) * 1e12
    figures["pulse_share_min"] = min(shares)
    figures["pulse_share_max"] = max(shares)
    figures["runts"] = sum(found["runts"] for found in results)
    figures["wrong_lines"] = sum(found["wrong"] for found in results)
    figures["off_centre_samples"] = sum(found["off_centre"] for found in results)
    figures["cpu_s"] = child_cpu() - before
    for name, value in figures.items():
        common.report(name, value)
    bad = figures["runts"] or figures["wrong_lines"] or figures["off_centre_samples"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
