#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))
import budget  # noqa: E402
import linear_loop  # noqa: E402
import phase_noise  # noqa: E402

STEP_SETTINGS = range(4)
TRACKING_SHIFTS = range(7, 11)
ACQUISITION_SHIFTS = range(5, 9)
CENTRE = math.sqrt(1.4e6 * 2.8e6)      # geometric middle of the tracking bandwidth row
TRACKING_MARGIN = 60.0                 # degrees wanted in the tracking gear
ACQUISITION_MARGIN = 45.0
# The ten-cycle run's correction, read as the mean of the periods after the first correction
PERIODS_AFTER = 9
LOCK_SIGN_MIN = 0.2e-12


def setting(step, tracking_shift=7, acquisition_shift=5, slew=0):
    return step | (tracking_shift - 7) << 2 | (acquisition_shift - 5) << 4 | slew << 6


def measured_at(corner, folder):
    """The fit and the oscillator's noise inputs of one budget run (bench/noise.py), read at its corner."""
    os.environ["CORNER"] = corner
    fit = json.loads((folder / "fit.json").read_text())
    found = phase_noise.read_sensitivity(folder / "budget", fit)
    found.update(phase_noise.read_noise(folder / "budget", found))
    return fit, found


def tracking_rows(fit, measured, floor_dbc):
    rows = {}
    for step in STEP_SETTINGS:
        for shift in TRACKING_SHIFTS:
            gear = setting(step, shift)
            jitter, sigma, _ = budget.total_jitter(budget.loop_inputs(fit, measured, "tracking", gear, floor_dbc=floor_dbc))
            loop = linear_loop.bandwidth(fit, "tracking", sigma, gear)
            rows[step, shift] = {"sigma": sigma, "jitter": jitter, "bw": loop["bw_mhz"] * 1e6,
                                 "pm": loop["phase_margin_deg"], "stable": loop["stable"]}
    return rows


def acquisition_rows(fit, measured, sigma, floor_dbc):
    rows = {}
    for shift in ACQUISITION_SHIFTS:
        gear = setting(0, acquisition_shift=shift)
        loop = linear_loop.bandwidth(fit, "acquisition", sigma, gear)
        try:
            own = budget.self_consistent_sigma(budget.loop_inputs(fit, measured, "acquisition", gear, floor_dbc=floor_dbc))
        except ValueError:
            own = math.nan
        rows[shift] = {"bw": loop["bw_mhz"] * 1e6, "pm": loop["phase_margin_deg"], "stable": loop["stable"], "own_sigma": own}
    return rows


def pair_sequence(pairs, start, count):
    """Enabled pairs a decision from the logic's first-order modulator, from an accumulator value."""
    eighths, accumulator, found = round(pairs * 8), start, []
    for _ in range(count):
        accumulator += eighths
        found.append(accumulator >> 3)
        accumulator &= 7
    return found


def lock_sign(fit, gear):
    """The ten-cycle run's change of the divided period: the window's move flips from late to early (the period
    before against each period after), and the integral adds one step a decision from the second period on.
    Returns the value at the mean step (2a plus the integral's share) and the range over the modulator's
    starting states."""
    pairs, _ = linear_loop.gear_steps("tracking", gear)
    proportional, integral = linear_loop.loop_steps(fit, "tracking", gear)
    share = integral * (PERIODS_AFTER - 1) / 2
    values = []
    for start in range(8):
        sequence = pair_sequence(pairs, start, PERIODS_AFTER + 1)
        values.append(linear_loop.pair_step(fit) * (sequence[0] + sum(sequence[1:]) / PERIODS_AFTER) + share)
    return 2 * proportional + share, min(values), max(values)


def propose(tables):
    """Step setting and tracking shift nearest the middle of the tracking row over the corners with the margin
    wanted at each, then the smallest acquisition shift that keeps the row and its margin at every corner's fit
    with the smallest sigma of them all."""
    candidates = []
    for step in STEP_SETTINGS:
        for shift in TRACKING_SHIFTS:
            rows = [table["tracking"][step, shift] for table in tables.values()]
            if all(row["stable"] and row["pm"] >= TRACKING_MARGIN for row in rows):
                candidates.append((max(abs(math.log(row["bw"] / CENTRE)) for row in rows), step, shift))
    if not candidates:
        raise ValueError(f"no tracking setting keeps {TRACKING_MARGIN:.0f} degrees at every corner")
    _, step, shift = min(candidates)
    smallest = min(table["tracking"][step, shift]["sigma"] for table in tables.values())
    chosen = None
    for acquisition in ACQUISITION_SHIFTS:
        loops = [linear_loop.bandwidth(table["fit"], "acquisition", smallest, setting(step, shift, acquisition))
                 for table in tables.values()]
        if all(loop["stable"] and loop["bw_mhz"] <= 8.0 and loop["phase_margin_deg"] >= ACQUISITION_MARGIN for loop in loops):
            chosen = acquisition
            break
    if chosen is None:
        raise ValueError("no acquisition shift keeps 8 MHz and 45 degrees at the smallest sigma")
    return step, shift, chosen, smallest


