#!/usr/bin/env python3

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402
import timing  # noqa: E402

SAMPLES = 20  # by hand, seeds 1 to SAMPLES
# Codes that put the extracted core at 3.2 GHz at each locked corner (the loop bench's fit, proportional at
# half scale). Other corners take the oscillator bench's preset.
CODES = {"tt": (13, 159, 4), "ss_hot": (5, 123, 4), "ff_cold": (24, 98, 4)}
# At 10 ps clk_out moved by -0.15% at tt and -0.03% at ss_hot against 5 ps, and the tank read 0.25% slower, at
# about half the CPU (runs duty/E_* and E10_*, nominal).
STEP_PS = 10.0
# clk_hs moves by 5% in the first 4 ns after the tank starts. A slower tail follows, which the bench does not
# wait out: with the buffer's rail held at its settled level, clk_out still moved by -0.05%/ns at tt and
# -0.2%/ns at ss_hot between 7 and 15 ns (runs duty/long_*, nominal).
SETTLE_NS = 6.0
CYCLES = 5  # whole periods of clk_out measured after settling, within 0.01% of ten at ss_hot (run duty/E5c_ss_hot)
STOP_NS = 8.1  # room for CYCLES + 1 periods at 3.0 GHz
RESET_NS = 1.5  # multiplexer reset released, after the stopped post-dividers have come to rest
KICK_START_PS = 20.0  # start of the tank's kick
# The buffer's filtered rail settles with a time constant of 10 to 14 ns once the buffer switches, and moved
# clk_out by about 0.08% a mV at ss_hot, so the operating point holds it at the rail's settled level at each
# locked corner (three-point exponential fits over 3 to 9.8 ns, outmux with the 3.5/7.8 input inverter, runs
# duty/stage/C_*_s0). The crossings start from the rail's static level instead.
RAIL_V = {"tt": 1.645, "ss_hot": 1.544, "ff_cold": 1.752}
RAIL_DRIFT_MV = 2.0  # largest move of the rail's mean across the window; a level 17 mV off moves 2 mV over five periods


# DECK

def output_path():
    """The oscillator bench's output path, with the multiplexer's reset driven through a logic inverter.

    The stopped post-dividers start from their own operating point (d4 ran on for a nanosecond at seed 1, tt),
    and a channel's flops clear only while its clock is high. An enable that the operating point left set on a
    channel whose clock never runs (d8 there) shuts clk_hs out for good, so reset is held until RESET_NS and
    the enable flops of the divided channels start cleared."""
    lines = oscillator.buffer_lines()
    tied = [index for index, line in enumerate(lines) if line.startswith("xmux ")]
    if len(tied) != 1 or " vss vddd ack0 " not in lines[tied[0]]:
        raise ValueError("the oscillator bench's multiplexer line has changed; its reset input is not found")
    lines[tied[0]] = lines[tied[0]].replace(" vss vddd ack0 ", " vss rst_n ack0 ")
    return lines + [".subckt duty_inv a y vdd vss",
                    "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1",
                    "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1",
                    ".ends",
                    f"vreset reset_source vss pwl(0 {{vddd}} {RESET_NS:g}n {{vddd}} {RESET_NS + 0.1:g}n 0)",
                    "xreset reset_source rst_n vddd vss duty_inv",
                    ".ic " + " ".join(f"v(xmux.xch{channel}.flopped)=0" for channel in range(1, 4)),
                    *operating_point_lines()]


def operating_point_lines():
    """The converter outputs held through the transient's operating point, and the tank's kick after it.

    At DC the buffer's AC-coupled converters sit at their replica's trip point, which is also the metastable
    point of the complement keeper between bp and bn, and every stage after them sits near its own threshold.
    The operating point is held at the state that the buffer's holders give when it is off (bp high, bn low),
    with the rail at its settled level, and the holds are released at time zero. An operating point that still
    falls back on ngspice's pseudo-transient drops the holds, and the rail check then fails the sample."""
    kick = KICK_START_PS * 1e-12
    rail = RAIL_V.get(common.corner_name())
    return [".ic v(xbuf.bp)={vdd} v(xbuf.bn)=0" + (f" v(xbuf.vfil)={rail:g}" if rail else ""),
            f"ikick ind_p ind_n pwl(0 0 {kick:.3e} 0 {kick + 10e-12:.3e} 2m {kick + 50e-12:.3e} 2m {kick + 60e-12:.3e} 0)"]


