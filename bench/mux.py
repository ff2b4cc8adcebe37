#!/usr/bin/env python3
import argparse
import resource
import sys

import numpy as np

import common

CYCLE = 10e-9  # reference period, the logic's clock
LOGIC_DELAY = 2e-9  # control lines move this long after a reference rising edge
HS_PERIOD = 312.5e-12
PERIODS = {0: HS_PERIOD, 1: 2 * HS_PERIOD, 2: 4 * HS_PERIOD, 3: 8 * HS_PERIOD, 4: CYCLE}
INPUTS = {0: "clk_hs", 1: "d2", 2: "d4", 3: "d8", 4: "ref_d"}
DIVIDER = {1: 0, 2: 1, 3: 2}  # input and the postdiv enable that starts it
OFF, RESET = "off", "reset"
RELEASE = CYCLE + LOGIC_DELAY  # end of the power-up reset
DUTY_STOP = 8e-9  # clk_hs selected from the start, whole cycles measured after DUTY_SETTLE
DUTY_SETTLE = 4e-9

# Every select entered from above and from below, bypass both ways, power-down from clk_hs and from a divided
# output, and two resets half a d4 period apart with d4 selected, so that one lands while d4 is high.
SEQUENCE = [0, 1, 2, 3, 4, 3, 2, 1, 0, OFF, 2, RESET, RESET, OFF]

# A third of the run for the slow and fast corners: a jump up and bypass, a jump down from the reference,
# power-down from a divided output, and one reset with d4 selected.
SHORT_SEQUENCE = [0, 3, 4, 1, OFF, 2, RESET, OFF]


# SCHEDULE

def schedule(sequence=SEQUENCE):
    """Control-line events of a logic that starts a divider a cycle before selecting it and stops it after the
    acknowledge, as (time, line, level), and the changes as (time, old, new)."""
    events, changes = [], []
    selected, running, cycle, stopped = OFF, set(), 2, None
    events += [(0.0, "rst_n", 0), (0.0, "off", 1), (0.0, "sel0", 0), (0.0, "sel1", 0), (0.0, "sel2", 0),
               (0.0, "en0", 0), (0.0, "en1", 0), (0.0, "en2", 0), (RELEASE, "rst_n", 1)]
    resets = 0
    for step in sequence:
        if step == RESET:
            start = cycle * CYCLE + LOGIC_DELAY + resets * PERIODS[2] / 2
            events += [(start, "rst_n", 0), (start + CYCLE, "rst_n", 1)]
            changes.append((start, selected, RESET))
            resets += 1
            cycle += 4
            stopped = None
            continue
        need = DIVIDER.get(step)
        if need is not None and need not in running:
            cycle += need == stopped
            events.append((cycle * CYCLE + LOGIC_DELAY, f"en{need}", 1))
            running.add(need)
            cycle += 1
        when = cycle * CYCLE + LOGIC_DELAY
        if step == OFF:
            events.append((when, "off", 1))
        else:
            events += [(when, f"sel{bit}", (step >> bit) & 1) for bit in range(3)]
            events.append((when, "off", 0))
        changes.append((when, selected, step))
        cycle += 4 if 4 in (selected, step) else 2
        old = DIVIDER.get(selected)
        if old is not None and old != need:
            events.append((cycle * CYCLE + LOGIC_DELAY, f"en{old}", 0))
            running.discard(old)
        stopped = old
        selected = step
    cycle += 3
    return events, changes, cycle * CYCLE


def pwl(events, line, edge=100e-12):
    """Inverted levels for the line's driver, which is one kit inverter."""
    points, level = [], None
    for when, name, value in sorted(events):
        if name != line:
            continue
        source = 0 if value else 1
        if level is None:
            points.append((0.0, source))
        elif source != level:
            points += [(when, level), (when + edge, source)]
        level = source
    return " ".join(f"{when:.6g} {'{vddd}' if value else 0}" for when, value in points)


# DECK

LINES = ["sel0", "sel1", "sel2", "off", "rst_n", "en0", "en1", "en2"]
PROBES = ["clk_out", "clk_hs", "d2", "d4", "d8", "ref_d", "rst_n", "en0", "en1", "en2",
          "ack0", "ack1", "ack2", "ack3", "ack4"]


def duty_events():
    """clk_hs selected at once, with a short reset to clear the flops' power-up state."""
    events = [(0.0, line, 0) for line in LINES]
    return events + [(0.3e-9, "rst_n", 1)]


