#!/usr/bin/env python3

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import osc  # noqa: E402
import oscillator  # noqa: E402

# Range ends that the cover row holds the drawn core to
HIGH_STATE = (0, 0, 0)  # coarse 0, no tracking or proportional unit
LOW_STATE = (osc.COARSE_CODES - 1, osc.TRACK_UNITS, osc.PROP_UNITS)
HIGH_LIMIT_MHZ = 3280.0
LOW_LIMIT_MHZ = 3120.0

NEIGHBOURS = ["bias", "coil", "outbuf", "div2", "postdiv", "outmux"]


def core_file(core):
    """The oscillator core as signoff gives it, or the file named."""
    return Path(os.environ["SIGNOFF_NETLIST"] if common.under_signoff() else core)


def netlist(core):
    """The oscillator core and its neighbours' schematics."""
    lines = [f'.include "{common.ROOT / "spice" / cell}.sp"' for cell in NEIGHBOURS]
    lines.append(f'.include "{core_file(core)}"')
    return "\n".join(lines) + "\n"


def deck(state, tag, core, window):
    """One state of the oscillator bench's deck on the drawn core, its banks in binary groups and clk_hs loaded by
    its receivers."""
    coarse, track, prop, _ = osc.state_codes(state)
    _, _, stop = window
    neighbours = "".join((common.ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in NEIGHBOURS)
    lines = [f"tank bench {tag}", common.header(), netlist(core), oscillator.binary_cell(core_file(core).read_text()),
             f".param code_c={coarse} code_t={track} code_p={prop} tank_cm=0.8",
             *oscillator.supply_lines(binary=True)]
    lines += oscillator.core_lines(binary=True)
    lines += oscillator.receiver_lines(neighbours)
    lines += oscillator.start_lines() + oscillator.CENTRE
    lines += [f"tran {osc.STEP_PS:g}p {stop}n 0 {osc.STEP_PS:g}p",
              f"write {tag}.raw v(outp) v(outn) v(ind_p) v(ind_n)",
              "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(path, settle_ns, cycles):
    """Frequency and differential peak swing over a number of cycles after settling."""
    wave = common.read_raw(path)
    time = wave["time"]
    differential = wave["v(outp)"] - wave["v(outn)"]
    edges = common.crossings(time, differential, 0.0, rising=True)
    edges = edges[edges >= settle_ns * 1e-9]
    if edges.size < cycles + 1:
        raise common.SimulationError(f"{path}: {edges.size} rising crossings after {settle_ns} ns, {cycles + 1} needed")
    window = (time >= edges[0]) & (time <= edges[cycles])
    return {"f_ghz": cycles / (edges[cycles] - edges[0]) / 1e9,
            "swing_v": (differential[window].max() - differential[window].min()) / 2}


def main():
    parser = argparse.ArgumentParser(description="Range ends of the drawn oscillator core at the current corner")
    parser.add_argument("--core", default=str(common.ROOT / "build" / "extracted" / "vco.spice"),
                        help="core netlist by hand (signoff gives its own)")
    options = parser.parse_args()
    place = common.folder("tank")
    window = osc.PRESET_WINDOW
    figures = {}
    try:
        for tag, state in (("high", HIGH_STATE), ("low", LOW_STATE)):
            text = common.run(deck(state, tag, options.core, window), place, tag)
            found = measure(place / f"{tag}.raw", window[0], window[1])
            figures[f"f_{tag}_mhz"] = found["f_ghz"] * 1e3
            figures[f"swing_{tag}_v"] = found["swing_v"]
            cpu = common.cpu_seconds(text)
            if cpu is not None:
                figures[f"cpu_{tag}_s"] = cpu
    except (common.SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"tank: {failure}", file=sys.stderr)
        return 1
    figures["cover_margin_mhz"] = min(figures["f_high_mhz"] - HIGH_LIMIT_MHZ, LOW_LIMIT_MHZ - figures["f_low_mhz"])
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"tank: {name} is not finite", file=sys.stderr)
            return 1
        common.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