def header(seed):
    """Signoff's header when it runs the bench, else the corner's mismatch section and seed, as signoff writes them.

    Seed 0 draws no mismatch. The kit draws each device's deviation in netlist order, so any change to a
    schematic gives every seed another sample."""
    if common.under_signoff() or not seed:
        return common.header()
    here = common.corner()
    lines = [f".lib {common.KIT / 'sky130.lib.spice'} {here['process']}_mm"]
    # The kit's sections pair every process with nominal passives, so the corner's own are loaded after them.
    for kind in ("res", "cap"):
        if here.get(kind, "nom") != "nom":
            lines.append(f".include {common.KIT / 'continuous' / f'parameters_{kind}_{here[kind]}.spice'}")
    lines += [f".option seed={seed}", f".temp {here['temp']}", f".param vdd={here['vdd']} vddd={here['vddd']}"]
    return "\n".join(lines) + "\n"


def netlist(cells=None):
    """The cells as signoff gives them, or the project's schematics, or copies of them in a folder (by hand)."""
    if common.under_signoff() or cells is None:
        return common.netlist()
    names = common.cells()
    missing = [name for name in names if not (Path(cells) / f"{name}.sp").is_file()]
    if missing:
        raise ValueError(f"{cells} lacks {', '.join(missing)}")
    return "".join(f'.include "{Path(cells).resolve() / name}.sp"\n' for name in names)


