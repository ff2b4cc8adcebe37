"""gm/ID and delay tables of nfet_01v8 and pfet_01v8 from ngspice, for first-cut sizing."""

import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0]
DRAINS = [0.3, 0.6, 0.9, 1.2]
STEP = 0.025
WIDTH = 1.0
FANOUTS = [1, 2, 4, 8]
INVERTERS = [(0.42, 2.0), (0.42, 3.0), (1.0, 2.0), (1.0, 3.0)]
QUANTITIES = ["id", "gm", "gds", "cgg", "vth"]


def device_deck(kind):
    sign = 1 if kind == "nfet" else -1
    lines = [f"{kind}_01v8 operating points", common.header(),
             "vg g 0 0", "vd d 0 0"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{kind}_01v8 w={WIDTH} l={length} nf=1 "
                     f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
    saves = " ".join(f"@m.xm{index}.msky130_fd_pr__{kind}_01v8[{quantity}]" for index in range(len(LENGTHS)) for quantity in QUANTITIES)
    points = round(1.8 / STEP)
    lines += [".control", f"save {saves}",
              f"dc vg 0 {sign * 1.8} {sign * STEP} vd {sign * DRAINS[0]} {sign * DRAINS[-1]} {sign * (DRAINS[1] - DRAINS[0])}",
              f"wrdata {kind}.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n", points + 1


def device_table(kind, place, out):
    deck, points = device_deck(kind)
    common.run(deck, place, kind)
    rows = [list(map(float, line.split())) for line in (place / f"{kind}.txt").read_text().splitlines() if line.strip()]
    if len(rows) != points * len(DRAINS):
        raise SystemExit(f"{kind}: {len(rows)} operating points, expected {points * len(DRAINS)}")
    with open(out / f"{kind}_01v8.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vds", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "cgg_ff_per_um", "vth"])
        for row_index, row in enumerate(rows):
            vds, vgs = DRAINS[row_index // points], (row_index % points) * STEP
            for index, length in enumerate(LENGTHS):
                # wrdata writes a sweep column before every vector
                current, gm, gds, cgg, vth = (row[2 * (index * len(QUANTITIES) + k) + 1] for k in range(len(QUANTITIES)))
                current = abs(current)
                writer.writerow([length, vds, round(vgs, 4), f"{current / WIDTH:.5g}",
                                 f"{gm / current:.5g}" if current > 1e-12 else "",
                                 f"{gm / gds:.5g}" if gds > 0 else "",
                                 f"{gm / (2 * 3.141592653589793 * abs(cgg)) / 1e9:.5g}" if cgg else "",
                                 f"{abs(cgg) * 1e15 / WIDTH:.5g}", f"{abs(vth):.4g}"])


def inverter_deck():
    lines = ["inverter delay", common.header(), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)"]
    measures = []
    for chain, (wn, ratio) in enumerate(INVERTERS):
        for fanout in FANOUTS:
            name = f"c{chain}f{fanout}"
            stages = [f"{name}a", f"{name}b", f"{name}c"]
            lines.append(f"xd{name} {stages[0]} in vdd inv wn={wn} ratio={ratio}")
            lines.append(f"xe{name} {stages[1]} {stages[0]} vdd inv wn={wn} ratio={ratio}")
            lines.append(f"xl{name} {stages[2]} {stages[1]} vdd inv wn={wn} ratio={ratio}")
            for load in range(fanout - 1):
                lines.append(f"xk{name}x{load} {name}n{load} {stages[1]} vdd inv wn={wn} ratio={ratio}")
            measures.append((name, stages[0], stages[1]))
    lines += [".subckt inv out in vdd wn=1 ratio=2",
              "xn out in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wn*ratio} l=0.15 ad={wn*ratio*0.29} as={wn*ratio*0.29} "
              "pd={2*wn*ratio+0.58} ps={2*wn*ratio+0.58}", ".ends"]
    for name, first, second in measures:
        lines.append(f".meas tran {name}_r trig v({first}) val={{vdd/2}} fall=2 targ v({second}) val={{vdd/2}} rise=2")
        lines.append(f".meas tran {name}_f trig v({first}) val={{vdd/2}} rise=2 targ v({second}) val={{vdd/2}} fall=2")
    lines += [".option method=trap", ".tran 1p 3n", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(place, out):
    found = common.values(common.run(inverter_deck(), place, "inverter"))
    with open(out / "inverter.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["wn_um", "wp_over_wn", "l_um", "fanout", "tpd_rise_ps", "tpd_fall_ps"])
        for chain, (wn, ratio) in enumerate(INVERTERS):
            for fanout in FANOUTS:
                rise, fall = found[f"c{chain}f{fanout}_r"], found[f"c{chain}f{fanout}_f"]
                writer.writerow([wn, ratio, 0.15, fanout, f"{rise * 1e12:.4g}", f"{fall * 1e12:.4g}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(common.ROOT / "build" / "tables"))
    out = Path(parser.parse_args().out)
    out.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("CORNER", "tt")
    place = common.folder("tables")
    for kind in ("nfet", "pfet"):
        device_table(kind, place, out)
    inverter_table(place, out)
    print(f"tables written to {out}")


if __name__ == "__main__":
    main()
