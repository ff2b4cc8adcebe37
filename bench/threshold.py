#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

REFERENCE_PERIOD = 10e-9
STEP = 6.2e-12               # about fifty steps a cycle at 3.2 GHz
REFERENCE_EDGE = 200e-12
FIRST_EDGE = 2e-9            # midpoint of the warm-up reference edge
CLOCK_EDGE = 30e-12          # generator edge ahead of the clock inverters, and a bridged divider's edge
RELEASE = 0.5e-9             # the last stage leaves its restart
EDGES = 12                   # reference edges after the warm-up edge in each sweep
# Offsets of the last stage's clock edge from the reference edge at ref_in, widest first. The first sweep
# brackets every corner's flip, the next ones halve and more around it.
SWEEPS = ((-300e-12, 500e-12), 80e-12, 8e-12)

CELLS = ("refbuf", "bbpd", "div2")

# Next stages of ref_d and early as in the product: a clock buffer input and a flop's D input, on VDDD.
LOADS = """
.subckt threshold_loads ref_a ref_d early fb fbb vddd vss
cwa ref_a vss 10f
cwd ref_d vss 30f
cwe early vss 20f
cwf fb vss 6f
cwb fbb vss 6f
xcn clock_root ref_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xcp clock_root ref_d vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xen flop_input early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xep flop_input early vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
* propwin's inputs on fb and early
xwfn window_fb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xwfp window_fb fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xwen window_early early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xwep window_early early vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
.ends
"""


# MEASUREMENTS

def edge_times(times, name):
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
    reference_edges = edge_times(reference_edges, "reference")
    divided_edges = edge_times(divided_edges, "divided clock")
    after = np.clip(np.searchsorted(divided_edges, reference_edges), 0, divided_edges.size - 1)
    before = np.clip(after - 1, 0, None)
    nearest = np.where(np.abs(divided_edges[after] - reference_edges) < np.abs(divided_edges[before] - reference_edges),
                       after, before)
    error = reference_edges - divided_edges[nearest]
    if np.any(np.abs(error) >= period / 2):
        raise ValueError(f"a reference edge has no divided edge within {period / 2:.3g} s")
    return error