def deck(seed, tag, codes=None, stop_ns=STOP_NS, step_ps=STEP_PS, cells=None):
    """The oscillator at fixed codes driving the output path into clk_out's pad load, one mismatch sample.

    The banks are merged into binary groups (oscillator.binary_vco), which the fixed codes allow."""
    coarse, track, prop = codes or corner_codes()
    lines = [f"duty bench {tag}", header(seed), netlist(cells), oscillator.binary_cell(),
             f".param code_c={coarse} code_t={track} code_p={prop}",
             *oscillator.supply_lines(binary=True)]
    lines += oscillator.core_lines(binary=True)
    lines += output_path()
    # A .ic on the tank pinned the cross-coupled pair off balance, so it starts from a 100 fC kick instead.
    lines += [f".options method=trap klu gmin={oscillator.GMIN:g}", ".control", "set filetype=binary"]
    lines += [f"tran {step_ps:g}p {stop_ns:g}n 0 {step_ps:g}p",
              f"write {tag}.raw v(clk_out) v(clk_hs) v(outp) v(outn) v(xbuf.vfil)",
              "rusage",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def corner_codes():
    return CODES.get(common.corner_name(), osc.PRESET)


# MEASUREMENT

def window(time, signal, level, settle_s, cycles):
    """The span from the first rising edge after settling to the rising edge cycles periods later."""
    rises = common.crossings(time, signal, level, rising=True)
    rises = rises[rises >= settle_s]
    if rises.size < cycles + 1:
        raise common.SimulationError(f"{rises.size} rising edges after {settle_s * 1e9:g} ns, {cycles + 1} needed")
    return rises[0], rises[cycles]


def measure(path, vddd, settle_ns=SETTLE_NS, cycles=CYCLES):
    """Duty cycle of clk_out and clk_hs, and the frequency of clk_out, over whole periods after settling."""
    wave = common.read_raw(path)
    time = wave["time"]
    level = vddd / 2
    start, stop = window(time, wave["v(clk_out)"], level, settle_ns * 1e-9, cycles)
    # a few points either side, so the edges that bound the window are interpolated from their own samples
    margin = 0.25 * (stop - start) / cycles
    inside = (time >= start - margin) & (time <= stop + margin)
    figures = {"duty_pct": timing.duty_cycle(time[inside], wave["v(clk_out)"][inside], level),
               "f_ghz": cycles / (stop - start) / 1e9}
    start_hs, stop_hs = window(time, wave["v(clk_hs)"], level, settle_ns * 1e-9, cycles)
    inside = (time >= start_hs - margin) & (time <= stop_hs + margin)
    figures["clk_hs_duty_pct"] = timing.duty_cycle(time[inside], wave["v(clk_hs)"][inside], level)
    figures["mux_share_pct"] = figures["duty_pct"] - figures["clk_hs_duty_pct"]
    figures["rail_drift_mv"] = rail_drift(time, wave["v(xbuf.vfil)"], start, stop, cycles)
    if abs(figures["rail_drift_mv"]) > RAIL_DRIFT_MV:
        raise common.SimulationError(f"the buffer's rail moved by {figures['rail_drift_mv']:.2f} mV across the window, "
                                     f"more than {RAIL_DRIFT_MV:g} mV, so it still settles")
    return figures


def rail_drift(time, rail, start, stop, cycles):
    """Mean of the rail over the window's last period less its mean over the first (mV)."""
    period = (stop - start) / cycles
    first = (time >= start) & (time < start + period)
    last = (time >= stop - period) & (time < stop)
    if first.sum() < 2 or last.sum() < 2:
        raise common.SimulationError("too few rail samples in the window's first or last period")
    def mean(inside):
        return np.trapezoid(rail[inside], time[inside]) / np.ptp(time[inside])
    return 1e3 * (mean(last) - mean(first))


def worst(duties, centre=50.0):
    """Index of the duty cycle farthest from the centre."""
    duties = np.asarray(duties, float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise ValueError("duty cycles must be a non-empty list of finite numbers")
    return int(np.argmax(np.abs(duties - centre)))


# RUNS

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sample(seed, place, codes, stop_ns, settle_ns, cycles, step_ps, cells=None):
    """The figures of one sample, or the reason it gave none."""
    tag = f"seed{seed}"
    try:
        text = common.run(deck(seed, tag, codes, stop_ns, step_ps, cells), place, tag)
        figures = measure(place / f"{tag}.raw", common.corner()["vddd"], settle_ns, cycles)
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        return None, f"{type(failure).__name__}: {failure}"
    figures["ngspice_s"] = common.cpu_seconds(text) or float("nan")
    bad = [name for name in ("duty_pct", "f_ghz", "clk_hs_duty_pct") if not np.isfinite(figures[name])]
    return (None, f"{', '.join(bad)} not finite") if bad else (figures, None)


def main():
    parser = argparse.ArgumentParser(description="clk_out duty cycle under mismatch at the current corner")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="seeds 1 to N, by hand only")
    parser.add_argument("--first", type=int, default=1, help="first seed, by hand only")
    parser.add_argument("--nominal", action="store_true", help="one run without mismatch, by hand only")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("DUTY_WORKERS", "1")))
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--settle-ns", type=float, default=SETTLE_NS)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--step-ps", type=float, default=STEP_PS)
    parser.add_argument("--codes", type=int, nargs=3, metavar=("COARSE", "TRACK", "PROP"), help="default: the corner's own")
    parser.add_argument("--cells", help="folder of copies of the cells' schematics, so that every sample runs the same deck")
    options = parser.parse_args()
    place = common.folder("duty")
    codes = tuple(options.codes) if options.codes else None

    if common.under_signoff():
        seeds = [int(os.environ.get("SIGNOFF_SEED") or 0)]  # no seed: signoff's header draws no mismatch
    elif options.nominal:
        seeds = [0]
    else:
        seeds = list(range(options.first, options.first + options.samples))
    if not seeds:
        print("duty: no samples asked for", file=sys.stderr)
        return 1

    # Every sample runs even when one fails, so that a run by hand lists them all.
    before = child_cpu()
    with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(seeds)))) as pool:
        results = list(pool.map(lambda seed: sample(seed, place, codes, options.stop_ns, options.settle_ns, options.cycles,
                                                    options.step_ps, options.cells), seeds))
    cpu = child_cpu() - before

    # ONE SAMPLE
    if len(seeds) == 1:
        figures, failure = results[0]
        if failure:
            print(f"duty: seed {seeds[0]}: {failure}", file=sys.stderr)
            return 1
        for name in ("duty_pct", "clk_hs_duty_pct", "mux_share_pct", "f_ghz", "rail_drift_mv"):
            common.report(name, figures[name])
        common.report("cpu_s", cpu)
        return 0

    # SAMPLES BY HAND
    for seed, (figures, failure) in zip(seeds, results):
        if failure:
            print(f"seed {seed:3d}: failed, {failure}", flush=True)
        else:
            print(f"seed {seed:3d}: clk_out {figures['duty_pct']:.3f} %, clk_hs {figures['clk_hs_duty_pct']:.3f} %, "
                  f"multiplexer {figures['mux_share_pct']:+.3f} %, "
                  f"{figures['f_ghz']:.4f} GHz, rail {figures['rail_drift_mv']:+.2f} mV, ngspice {figures['ngspice_s']:.0f} s",
                  flush=True)
    measured = [(seed, figures) for seed, (figures, failure) in zip(seeds, results) if not failure]
    failed = len(seeds) - len(measured)
    if len(measured) >= 2:
        duties = [figures["duty_pct"] for _, figures in measured]
        index = worst(duties)
        print(f"clk_out over {len(measured)} measured samples: worst {duties[index]:.3f} % at seed {measured[index][0]}, "
              f"{min(duties):.3f} to {max(duties):.3f} %, mean {np.mean(duties):.3f} %, sigma {np.std(duties, ddof=1):.3f} %",
              flush=True)
    if failed:
        print(f"duty: {failed} of {len(seeds)} samples failed, so no figure is given", file=sys.stderr)
        common.report("cpu_s", cpu)
        return 1
    common.report("duty_pct", duties[index])
    hs = [figures["clk_hs_duty_pct"] for _, figures in measured]
    common.report("clk_hs_duty_pct", hs[worst(hs)])
    shares = [figures["mux_share_pct"] for _, figures in measured]
    common.report("mux_share_pct", shares[worst(shares, 0.0)])
    common.report("f_ghz", measured[index][1]["f_ghz"])
    common.report("cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
