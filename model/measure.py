"""Timing of the transistor feedback divider for the divider model."""

import resource
import sys
from pathlib import Path

import numpy as np

BENCH = str(Path(__file__).resolve().parent.parent / "bench")
if BENCH not in sys.path:
    sys.path.append(BENCH)
import common  # noqa: E402
import div  # noqa: E402

CLOCK = 3.2e9
RELEASES = 8                 # restarts, each a further eighth of a clock period later
HOLD = 1.5e-9                # rst high before each release
SPACING = 4e-9               # from one release to the next
STEP = 2e-12


def release_times(count=RELEASES, spacing=SPACING, start=2e-9, period=1 / CLOCK):
    """Each release a further 1/count of a clock period later against the clock than the one before."""
    return start + np.arange(count) * (round(spacing / period) * period + period / count)


def restart_deck(here, releases):
    vddd = here["vddd"]
    # div.control() inverts, so its source holds the opposite of the line.
    points = [(0.0, 0.0)]
    for release in releases:
        points += div.edge(0.0, vddd, release - 50e-12, rising=True)
        points += div.edge(0.0, vddd, release + SPACING - HOLD, rising=False, width=50e-12)
    stop = releases[-1] + SPACING - HOLD
    body = [div.supplies(here), div.tank(CLOCK, div.SWING, div.COMMON_MODE),
            "xbuf inp inn vddd clk_fb clk_hs nbias vdda_buf 0 outbuf", "xhs clk_hs vddd 0 bench_hs_load",
            div.chain(5, "rst", ["pre"] * 5), "xpd fb fbb 0 bench_detector",
            div.control("rst", points), div.control("pre", [(0, vddd)])]
    saves = "v(clk_fb) v(rst) v(q1) v(q2) v(q3) v(q4) v(fb)"
    return div.deck("restart", "\n".join(body), stop, saves, STEP)


def release_window(releases, clock_edges, first_stage_edges, divided_edges):
    """The restart delay bracketed by every release, and the chain's delay from the counted clock edge to fb.

    The first clock edge that counts after a release is the last one before the first stage's output moves.
    The stages follow the clock again somewhere after the edge before it and no later than that edge."""
    clock_edges = np.asarray(clock_edges, float)
    low, high, chain = [], [], []
    for release in releases:
        moved = first_stage_edges[first_stage_edges > release]
        divided = divided_edges[divided_edges > release]
        if moved.size == 0 or divided.size == 0:
            raise ValueError(f"the divider did not restart after {release * 1e9:.3f} ns")
        counted = np.nonzero(clock_edges < moved[0])[0]
        if counted.size < 2:
            raise ValueError(f"no clock edge before the restart at {release * 1e9:.3f} ns")
        low.append(clock_edges[counted[-2]] - release)
        high.append(clock_edges[counted[-1]] - release)
        chain.append(divided[0] - clock_edges[counted[-1]])
    return max(low), min(high), float(np.mean(chain))


def divider_timing(place):
    """restart_delay_s and stage_delay_s for div_model at this corner, from the transistor chain."""
    here = common.corner()
    place = Path(place)
    releases = release_times()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run(restart_deck(here, releases), place, "restart")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave = common.read_raw(place / "restart.raw")
    time = wave["time"]
    level, logic = here["vdd"] / 2, here["vddd"] / 2
    falls = common.crossings(time, wave["v(rst)"], logic, rising=False)
    if falls.size != releases.size:
        raise ValueError(f"{falls.size} releases of rst seen, {releases.size} expected")
    clock = common.crossings(time, wave["v(clk_fb)"], level)
    first = common.crossings(time, wave["v(q1)"], level)
    divided = common.crossings(time, wave["v(fb)"], level)
    low, high, chain = release_window(falls, clock, first, divided)
    return {"restart_delay_s": (low + high) / 2, "restart_window_s": high - low, "stage_delay_s": chain / 5,
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


def restart_latency(place):
    """Seconds from rst falling to the point after which the chain counts clock edges again."""
    return divider_timing(place)["restart_delay_s"]
