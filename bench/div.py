import math
import resource
import sys

import numpy as np

import common

FREQUENCY = 3.2e9
SWING = 0.8  # peak differential at the tank
COMMON_MODE = 1.0
SOURCE = 200  # ohm per side, the tank's loss near resonance
NODE = "100f"  # estimate of the tank-side route and coupling plate of each input
RIPPLE = 0.02  # peak on the buffer's VDDA for the sensitivity
RIPPLE_FREQUENCY = 20e6
RESET = 3e-9
CODES = [0, 1, 17, 31]  # presets whose restart latencies are measured
RATIO_PERIODS = 3  # fb periods over which the division ratio is counted
TOGGLE_FREQUENCIES = [3.2e9, 4.3e9, 5.0e9, 5.7e9, 6.4e9]
TOGGLE_SWINGS = [0.5, 0.6, 0.7, 0.8]  # peak differential, from the smallest the oscillator is allowed
INPUT_CASES = [(0.6, 0.5), (1.3, 0.5)]  # common mode and peak differential swing at the ends of the range
MAX_STEP = 2e-12

# The reference for nbias is a diode fed from a resistor. It runs from its own source at the corner's VDDA,
# so that supply ripple on the buffer does not also move its bias, as the bias cell's supply rejection is its own.
# The control lines come from inverters on vddd, as they would from the logic. The loads after the chain
# are the next stages' inputs and the top level's wire estimates.
SUBCIRCUITS = """
.subckt bench_bias nbias vref vss
xr vref nbias vss sky130_fd_pr__res_high_po_1p41 l=16
xd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends

.subckt bench_logic in out vddd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xp out in vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
cw out vss 5f
.ends

.subckt bench_hs_load clk_hs vddd vss
cin clk_hs vss 30f
cw clk_hs vss 20f
.ends

.subckt bench_detector fb fbb vss
cfb fb vss 5f
cfbb fbb vss 5f
cwfb fb vss 6f
cwfbb fbb vss 6f
.ends
"""


# DECK

def cells():
    """The whole netlist under signoff, else only the two cells under test, so that other cells in progress stay out."""
    if common.under_signoff():
        return common.netlist()
    return "".join(f'.include "{common.ROOT / "spice" / name}.sp"\n' for name in ("outbuf", "div2"))


def tank(frequency, swing, common_mode):
    return f"""vtp sp 0 sin({common_mode} {swing / 2} {frequency} 0 0 0)
vtn sn 0 sin({common_mode} {-swing / 2} {frequency} 0 0 0)
rtp sp inp {SOURCE}
rtn sn inn {SOURCE}
ctp inp 0 {NODE}
ctn inn 0 {NODE}
"""


def supplies(here, ripple=0.0):
    buffer = f"vbuf vdda_buf 0 dc {{vdd}} sin({{vdd}} {ripple} {RIPPLE_FREQUENCY} 2n 0 0)" if ripple else "vbuf vdda_buf 0 {vdd}"
    return f"""{buffer}
vdiv vdda_div 0 {{vdd}}
vref vref 0 {{vdd}}
vlog vddd 0 {{vddd}}
xbias nbias vref 0 bench_bias
"""


def chain(stages, rst, pres):
    lines = []
    clock = "clk_fb"
    for stage in range(stages):
        out = "fb" if stage == 4 else f"q{stage + 1}"
        outb = "fbb" if stage == 4 else f"q{stage + 1}b"
        lines.append(f"xdiv{stage + 1} {clock} {rst} {pres[stage]} {out} {outb} vdda_div 0 div2")
        clock = out
    return "\n".join(lines) + "\ncw_clk_fb clk_fb 0 8f\n"


def control(name, points):
    """A PWL source for a logic level, passed through an inverter on vddd, so the source holds the opposite level."""
    text = " ".join(f"{time:.4g} {level}" for time, level in points)
    return f"v{name} {name}_n 0 pwl({text})\nx{name} {name}_n {name} vddd 0 bench_logic\n"


def deck(title, body, stop, saves, step=MAX_STEP):
    return f"""{title}
{common.header()}
{cells()}
{SUBCIRCUITS}
{body}
.options method=trap
.control
save {saves}
tran {step} {stop} 0 {step}
write {title}.raw
.endc
.end
"""