def deck(events, stop, raw, max_step):
    lines = ["outmux and postdiv select sequence", common.header(), common.netlist(),
             ".subckt bench_inv a y vdd vss wn=0.42 wp=0.84",
             "XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} nf=1",
             "XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} nf=1",
             ".ends",
             "",
             "* SUPPLIES",
             "vdda vdda 0 {vdd}",
             "vlogic vddd 0 {vddd}",
             "vpostdiv vddd_postdiv 0 {vddd}",
             "vmux vddd_mux 0 {vddd}",
             "",
             "* CLOCKS",
             # 40 ps source edges, squared on VDDA by a chain at fan-out 2 set for 50% duty at tt
             f"vhs hs_source 0 pulse(0 {{vdd}} 50p 40p 40p {HS_PERIOD / 2 - 40e-12:.6g} {HS_PERIOD:.6g})",
             "rhs hs_source hs_a 50",
             "xhs1 hs_a hs_b vdda 0 bench_inv wn=2 wp=5",
             "xhs2 hs_b clk_hs vdda 0 bench_inv wn=4 wp=8.5",
             # the reference through 50 ohm with 200 ps edges, and a receiver's two inverters
             f"vref ref_source 0 pulse(0 {{vddd}} 1n 200p 200p {CYCLE / 2 - 200e-12:.6g} {CYCLE:.6g})",
             "rref ref_source ref_a 50",
             "xref1 ref_a ref_b vddd 0 bench_inv wn=0.84 wp=1.68",
             "xref2 ref_b ref_d vddd 0 bench_inv wn=1.68 wp=3.36",
             "",
             "* LOGIC OUTPUTS"]
    for line in LINES:
        lines += [f"v{line} {line}_source 0 pwl({pwl(events, line)})",
                  f"x{line} {line}_source {line} vddd 0 bench_inv"]
    lines += ["",
              "* BLOCKS",
              "xpostdiv clk_hs en0 en1 en2 d2 d4 d8 vddd_postdiv 0 postdiv",
              "xmux clk_hs d2 d4 d8 ref_d sel0 sel1 sel2 off rst_n ack0 ack1 ack2 ack3 ack4 clk_out vddd_mux 0 outmux",
              "",
              "* LOADS",
              # 50 fF pad load, MIM of 25 um2
              "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
              *[f"xack{index} ack{index} ack{index}_logic vddd 0 bench_inv" for index in range(5)],
              "",
              f".save {' '.join(f'v({name})' for name in PROBES)} i(vpostdiv) i(vmux)",
              ".options method=trap",
              f".tran 2p {stop:.6g} 0 {max_step:.3g}",
              ".control",
              "run",
              "set filetype=binary",
              f"write {raw}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def phases(time, signal, level):
    """Every whole high and low phase as (start, width, high)."""
    rises = common.crossings(time, signal, level, True)
    falls = common.crossings(time, signal, level, False)
    edges = sorted([(when, True) for when in rises] + [(when, False) for when in falls])
    for (start, high), (end, next_high) in zip(edges, edges[1:]):
        if high == next_high:
            raise ValueError(f"two {'rising' if high else 'falling'} edges in a row at {start:.4g} s")
    return [(start, end - start, high) for (start, high), (end, _) in zip(edges, edges[1:])]


def involved(old, new):
    """Inputs whose clocks take part in a change: both, the running one for off, the selected one for reset."""
    return [step for step in (old, new) if step in PERIODS]


def runts(pulses, changes, stop, start=0.0):
    """Phases shorter than 90% of the shorter half period of the clocks in their change, and high phases of
    any length where no clock is involved. Phases before start, the power-up reset, are not counted."""
    count, found = 0, []
    bounds = [when for when, _, _ in changes] + [stop]
    windows = [(start, bounds[0], [])] + [(bounds[index], bounds[index + 1], involved(old, new))
                                           for index, (_, old, new) in enumerate(changes)]
    for begin_window, end, clocks in windows:
        limit = 0.9 * min(PERIODS[step] for step in clocks) / 2 if clocks else np.inf
        for begin, width, high in pulses:
            if begin_window <= begin < end and width < limit and (clocks or high):
                count += 1
                found.append((begin, width, high))
    return count, found


def level_at(time, signal, when):
    return float(np.interp(when, time, signal))


def steady(changes, stop):
    """Each change's settled selection and the span at its end where the output must show it."""
    spans, selected = [], OFF
    for index, (when, old, new) in enumerate(changes):
        end = changes[index + 1][0] if index + 1 < len(changes) else stop
        selected = old if new == RESET else new
        span = 2 * CYCLE if selected == 4 else 5e-9
        spans.append((selected, end - span, end))
    return spans


def wrong_windows(wave, changes, stop, vddd):
    """Windows whose settled output is not the selected clock, or whose acknowledges disagree with it."""
    time, out, wrong = wave["time"], wave["v(clk_out)"], []
    rises = common.crossings(time, out, vddd / 2, True)
    for selected, start, end in steady(changes, stop):
        inside = rises[(rises >= start) & (rises < end)]
        if selected == OFF:
            good = inside.size == 0
        else:
            periods = np.diff(inside)
            good = periods.size > 0 and np.all(np.abs(periods / PERIODS[selected] - 1) < 0.03)
        acks = [level_at(time, wave[f"v(ack{index})"], end - 1e-9) > vddd / 2 for index in range(5)]
        good = good and acks == [index == selected for index in range(5)]
        if not good:
            wrong.append((selected, start, end))
    return wrong


def order_errors(wave, events, changes, vddd):
    """Dividers selected before they run, or stopped before the acknowledge of the input they feed is low."""
    time, errors = wave["time"], []
    for when, old, new in changes:
        if new in DIVIDER:
            clock = wave[f"v({INPUTS[new]})"]
            recent = (time > when - 3e-9) & (time < when)
            if np.ptp(clock[recent]) < vddd / 2:
                errors.append((when, f"{INPUTS[new]} not running when selected"))
    for when, line, value in events:
        if line.startswith("en") and value == 0 and when > 0:
            fed = int(line[2:]) + 1
            if level_at(time, wave[f"v(ack{fed})"], when) > vddd / 2:
                errors.append((when, f"{line} stopped with ack{fed} high"))
    return errors


def duty(time, signal, level, start):
    """Mean high time over mean period, in percent, of the whole cycles that begin after start."""
    cycles = [(width, high) for begin, width, high in phases(time, signal, level) if begin >= start]
    highs = [width for width, high in cycles if high]
    lows = [width for width, high in cycles if not high]
    if min(len(highs), len(lows)) < 4:
        raise ValueError(f"only {len(highs)} high and {len(lows)} low phases after {start:.3g} s")
    return 100 * float(np.mean(highs)) / (float(np.mean(highs)) + float(np.mean(lows)))


def power(wave, changes, stop, vddd, source, selected_input):
    """Mean power of one supply over the settled windows of one selection, in mW."""
    time, current, total, span = wave["time"], -wave[f"i({source})"], 0.0, 0.0
    for selected, start, end in steady(changes, stop):
        if selected == selected_input:
            inside = (time >= start) & (time <= end)
            total += np.trapezoid(current[inside], time[inside])
            span += time[inside][-1] - time[inside][0]
    return 1e3 * vddd * total / span


# MAIN

def simulate(events, stop, place, name, max_step):
    """Run one deck and return its waveforms and the CPU seconds that ngspice used, model loading included."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run(deck(events, stop, f"{name}.raw", max_step), place, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return common.read_raw(place / f"{name}.raw"), after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    parser = argparse.ArgumentParser(description="outmux and postdiv select sequence and duty cycle")
    parser.add_argument("--short", action="store_true", help="the shorter select sequence")
    short = parser.parse_args().short
    vddd = common.corner()["vddd"]
    place = common.folder("mux")

    # SELECT SEQUENCE
    # 20 ps steps place an edge to about 1 ps, against runt margins of 15 ps and more.
    events, changes, stop = schedule(SHORT_SEQUENCE if short else SEQUENCE)
    wave, sequence_cpu = simulate(events, stop, place, "mux", 20e-12)
    pulses = phases(wave["time"], wave["v(clk_out)"], vddd / 2)
    count, found = runts(pulses, changes, stop, RELEASE)
    wrong = wrong_windows(wave, changes, stop, vddd)
    errors = order_errors(wave, events, changes, vddd)
    for begin, width, high in found:
        print(f"# runt {'high' if high else 'low'} {width * 1e12:.1f} ps at {begin * 1e9:.3f} ns", file=sys.stderr)
    for selected, start, end in wrong:
        print(f"# output or acknowledge wrong for {selected} in {start * 1e9:.1f} to {end * 1e9:.1f} ns", file=sys.stderr)
    for when, reason in errors:
        print(f"# order error at {when * 1e9:.1f} ns: {reason}", file=sys.stderr)

    # DUTY CYCLE
    # Duty needs 2 ps steps: at 5 ps it read 0.05% high, at 20 ps 0.6%.
    duty_wave, duty_cpu = simulate(duty_events(), DUTY_STOP, place, "mux_duty", 2e-12)
    time = duty_wave["time"]

    common.report("runt_pulses", count)
    common.report("changes", len(changes))
    common.report("wrong_windows", len(wrong))
    common.report("order_errors", len(errors))
    common.report("duty_pct", duty(time, duty_wave["v(clk_out)"], vddd / 2, DUTY_SETTLE))
    common.report("duty_in_pct", duty(time, duty_wave["v(clk_hs)"], vddd / 2, DUTY_SETTLE))
    common.report("mux_power_mw", power(wave, changes, stop, vddd, "vmux", 0))
    common.report("postdiv_stopped_mw", power(wave, changes, stop, vddd, "vpostdiv", 0))
    common.report("postdiv_d8_mw", power(wave, changes, stop, vddd, "vpostdiv", 3))
    common.report("sequence_ns", stop * 1e9)
    common.report("sequence_cpu_s", sequence_cpu)
    common.report("sequence_cpu_s_per_ns", sequence_cpu / (stop * 1e9))
    common.report("duty_cpu_s", duty_cpu)
    if wrong or errors:
        raise SystemExit("mux: the run did not show the selected clocks in the order the logic must keep")


if __name__ == "__main__":
    main()
