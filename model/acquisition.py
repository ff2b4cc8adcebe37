#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

REFERENCE_FREQUENCY = 100e6
OSCILLATOR_FREQUENCY = 3.2e9
RUN_TO_SLEW = 6                # agreeing decisions, the current one included, before the slew term is added
FRACTION = 12
INTEGER_BITS = 9
WINDOW = 10e-12                # settled once the error stays this close to the reference edge

# Start of the acquisition gear
START_PHASE = 312e-12          # one oscillator cycle
START_FREQUENCY = 1e6
UNIT = 0.55e-12                # divided-edge move of one tracking unit in one reference cycle
STEP = 0.21e-12                # divided-edge move of one decision, through the window
SIGMA = 0.6e-12                # detector jitter
SHIFT = 5

LIMIT = 1000                   # cycles; a run not settled by then is reported as never
HOLD = 500                     # cycles run past the limit to see that the error stays in the window


def simulate(cycles, phase=START_PHASE, frequency=START_FREQUENCY, slew=8, step=STEP, unit=UNIT, sigma=SIGMA,
             shift=SHIFT, seed=1, holdoff=0, run_to_slew=RUN_TO_SLEW):
    """The loop in the acquisition gear, one reference cycle a step.

    phase is the divided edge's lateness at the first edge (s) and frequency the oscillator's excess over
    32 times the reference (Hz), with the integrator at its centre. A decision is early when the edge, seen
    through the detector's Gaussian jitter, leads the reference. It moves the next edge by the step through the
    window, and updates the integrator, whose code, with the slew term on top, moves the edges from the one
    after. The integrator's fraction reaches the bank through a first-order modulator. The slew term starts on the
    run_to_slew-th agreeing decision. With a holdoff, a slew that has ended blocks the next for that many edges.

    Returns the divided edge's lateness at each reference edge (s) and the decisions (+1 early, -1 late)."""
    for name, value in (("step", step), ("unit", unit), ("sigma", sigma), ("phase", phase), ("frequency", frequency)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if step <= 0 or unit <= 0 or sigma < 0:
        raise ValueError(f"step and unit must be positive and sigma not negative: {step}, {unit}, {sigma}")
    if not (isinstance(shift, int) and 0 <= shift <= FRACTION) or not (isinstance(slew, int) and slew >= 0):
        raise ValueError(f"the shift is 0 to {FRACTION} and the slew a count of units, not {shift!r}, {slew!r}")
    if not (isinstance(holdoff, int) and holdoff >= 0):
        raise ValueError(f"the holdoff is a count of edges, not {holdoff!r}")
    if not (isinstance(run_to_slew, int) and run_to_slew >= 1):
        raise ValueError(f"the run before a slew is a count of decisions, not {run_to_slew!r}")
    if not (isinstance(cycles, int) and cycles > 0):
        raise ValueError(f"cycles must be a positive count, not {cycles!r}")

    noise = np.random.default_rng(seed).normal(0.0, sigma, cycles)
    drift = -frequency / OSCILLATOR_FREQUENCY / REFERENCE_FREQUENCY
    one = 1 << FRACTION
    centre = 1 << (INTEGER_BITS - 1)
    top = (1 << (INTEGER_BITS + FRACTION)) - 1
    integral, residue = centre * one, 0
    late = phase
    code = centre                              # tracking code on the bank in the current period
    run, previous = 0, 0
    slewed, wait = False, 0
    lateness = np.empty(cycles)
    decisions = np.empty(cycles, dtype=int)
    for n in range(cycles):
        lateness[n] = late
        decision = 1 if noise[n] - late > 0 else -1
        decisions[n] = decision
        run = run + 1 if decision == previous else 1
        previous = decision

        # the window before the next edge carries this decision, the bank the code set at this edge
        late += drift + (code - centre) * unit + decision * step

        # code for the period after the next edge
        integral = min(integral + (one >> shift), top) if decision > 0 else max(integral - (one >> shift), 0)
        total = residue + (integral & (one - 1))
        carry, residue = total >> FRACTION, total & (one - 1)
        slewing = run >= run_to_slew and wait == 0
        if slewed and not slewing:
            wait = holdoff
        elif wait:
            wait -= 1
        slewed = slewing
        code = (integral >> FRACTION) + carry + (decision * slew if slewing else 0)
    return lateness, decisions


def settling_cycles(lateness, limit=LIMIT, window=WINDOW):
    """Cycles until the error stays within the window to the end of the run, or None when that is after the
    limit."""
    lateness = np.asarray(lateness, float)
    if lateness.ndim != 1 or lateness.size <= limit or not np.all(np.isfinite(lateness)):
        raise ValueError(f"the run must be a finite trace longer than the limit of {limit} cycles")
    outside = np.nonzero(np.abs(lateness) > window)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    return settled if settled <= limit else None


def acquire(slew, phase=START_PHASE, seed=1, **options):
    """Cycles to settle (None when not within the limit), the first cycle within the window, and the largest error
    over the hold past the limit."""
    lateness, _ = simulate(LIMIT + HOLD, phase=phase, slew=slew, seed=seed, **options)
    inside = np.nonzero(np.abs(lateness) <= WINDOW)[0]
    return {"settled": settling_cycles(lateness), "first": int(inside[0]) if inside.size else None,
            "tail": float(np.max(np.abs(lateness[LIMIT:])))}


def table(slews, phases, seeds, **options):
    return {(slew, phase, seed): acquire(slew, phase, seed, **options) for slew in slews for phase in phases for seed in seeds}


def shown(value):
    return "-" if value is None else str(value)


def main():
    parser = argparse.ArgumentParser(description="Cycles to acquire in the acquisition gear, over slew terms")
    parser.add_argument("--slews", type=int, nargs="+", default=[0, 4, 8, 12, 16])
    parser.add_argument("--phases-ps", type=float, nargs="+", default=[312, 156, -156, -312])
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    parser.add_argument("--frequency-mhz", type=float, default=START_FREQUENCY / 1e6)
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    parser.add_argument("--unit-ps", type=float, default=UNIT * 1e12)
    parser.add_argument("--sigma-ps", type=float, default=SIGMA * 1e12)
    parser.add_argument("--shift", type=int, default=SHIFT)
    parser.add_argument("--holdoff", type=int, default=0, help="edges after a slew before the next may start")
    parser.add_argument("--run", type=int, default=RUN_TO_SLEW, help="agreeing decisions that start a slew")
    options = parser.parse_args()
    found = table(options.slews, [phase * 1e-12 for phase in options.phases_ps], options.seeds,
                  frequency=options.frequency_mhz * 1e6, step=options.step_ps * 1e-12, unit=options.unit_ps * 1e-12,
                  sigma=options.sigma_ps * 1e-12, shift=options.shift, holdoff=options.holdoff, run_to_slew=options.run)
    print(f"cycles to stay within {WINDOW * 1e12:.0f} ps, '-' when not within {LIMIT}; {options.frequency_mhz:g} MHz, "
          f"step {options.step_ps:g} ps, unit {options.unit_ps:g} ps, sigma {options.sigma_ps:g} ps, shift {options.shift}, "
          f"holdoff {options.holdoff}, run {options.run}")
    print("slew phase_ps " + " ".join(f"seed{seed}" for seed in options.seeds) + " worst first_in tail_ps")
    for slew in options.slews:
        for phase in options.phases_ps:
            runs = [found[slew, phase * 1e-12, seed] for seed in options.seeds]
            cycles = [run["settled"] for run in runs]
            first = [run["first"] for run in runs]
            print(f"{slew} {phase:+.0f} " + " ".join(shown(value) for value in cycles)
                  + f" {shown(None if None in cycles else max(cycles))} {shown(None if None in first else max(first))}"
                  f" {max(run['tail'] for run in runs) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