def edge(level_low, level_high, time, rising, width=100e-12):
    start, end = (level_low, level_high) if rising else (level_high, level_low)
    return [(time, start), (time + width, end)]


# MAIN RUN

def restart_deck(here):
    """Reset with each preset in turn, release, and let the chain run; the last code runs on for the ratio."""
    vddd = here["vddd"]
    rst_points = [(0, 0.0)]
    pre_points = [[(0, 0.0)] for _ in range(5)]
    time = 0.2e-9
    for index, code in enumerate(CODES):
        if index:
            rst_points += edge(0.0, vddd, time, rising=False)
        for bit in range(5):
            level = 0.0 if (code >> bit) & 1 else vddd
            pre_points[bit] += [(time + 0.2e-9, pre_points[bit][-1][1]), (time + 0.3e-9, level)]
        release = time + RESET
        rst_points += edge(0.0, vddd, release, rising=True)
        time = release + (code + 4) / FREQUENCY + 2e-9
    stop = time + (RATIO_PERIODS + 1) * 32 / FREQUENCY
    body = [supplies(here), tank(FREQUENCY, SWING, COMMON_MODE),
            "xbuf inp inn vddd clk_fb clk_hs nbias vdda_buf 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
            chain(5, "rst", [f"pre{bit}" for bit in range(5)]), "xpd fb fbb 0 bench_detector",
            control("rst", rst_points)]
    body += [control(f"pre{bit}", pre_points[bit]) for bit in range(5)]
    saves = "v(inp) v(inn) v(clk_fb) v(clk_hs) v(fb) v(fbb) v(rst) i(vbuf) i(vdiv)"
    return deck("restart", "\n".join(body), stop, saves), stop


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise SystemExit(f"no edge after {start * 1e9:.3f} ns")
    return later[0]


def restart(here, place):
    text, stop = restart_deck(here)
    common.run(text, place, "restart")
    wave = common.read_raw(place / "restart.raw")
    time = wave["time"]
    level = here["vdd"] / 2
    rst_falls = common.crossings(time, wave["v(rst)"], here["vddd"] / 2, rising=False)
    clock = common.crossings(time, wave["v(clk_fb)"], level)
    fb = common.crossings(time, wave["v(fb)"], level)
    fbb = common.crossings(time, wave["v(fbb)"], level, rising=False)
    figures = {}
    if len(rst_falls) != len(CODES):
        raise SystemExit(f"{len(rst_falls)} releases of rst seen, {len(CODES)} expected")
    latencies = []
    for code, fall in zip(CODES, rst_falls):
        first = first_after(fb, fall)
        latencies.append((code, first - fall))
        common.report(f"latency_pre{code}_ns", (first - fall) * 1e9)
    # Each preset step must move the first fb edge by exactly one clk_fb cycle.
    codes = np.array([code for code, _ in latencies], float)
    delays = np.array([delay for _, delay in latencies])
    slope, intercept = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + intercept)
    figures["latency_slope_cycles"] = slope * FREQUENCY
    figures["latency_fit_error_ps"] = np.max(np.abs(residual)) * 1e12
    figures["restart_latency_ns"] = latencies[0][1] * 1e9

    # RATIO AND POWER
    start = first_after(fb, rst_falls[-1])
    periods = fb[fb >= start][:RATIO_PERIODS + 1]
    if len(periods) < RATIO_PERIODS + 1:
        raise SystemExit(f"only {len(periods)} fb edges in the free run")
    counted = np.sum((clock >= periods[0] - 0.5 / FREQUENCY) & (clock < periods[-1] - 0.5 / FREQUENCY))
    figures["division_ratio"] = counted / RATIO_PERIODS
    window = (time >= periods[0]) & (time <= periods[-1])
    span = time[window][-1] - time[window][0]
    for name, source in (("outbuf", "vbuf"), ("chain", "vdiv")):
        figures[f"power_{name}_mw"] = -np.trapezoid(wave[f"i({source})"][window], time[window]) / span * here["vdd"] * 1e3
    complement = fbb[(fbb > periods[0]) & (fbb < periods[-1])]
    rising = fb[(fb > periods[0] - 1e-12) & (fb < periods[-1])]
    figures["fb_fbb_skew_ps"] = np.mean([complement[complement >= edge][0] - edge for edge in rising[:len(complement)]]) * 1e12

    hs_up = common.crossings(time, wave["v(clk_hs)"], here["vddd"] / 2)
    hs_down = common.crossings(time, wave["v(clk_hs)"], here["vddd"] / 2, rising=False)
    highs = [hs_down[hs_down > up][0] - up for up in hs_up[(hs_up > periods[0]) & (hs_up < periods[-1])]]
    figures["clk_hs_duty_pct"] = np.mean(highs) * FREQUENCY * 100
    swing = (wave["v(inp)"] - wave["v(inn)"])[window]
    figures["input_swing_v"] = (swing.max() - swing.min()) / 2
    return figures, stop


