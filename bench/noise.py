#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import budget  # noqa: E402
import phase_noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at the current corner, by hand")
    parser.add_argument("--fit", type=Path, help="a fit as JSON; without it the oscillator is fitted here first")
    parser.add_argument("--supply-nv", type=float, default=budget.SUPPLY_DENSITY * 1e9,
                        help="assumed VDDA noise density, nV/sqrt(Hz)")
    parser.add_argument("--floor-dbc", type=float, default=budget.REFERENCE_FLOOR_DBC,
                        help="assumed reference phase noise floor, dBc/Hz")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, 1 or 2")
    parser.add_argument("--gear", type=lambda text: int(text, 0), help="GEAR value in place of pll_ctrl's reset value")
    parser.add_argument("--reuse", action="store_true",
                        help="read the fit (unless given), kick, ripple and noise runs already in the run folder")
    parser.add_argument("--vco", type=Path, help="a vco netlist (an extracted one) in place of spice/vco.sp")
    options = parser.parse_args()
    place = common.folder("noise")
    try:
        if options.vco and not common.under_signoff():
            phase_noise.osc.stand_in(options.vco, place)
        if options.fit or options.reuse:
            fit = json.loads((options.fit or place / "fit.json").read_text())
        else:
            fit = phase_noise.oscillator_fit(workers=options.workers)
            (place / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        if options.reuse:
            measured = phase_noise.read_sensitivity(place / "budget", fit)
            measured.update(phase_noise.read_noise(place / "budget", measured))
            found = budget.combine(fit, measured, options.supply_nv * 1e-9, options.gear, options.floor_dbc)
        else:
            found = budget.budget(fit, place / "budget", options.supply_nv * 1e-9, options.gear, options.workers,
                                  options.floor_dbc)
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1

    common.report("fit_f0_ghz", fit["f0"] / 1e9)
    common.report("fit_ktrack_khz", fit["ktrack"] / 1e3)
    common.report("fit_kprop_khz", fit["kprop"] / 1e3)
    common.report("push_mhz_per_v", found["push_mhz_per_v"])
    for name, value in found["terms_ps"].items():
        common.report(f"term_{name}_ps", value)
    figures = {key: value for key, value in found.items() if isinstance(value, (int, float)) and not isinstance(value, bool)}
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"noise: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    common.report("supply_limit_nv_rthz", found["margins"]["supply_nv_rthz"])
    common.report("supply_limit_factor", found["margins"]["supply_factor"])
    for side in ("rise", "fall"):
        print(f"reference floor may {side} {found['margins'][f'reference_floor_{side}_db']:.1f} dB "
              f"before {found['margins'][f'reference_floor_{side}_row']} fails")
    for name, (tag, source) in found["tags"].items():
        print(f"input: {name}: {tag} ({source})")
    for device, value in found["white_by_device"]:
        print(f"white: {device} {value:.4g} /Hz")
    for device, value in found["flicker_by_device"]:
        print(f"flicker: {device} {value:.4g}")
    (place / "budget.json").write_text(json.dumps({key: value for key, value in found.items()}, indent=1, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
