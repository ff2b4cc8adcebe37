#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

# The ten-cycle run's step_ps is about two proportional steps, and lock_sign asks at least 0.2 ps of it.
STEPS_PS = (0.10, 0.12, 0.15, 0.20, 0.2754)
SHIFTS = range(4, 13)


def main():
    parser = argparse.ArgumentParser(description="Tracking bandwidth and jitter over proportional steps and integral shifts")
    parser.add_argument("budget", type=Path, help="a noise budget run's folder (kick transient and .noise) from bench/noise.py")
    parser.add_argument("fit", type=Path, help="the oscillator fit as JSON that the budget run used")
    options = parser.parse_args()
    fit = json.loads(options.fit.read_text())
    found = noise.read_sensitivity(options.budget, fit)
    found.update(noise.read_noise(options.budget, found))
    proportional, integral = noise.loop_steps(fit, "tracking")
    unit = fit["ktrack"] / noise.REFERENCE_FREQUENCY / fit["f0"]
    base = noise.Inputs(white=found["white"], flicker=found["flicker"], push=fit["push"], buffer_hs=found["buffer_hs"],
                        buffer_fb=found["buffer_fb"], supply=noise.SUPPLY_DENSITY, proportional=proportional,
                        integral=integral, unit=unit, f0=fit["f0"])
    print(f"half-unit step {proportional * 1e12:.4f} ps, tracking unit {unit * 1e12:.4f} ps a reference cycle")
    print("step_ps shift bw_mhz pm_deg sigma_ps jitter_ps")
    for step in STEPS_PS:
        for shift in SHIFTS:
            inputs = base.moved(proportional=step * 1e-12, integral=unit * 2.0 ** -shift)
            try:
                jitter, sigma, _ = noise.total_jitter(inputs)
            except ValueError as failure:
                print(f"{step:.4f} {shift} unstable: {failure}")
                continue
            loop = noise.closed_loop(noise.detector_gain(sigma), inputs.proportional, inputs.integral)
            print(f"{step:.4f} {shift} {loop['bw_hz'] / 1e6:.2f} {loop['phase_margin_deg']:.0f} {sigma * 1e12:.3f} {jitter * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
