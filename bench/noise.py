#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import common  # noqa: E402
import noise  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at the current corner, by hand")
    parser.add_argument("--fit", type=Path, help="a fit as JSON; without it the oscillator is fitted here first")
    parser.add_argument("--supply-nv", type=float, default=noise.SUPPLY_DENSITY * 1e9,
                        help="assumed VDDA noise density, nV/sqrt(Hz)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, 1 or 2")
    parser.add_argument("--vco", type=Path, help="a vco netlist (an extracted one) in place of spice/vco.sp")
    options = parser.parse_args()
    place = common.folder("noise")
    try:
        if options.vco and not common.under_signoff():
            noise.osc.stand_in(options.vco, place)
        if options.fit:
            fit = json.loads(options.fit.read_text())
        else:
            fit = noise.oscillator_fit(workers=options.workers)
            (place / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
        found = noise.budget(fit, place / "budget", options.supply_nv * 1e-9, workers=options.workers)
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