# SUPPLY SENSITIVITY

def sensitivity(here, place):
    """Delay modulation of the buffer's edges under a 20 MHz ripple on its VDDA, fitted over the last period."""
    stop = 2e-9 + 2 / RIPPLE_FREQUENCY
    body = [supplies(here, RIPPLE), tank(FREQUENCY, SWING, COMMON_MODE),
            "xbuf inp inn vddd clk_fb clk_hs nbias vdda_buf 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
            "vrst rst 0 0", "vpre pre 0 0", "xdiv1 clk_fb rst pre q1 q1b vdda_div 0 div2",
            "xdiv2 q1 rst pre q2 q2b vdda_div 0 div2", "cw_clk_fb clk_fb 0 8f"]
    common.run(deck("ripple", "\n".join(body), stop, "v(inp) v(inn) v(clk_hs) v(clk_fb)"), place, "ripple")
    wave = common.read_raw(place / "ripple.raw")
    time = wave["time"]
    zero = common.crossings(time, wave["v(inp)"] - wave["v(inn)"], 0.0)
    fit_from = stop - 1 / RIPPLE_FREQUENCY
    figures = {}
    for node in ("clk_hs", "clk_fb"):
        for rising in (True, False):
            edges = common.crossings(time, wave[f"v({node})"], here["vddd"] / 2, rising)
            edges = edges[edges > fit_from]
            if len(edges) < 100:
                raise SystemExit(f"{node}: {len(edges)} edges in the fit window")
            period = 1 / FREQUENCY
            phase = (edges - zero[0]) % period
            centre = np.median(phase)
            phase = (phase - centre + period / 2) % period - period / 2 + centre
            # The output is read at a fixed vddd/2 because its receivers sit on vddd.
            angle = 2 * np.pi * RIPPLE_FREQUENCY * (edges - 2e-9)
            basis = np.column_stack([np.ones_like(edges), np.sin(angle), np.cos(angle)])
            coefficients, *_ = np.linalg.lstsq(basis, phase, rcond=None)
            figures[f"{node}_{'rise' if rising else 'fall'}_ps_per_v"] = coefficients[1] / RIPPLE * 1e12
            figures[f"{node}_{'rise' if rising else 'fall'}_quadrature_ps_per_v"] = coefficients[2] / RIPPLE * 1e12
    figures["clk_hs_mean_ps_per_v"] = (figures["clk_hs_rise_ps_per_v"] + figures["clk_hs_fall_ps_per_v"]) / 2
    return figures, stop


# TOGGLE LIMIT

def divides(here, place, frequency, swing):
    """The first stage behind the real buffer divides by two with full swing after 20 input cycles."""
    cycles = 60
    stop = cycles / frequency
    body = [supplies(here), tank(frequency, swing, COMMON_MODE),
            "xbuf inp inn vddd clk_fb clk_hs nbias vdda_buf 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
            "vrst rst 0 0", "vpre pre 0 0", "xdiv1 clk_fb rst pre q1 q1b vdda_div 0 div2",
            "xdiv2 q1 rst pre q2 q2b vdda_div 0 div2", "cw_clk_fb clk_fb 0 8f"]
    name = f"toggle{frequency / 1e9:.1f}_{swing:.1f}".replace(".", "p")
    common.run(deck(name, "\n".join(body), stop, "v(clk_fb) v(q1)", min(MAX_STEP, 0.01 / frequency)), place, name)
    wave = common.read_raw(place / f"{name}.raw")
    time = wave["time"]
    settled = time > 20 / frequency
    clock = common.crossings(time, wave["v(clk_fb)"], here["vdd"] / 2)
    clock = clock[clock > 20 / frequency]
    outputs = common.crossings(time, wave["v(q1)"], here["vdd"] / 2)
    outputs = outputs[outputs > 20 / frequency]
    low, high = wave["v(q1)"][settled].min(), wave["v(q1)"][settled].max()
    full = low < 0.1 * here["vdd"] and high > 0.9 * here["vdd"]
    gaps = np.diff(outputs) * frequency
    good = len(clock) > 30 and len(gaps) > 10 and bool(np.all(np.abs(gaps - 2) < 0.25)) and full
    return good, stop