def decision_threshold(errors, decisions):
    """Phase error at which the detector changes its decision, and the width over which its decisions overlap.

    A decision of 1 (early) belongs with the larger errors. Where the two sets overlap, the threshold is the one
    that the fewest decisions contradict."""
    errors, decisions = np.asarray(errors, float), np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or not np.all(np.isfinite(errors)):
        raise ValueError("errors and decisions must be finite one-dimensional arrays of one length")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is neither early nor late")
    early, late = errors[decisions == 1], errors[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise ValueError("the detector never changed its decision, so its threshold is not known")
    if late.max() < early.min():
        return (late.max() + early.min()) / 2, 0.0
    candidates = np.sort(errors)
    wrong = [np.sum(late > level) + np.sum(early <= level) for level in candidates]
    return candidates[int(np.argmin(wrong))], late.max() - early.min()


def decisions_at(time, early, reference_edges, supply):
    """The detector's decision for each reference edge, read a quarter period before the next rising edge.

    The retimed decision changes about half a period after its edge and holds until half a period after the next,
    so this instant is clear of both changes. A level within a tenth of the supply of mid-rail raises."""
    level = np.interp(np.asarray(reference_edges, float) + 0.75 * REFERENCE_PERIOD, time, early)
    if np.any(np.abs(level - supply / 2) < 0.4 * supply):
        raise ValueError("the decision sits between the rails a quarter period before the next edge")
    return (level > supply / 2).astype(int)


def interleaved(offsets):
    """The offsets ordered lowest, highest, second lowest, second highest, so that neighbouring decisions differ
    as they do in lock."""
    ordered = sorted(offsets)
    result = []
    while ordered:
        result.append(ordered.pop(0))
        if ordered:
            result.append(ordered.pop())
    return result


# DECK

def cells():
    """The netlist under signoff, else only the cells in use, so that a cell being edited elsewhere stays out."""
    if common.under_signoff():
        return common.netlist()
    return "".join(f'.include "{common.cell_file(cell)}"\n' for cell in CELLS)


def pwl(points):
    """PWL text with every corner on a 10 fs grid.

    ngspice stopped on "timestep too small", one ulp short of a corner, in runs whose corners fell on a round grid
    of the largest time step (2 ps and 6.25 ps). Corners on a 10 fs grid and a step off that grid, such as 1.99 ps
    or 6.2 ps, ran."""
    return " ".join(f"{int(round(time * 1e14))}e-14 {{{level}*vdd}}" for time, level in points)


def reference_points(edges):
    points = [(0.0, 0)]
    for edge in edges:
        for middle, low, high in ((edge, 0, 1), (edge + REFERENCE_PERIOD / 2, 1, 0)):
            start = middle - REFERENCE_EDGE / 2
            points += [(start, low), (start + REFERENCE_EDGE, high)]
    return pwl(points)


def clock_points(offsets, toggle=False):
    """The last stage toggles on every rising clock: up at each reference edge plus its offset, down 5 ns later.
    The warm-up edge takes the first offset. With toggle, the points are of the divided clock itself."""
    points = [(0.0, 0)]
    for index, offset in enumerate([offsets[0]] + list(offsets)):
        rise = FIRST_EDGE + index * REFERENCE_PERIOD + offset
        moments = ((rise, 0, 1), (rise + REFERENCE_PERIOD / 2, 1, 0)) if toggle else \
            [(start, low, high) for moment in (rise, rise + REFERENCE_PERIOD / 2)
             for start, low, high in ((moment, 0, 1), (moment + REFERENCE_PERIOD / 4, 1, 0))]
        for moment, low, high in moments:
            points += [(moment - CLOCK_EDGE / 2, low), (moment + CLOCK_EDGE / 2, high)]
    return pwl(points)


def driver_lines(offsets, driver):
    if driver == "bridge":
        # The behavioural divider's outputs as its bridges give them: both edges at once, 30 ps ramps.
        fb = clock_points(offsets, toggle=True)
        fbb = re.sub(r"\{(\d)\*vdd\}", lambda match: f"{{{1 - int(match[1])}*vdd}}", fb)
        return f"""* BRIDGED DIVIDER OUTPUTS
vfb fb vss pwl({fb})
vfbb fbb vss pwl({fbb})
"""
    if driver != "divider":
        raise ValueError(f"no fb driver called {driver}")
    return f"""* LAST DIVIDER STAGE
* Its clock comes through two inverters, so fb and fbb have the product's own edges and skew.
vclock clock_source vss pwl({clock_points(offsets)})
xclock_n clock_b clock_source vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xclock_p clock_b clock_source vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1
xstage_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xstage_p clock clock_b vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 nf=1
vrestart restart vss pwl(0 {{vddd}} {RELEASE:.4e} {{vddd}} {RELEASE + 50e-12:.4e} 0)
xlast clock restart vss fb fbb vdda vss div2
"""


def deck(offsets, step, driver="divider"):
    edges = FIRST_EDGE + np.arange(len(offsets) + 1) * REFERENCE_PERIOD
    stop = edges[-1] + REFERENCE_PERIOD
    return f"""detector threshold
{common.header()}{cells()}{LOADS}
vground vss 0 0
vanalog vdda vss {{vdd}}
vdigital vddd vss {{vddd}}

* REFERENCE
vreference source vss pwl({reference_points(edges)})
rreference source ref_in 50
xrefbuf ref_in ref_a ref_d vdda vddd vss refbuf

{driver_lines(offsets, driver)}
* DETECTOR
xdetector ref_a fb fbb early vdda vss bbpd
xloads ref_a ref_d early fb fbb vddd vss threshold_loads

.option method=trap
.control
set filetype=binary
save v(ref_a) v(fb) v(early)
tran {step:.3e} {stop:.6e} 0 {step:.3e}
write threshold.raw v(ref_a) v(fb) v(early)
rusage
.endc
.end
"""


# RUN

def sweep(offsets, step, place, name, driver="divider"):
    """Phase errors at the detector and decisions for each swept edge, in the order of the offsets."""
    common.run(deck(offsets, step, driver), place, name)
    wave = common.read_raw(Path(place) / "threshold.raw")
    supply = common.corner()["vdd"]
    reference = common.crossings(wave["time"], wave["v(ref_a)"], supply / 2)
    divided = common.crossings(wave["time"], wave["v(fb)"], supply / 2)
    if reference.size != len(offsets) + 1:
        raise ValueError(f"{name}: {reference.size} reference edges at the detector, {len(offsets) + 1} expected")
    reference = reference[1:]
    errors = phase_errors(reference, divided)
    return errors, decisions_at(wave["time"], wave["v(early)"], reference, supply)


def detector_threshold(place, step, driver="divider"):
    """The phase error at which the transistor detector flips, from the reference buffer and detector alone.

    threshold_s is the divided edge minus the reference edge at the detector's inputs (fb against ref_a, both at
    mid-supply) at which the decision flips, so a positive value means that fb must come after ref_a. The loop
    settles with its phase error (reference minus divided edge) at minus that value, which is error_s.
    The divider's last stage drives fb and fbb; driver "bridge" gives them as a behavioural divider's bridges do."""
    place = Path(place)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    low, high = SWEEPS[0]
    offsets = list(np.linspace(low, high, EDGES))
    errors, decisions = [], []
    for level in range(len(SWEEPS)):
        found, decided = sweep(interleaved(offsets), step, place, f"threshold{level}", driver)
        order = np.argsort(interleaved(offsets))
        errors += list(found)
        decisions += list(decided)
        # The error falls as the clock edge comes later, so the flip lies between the last early and first late.
        ordered_offsets = np.array(interleaved(offsets))[order]
        ordered_decisions = np.asarray(decided)[order]
        if ordered_decisions[0] != 1 or ordered_decisions[-1] != 0:
            raise ValueError(f"threshold{level}: no flip between offsets {low * 1e12:.1f} and {high * 1e12:.1f} ps")
        last_early = ordered_offsets[np.nonzero(ordered_decisions == 1)[0][-1]]
        first_late = ordered_offsets[np.nonzero(ordered_decisions == 0)[0][0]]
        if level + 1 < len(SWEEPS):
            middle = (min(last_early, first_late) + max(last_early, first_late)) / 2
            width = max(SWEEPS[level + 1], abs(first_late - last_early) * 1.1)
            low, high = middle - width / 2, middle + width / 2
            offsets = list(np.linspace(low, high, EDGES))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    error, overlap = decision_threshold(np.array(errors), np.array(decisions))
    return {"threshold_s": -error, "error_s": error, "overlap_s": overlap, "edges": len(errors),
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


def main():
    parser = argparse.ArgumentParser(description="Detector threshold at the current corner, transistor refbuf and bbpd")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--driver", choices=("divider", "bridge"), default="divider", help="what drives fb and fbb")
    options = parser.parse_args()
    try:
        found = detector_threshold(common.folder("threshold"), options.step, options.driver)
    except (common.SimulationError, ValueError, OSError) as failure:
        print(f"threshold: {failure}", file=sys.stderr)
        return 1
    common.report("threshold_ps", found["threshold_s"] * 1e12)
    common.report("overlap_ps", found["overlap_s"] * 1e12)
    common.report("edges", found["edges"])
    common.report("cpu_s", found["cpu_s"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