def main():
    parser = argparse.ArgumentParser(description="Tracking and acquisition gears over GEAR's step and shift fields")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a bench/noise.py run (fit.json and budget/)")
    parser.add_argument("--floor-dbc", type=float, default=budget.REFERENCE_FLOOR_DBC)
    parser.add_argument("--slew", type=int, default=2, help="GEAR[7:6] of the proposed value")
    parser.add_argument("--gear", type=lambda text: int(text, 0), help="summarise this GEAR value instead of the proposal")
    parser.add_argument("--json", type=Path, help="where to write the tables")
    options = parser.parse_args()
    tables = {}
    for run in options.runs:
        corner, _, folder = run.partition("=")
        if not folder:
            print(f"proportional_sweep: {run} is not CORNER=FOLDER", file=sys.stderr)
            return 1
        fit, measured = measured_at(corner, Path(folder))
        tracking = tracking_rows(fit, measured, options.floor_dbc)
        smallest = min(row["sigma"] for row in tracking.values())
        tables[corner] = {"fit": fit, "measured": measured, "tracking": tracking,
                          "acquisition": acquisition_rows(fit, measured, smallest, options.floor_dbc)}

    for corner, table in tables.items():
        fit = table["fit"]
        print(f"\n{corner}: f0 {fit['f0'] / 1e9:.5f} GHz, kprop {fit['kprop'] / 1e3:.2f} kHz, "
              f"ktrack {fit['ktrack'] / 1e3:.2f} kHz, pair {linear_loop.pair_step(fit) * 1e12:.4f} ps, "
              f"unit {fit['ktrack'] / fit['f0'] / linear_loop.REFERENCE_FREQUENCY * 1e12:.4f} ps")
        print("step pairs shift sigma_ps jitter_ps bw_mhz pm_deg to_1.4 to_2.8")
        for (step, shift), row in table["tracking"].items():
            pairs = linear_loop.gear_steps("tracking", setting(step, shift))[0]
            print(f"{step} {pairs:.3f} {shift} {row['sigma'] * 1e12:.3f} {row['jitter'] * 1e12:.3f} {row['bw'] / 1e6:.2f} "
                  f"{row['pm']:.1f} {(row['bw'] - 1.4e6) / 1e6:+.2f} {(2.8e6 - row['bw']) / 1e6:+.2f}")
        print("acquisition shift bw_mhz pm_deg (at this corner's smallest tracking sigma) own_sigma_ps")
        for shift, row in table["acquisition"].items():
            print(f"{shift} {row['bw'] / 1e6:.2f} {row['pm']:.1f} {row['own_sigma'] * 1e12:.3f}")
        print("step lock_sign_ps(2a + integral) lowest highest (over the step modulator's start)")
        for step in STEP_SETTINGS:
            nominal, low, high = lock_sign(fit, setting(step, 8))
            print(f"{step} {nominal * 1e12:.3f} {low * 1e12:.3f} {high * 1e12:.3f}")

    try:
        step, shift, acquisition, smallest = propose(tables)
    except ValueError as failure:
        print(f"proportional_sweep: {failure}", file=sys.stderr)
        return 1
    gear = setting(step, shift, acquisition, options.slew)
    print(f"\nproposed GEAR 0x{gear:02X}: step {step}, tracking shift {shift}, acquisition shift {acquisition}, "
          f"slew {4 * options.slew} units; smallest sigma {smallest * 1e12:.3f} ps")
    if options.gear is not None:
        gear = options.gear
        step, shift = gear & 3, linear_loop.gear_steps("tracking", gear)[1]
        print(f"GEAR 0x{gear:02X} as given")
    limits = {"jitter": budget.jitter_limit(), **budget.bandwidth_limits()}
    summary = {}
    for corner, table in tables.items():
        fit, measured = table["fit"], table["measured"]
        row = table["tracking"][step, shift]
        fast = linear_loop.bandwidth(fit, "acquisition", row["sigma"], gear)
        floor = budget.floor_margins(budget.loop_inputs(fit, measured, "tracking", gear, floor_dbc=options.floor_dbc),
                                     budget.loop_inputs(fit, measured, "acquisition", gear, floor_dbc=options.floor_dbc),
                                     limits)
        nominal, low, high = lock_sign(fit, gear)
        summary[corner] = {"sigma_ps": row["sigma"] * 1e12, "jitter_ps": row["jitter"] * 1e12, "bw_tracking_mhz": row["bw"] / 1e6,
                           "pm_tracking_deg": row["pm"], "bw_acquisition_mhz": fast["bw_mhz"],
                           "pm_acquisition_deg": fast["phase_margin_deg"], "lock_sign_ps": nominal * 1e12,
                           "lock_sign_lowest_ps": low * 1e12, "lock_sign_highest_ps": high * 1e12, **floor}
        print(f"{corner}: sigma {row['sigma'] * 1e12:.3f} ps, jitter {row['jitter'] * 1e12:.3f} ps, "
              f"bw_tracking {row['bw'] / 1e6:.2f} MHz ({(row['bw'] - 1.4e6) / 1e6:+.2f} to 1.4, "
              f"{(2.8e6 - row['bw']) / 1e6:+.2f} to 2.8), pm {row['pm']:.1f}, bw_acquisition {fast['bw_mhz']:.2f} MHz, "
              f"pm {fast['phase_margin_deg']:.1f}, lock_sign {nominal * 1e12:.3f} ps ({low * 1e12:.3f} to "
              f"{high * 1e12:.3f}, margin {(low - LOCK_SIGN_MIN) * 1e12:+.3f} on 0.2), reference floor may rise "
              f"{floor['rise_db']:.1f} dB ({floor['rise_row']}) and fall {floor['fall_db']:.1f} dB ({floor['fall_row']})")
    if options.json:
        def plain(table):
            return {"fit": table["fit"],
                    "tracking": {f"{step} {shift}": row for (step, shift), row in table["tracking"].items()},
                    "acquisition": {str(shift): row for shift, row in table["acquisition"].items()}}
        options.json.write_text(json.dumps({"gear": gear, "summary": summary,
                                            "tables": {corner: plain(table) for corner, table in tables.items()}},
                                           indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