def toggle(here, place):
    """Rising input frequencies at the bench swing until the first stage fails, then the smallest swing at 4.3 GHz."""
    passed = []
    simulated = 0.0
    for frequency in TOGGLE_FREQUENCIES:
        good, span = divides(here, place, frequency, SWING)
        simulated += span
        common.report(f"toggle_{frequency / 1e9:.1f}ghz_ok".replace(".", "p"), int(good))
        if not good:
            break
        passed.append(frequency)
    smallest = None
    for swing in TOGGLE_SWINGS:
        good, span = divides(here, place, 4.3e9, swing)
        simulated += span
        common.report(f"toggle_4p3ghz_swing{swing:.1f}_ok".replace(".", "p"), int(good))
        if good:
            smallest = swing
            break
    figures = {"toggle_max_ghz": max(passed) / 1e9 if passed else 0.0,
               "toggle_4p3ghz_min_swing_v": smallest if smallest is not None else float("nan")}
    return figures, simulated


# INPUT RANGE

def input_range(here, place):
    """The chain's first stage and clk_hs duty at the ends of the input common mode with the smallest swing."""
    figures = {}
    simulated = 0.0
    for common_mode, swing in INPUT_CASES:
        stop = 40 / FREQUENCY
        body = [supplies(here), tank(FREQUENCY, swing, common_mode),
                "xbuf inp inn vddd clk_fb clk_hs nbias vdda_buf 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
                "vrst rst 0 0", "vpre pre 0 0", "xdiv1 clk_fb rst pre q1 q1b vdda_div 0 div2",
                "xdiv2 q1 rst pre q2 q2b vdda_div 0 div2", "cw_clk_fb clk_fb 0 8f"]
        name = f"range{common_mode:.1f}".replace(".", "p")
        common.run(deck(name, "\n".join(body), stop, "v(clk_hs) v(q1)"), place, name)
        simulated += stop
        wave = common.read_raw(place / f"{name}.raw")
        time = wave["time"]
        up = common.crossings(time, wave["v(clk_hs)"], here["vddd"] / 2)
        down = common.crossings(time, wave["v(clk_hs)"], here["vddd"] / 2, rising=False)
        up = up[(up > 15 / FREQUENCY) & (up < stop - 2 / FREQUENCY)]
        highs = [down[down > edge][0] - edge for edge in up]
        q1 = common.crossings(time, wave["v(q1)"], here["vdd"] / 2)
        q1 = q1[q1 > 15 / FREQUENCY]
        tag = f"cm{common_mode:.1f}".replace(".", "p")
        figures[f"duty_{tag}_pct"] = np.mean(highs) * FREQUENCY * 100
        figures[f"stage1_period_{tag}_cycles"] = np.mean(np.diff(q1)) * FREQUENCY
    return figures, simulated


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    here = common.corner()
    place = common.folder("div")
    figures = {}
    cpu, simulated = 0.0, 0.0
    parts = [restart, sensitivity, toggle, input_range]
    if len(sys.argv) > 1:
        parts = [part for part in parts if part.__name__ in sys.argv[1:]]
    for part in parts:
        before = child_cpu()
        found, span = part(here, place)
        figures.update(found)
        cpu += child_cpu() - before
        simulated += span
    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    for name, value in figures.items():
        if name not in missing:
            common.report(name, value)
    common.report("cpu_s_per_ns", cpu / (simulated * 1e9))
    if missing:
        raise SystemExit(f"no value for {', '.join(missing)}")


if __name__ == "__main__":
    main()
