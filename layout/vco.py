#!/usr/bin/env python3

import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
         "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
         "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
         "capm": (89, 44), "polyres": (66, 13), "urpm": (79, 20), "m4res": (71, 13)}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]
# cut between a metal and the one above: layer, size, spacing, enclosure used on both sides
CUT = {"li": ("mcon", 0.17, 0.19, 0.06), "m1": ("via", 0.15, 0.17, 0.09), "m2": ("via2", 0.20, 0.20, 0.09),
       "m3": ("via3", 0.20, 0.20, 0.09)}

GRID = 0.005
SD = 0.29  # source or drain column between gates
ROW = 2.90  # tracking row pitch
UNIT = 2.90  # tracking unit pitch
LINES = (0.135, 1.655)  # tank lines in metal 2 within a unit


def schematic_size(device, key):
    """A size of one device in the schematic that LVS matches, so that the drawing follows it."""
    text = (ROOT / "spice" / "vco.sp").read_text()
    line = re.search(rf"(?im)^{device}\s.*$", text)
    if not line:
        raise SystemExit(f"vco.py: {device} is not in spice/vco.sp")
    return float(re.search(rf"\b{key}=([0-9.]+)", line[0])[1])


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# PRIMITIVES

def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in the rectangle."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metal from bottom to top over the rectangle, with cuts between each pair."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        box(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        layer, size, space, enclosure = CUT[METALS[index]]
        cuts(cell, layer, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, space)


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


# TRACKING AND PROPORTIONAL UNITS

def unit(name, length, offset, devices=True):
    """Varactor pair on a plate, and the inverter that drives the plate. Origin at the row's lower left."""
    cell = gdstk.Cell(name)
    x = offset
    width = 3 * SD + 2 * length

    # rails and taps
    box(cell, "tap", 0, 0.10, UNIT, 0.27)
    box(cell, "li", 0, 0.10, UNIT, 0.27)
    box(cell, "psdm", 0, -0.025, UNIT, 0.395)
    cuts(cell, "licon", 0.085, 0.10, UNIT - 0.085, 0.27, 0.17, 0.17)
    cuts(cell, "mcon", 0.095, 0.10, UNIT - 0.095, 0.27, 0.17, 0.19)
    box(cell, "m1", 0, 0, UNIT, 0.40)
    box(cell, "tap", 0, 2.44, UNIT, 2.61)
    box(cell, "li", 0, 2.44, UNIT, 2.61)
    box(cell, "nsdm", 0, 2.315, UNIT, 2.735)
    cuts(cell, "licon", 0.085, 2.44, UNIT - 0.085, 2.61, 0.17, 0.17)
    cuts(cell, "mcon", 0.095, 2.44, UNIT - 0.095, 2.61, 0.17, 0.19)
    box(cell, "m1", 0, 2.33, UNIT, 2.73)
    box(cell, "nwell", 0, 1.46, UNIT, 2.83)
    box(cell, "nsdm", 0, 0.575, UNIT, 1.245)
    box(cell, "psdm", 0, 1.515, UNIT, 2.315)

    # varactors
    gate_p = (x + SD, x + SD + length)
    gate_n = (x + 2 * SD + length, x + 2 * SD + 2 * length)
    # Gate contacts face away from each other and each tank line sits outside its contact,
    # which keeps ind_p and ind_n apart in every unit. A gate long enough to hold its own contact takes it
    # on the gate, and the inverter's drain then shares the last plate column, so that the unit keeps its pitch.
    shared = length >= 0.33
    if shared:
        heads = (gate_p, gate_n)
    else:
        heads = ((gate_p[0] - 0.30, gate_p[0] + 0.03), (gate_n[1] - 0.03, gate_n[1] + 0.30))
    lines = LINES
    for line in LINES:
        box(cell, "m2", line - 0.1, 0, line + 0.1, ROW)
        box(cell, "m2", line - 0.145, 1.215, line + 0.145, 1.615)
    if not devices:
        return cell, lines, None
    box(cell, "diff", x, 0.70, x + width, 1.12)
    for gate, head in zip((gate_p, gate_n), heads):
        box(cell, "poly", gate[0], 0.57, gate[1], 1.58)
        box(cell, "poly", head[0], 1.25, head[1], 1.58)
        centre = (head[0] + head[1]) / 2
        box(cell, "licon", centre - 0.085, 1.33, centre + 0.085, 1.50)
        box(cell, "li", centre - 0.085, 1.25, centre + 0.085, 1.58)
        box(cell, "mcon", centre - 0.085, 1.33, centre + 0.085, 1.50)
        line = lines[0] if gate is gate_p else lines[1]
        box(cell, "m1", min(centre, line) - 0.145, 1.19, max(centre, line) + 0.145, 1.64)
        box(cell, "via", line - 0.075, 1.34, line + 0.075, 1.49)
    box(cell, "npc", sum(heads[0]) / 2 - 0.185, 1.23, sum(heads[1]) / 2 + 0.185, 1.60)
    for column in range(3):
        centre = x + column * (SD + length) + SD / 2
        box(cell, "licon", centre - 0.085, 0.825, centre + 0.085, 0.995)
        box(cell, "li", centre - 0.085, 0.45, centre + 0.085, 1.075)

    # inverter onto the plate
    left = x + width - SD if shared else x + width + 0.27
    box(cell, "diff", left, 0.70, left + 0.73, 1.12)
    box(cell, "diff", left, 1.72, left + 0.73, 2.14)
    box(cell, "poly", left + 0.29, 0.57, left + 0.44, 2.27)
    box(cell, "poly", left + 0.29, 1.26, left + 0.75, 1.53)
    box(cell, "licon", left + 0.50, 1.31, left + 0.67, 1.48)
    box(cell, "npc", left + 0.40, 1.21, left + 0.77, 1.58)
    box(cell, "li", left + 0.42, 1.31, left + 0.75, 1.48)
    box(cell, "mcon", left + 0.50, 1.31, left + 0.67, 1.48)
    box(cell, "m1", left + 0.44, 1.215, left + 0.80, 1.575)
    for y in (0.825, 1.845):
        box(cell, "licon", left + 0.06, y, left + 0.23, y + 0.17)
        box(cell, "licon", left + 0.50, y, left + 0.67, y + 0.17)
    box(cell, "li", left + 0.06, 0.45, left + 0.23, 2.095)
    box(cell, "li", x + 0.06, 0.45, left + 0.23, 0.62)
    box(cell, "li", left + 0.50, 0.10, left + 0.67, 1.075)
    box(cell, "li", left + 0.50, 1.765, left + 0.67, 2.61)
    return cell, lines, (left + 0.62, 1.395)


# TRANSISTORS

def mos(name, finger, length, fingers, kind="n"):
    """A row of fingers: gate bar on metal 1 above, source and drain bars on metal 2 below, body rail on top.

    Even columns reach the bar at y = -0.8 (S) and odd columns the bar at y = -1.4 (D)."""
    cell = gdstk.Cell(name)
    roles = ["S" if column % 2 == 0 else "D" for column in range(fingers + 1)]
    pitch = length + SD
    width = fingers * length + (fingers + 1) * SD
    top = finger

    box(cell, "diff", 0, 0, width, top)
    box(cell, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, width + 0.125, top + 0.125)
    centres = [SD + column * pitch + length / 2 for column in range(fingers)]
    for centre in centres:
        box(cell, "poly", centre - length / 2, -0.13, centre + length / 2, top + 0.19)
        box(cell, "licon", centre - 0.085, top + 0.27, centre + 0.085, top + 0.44)
        box(cell, "mcon", centre - 0.085, top + 0.27, centre + 0.085, top + 0.44)
    reach = max(length / 2, 0.165)
    left, right = centres[0] - reach, centres[-1] + reach
    box(cell, "poly", left, top + 0.19, right, top + 0.52)
    box(cell, "npc", left - 0.02, top + 0.17, right + 0.02, top + 0.54)
    box(cell, "li", centres[0] - 0.165, top + 0.27, centres[-1] + 0.165, top + 0.44)
    box(cell, "m1", centres[0] - 0.165, top + 0.21, centres[-1] + 0.165, top + 0.50)

    # source and drain columns
    box(cell, "m2", -0.1, -1.0, width + 0.1, -0.6)
    box(cell, "m2", -0.1, -1.6, width + 0.1, -1.2)
    for column, role in enumerate(roles):
        centre = column * pitch + SD / 2
        cuts(cell, "licon", centre - 0.085, 0.06, centre + 0.085, top - 0.06, 0.17, 0.17)
        box(cell, "li", centre - 0.085, -0.02, centre + 0.085, top + 0.02)
        cuts(cell, "mcon", centre - 0.085, 0.0, centre + 0.085, top, 0.17, 0.19)
        # Each strip stops at its own bar, so that sources and drains run side by side no further than needed.
        box(cell, "m1", centre - 0.13, -1.0 if role == "S" else -1.6, centre + 0.13, top + 0.06)
        y = -0.875 if role == "S" else -1.475
        box(cell, "via", centre - 0.075, y, centre + 0.075, y + 0.15)

    # body tap
    box(cell, "tap", 0, top + 0.90, width, top + 1.07)
    box(cell, "li", 0, top + 0.90, width, top + 1.07)
    cuts(cell, "licon", 0.12, top + 0.90, width - 0.12, top + 1.07, 0.17, 0.17)
    cuts(cell, "mcon", 0.12, top + 0.90, width - 0.12, top + 1.07, 0.17, 0.19)
    box(cell, "m1", 0, top + 0.82, width, top + 1.15)
    if kind == "n":
        box(cell, "psdm", -0.125, top + 0.775, width + 0.125, top + 1.195)
    else:
        box(cell, "nsdm", -0.125, top + 0.775, width + 0.125, top + 1.195)
        box(cell, "nwell", -0.2, -0.2, width + 0.2, top + 1.27)
    ports = {"gate": (centres[0] - 0.165, top + 0.21, centres[-1] + 0.165, top + 0.62),
             "S": (-0.1, -1.0, width + 0.1, -0.6), "D": (-0.1, -1.6, width + 0.1, -1.2),
             "body": (0, top + 0.82, width, top + 1.15)}
    return cell, width, ports


# RESISTORS

def resistor(name, length):
    """res_xhigh_po of 0.35 um with its 2 um poly contacts, metal 1 at both ends. Origin at the lower end."""
    cell = gdstk.Cell(name)
    total = length + 2 * 2.16
    box(cell, "poly", 0, 0, 0.35, total)
    box(cell, "polyres", 0, 2.08, 0.35, 2.08 + length)
    box(cell, "npc", -0.095, -0.095, 0.445, total + 0.095)
    box(cell, "urpm", -0.46, -0.2, 0.81, total + 0.2)
    box(cell, "psdm", -0.46, -0.2, 0.81, total + 0.2)
    for y0 in (0, total - 2.16):
        box(cell, "licon", 0.08, y0 + 0.08, 0.27, y0 + 2.08)
        box(cell, "li", 0, y0, 0.35, y0 + 2.16)
        cuts(cell, "mcon", 0.09, y0 + 0.09, 0.26, y0 + 2.07, 0.17, 0.19)
        box(cell, "m1", 0.05, y0 + 0.03, 0.30, y0 + 2.13)
    return cell, total


def bank():
    """16 rows of tracking units and a row of proportional units, with tank lines in metal 2 and buses in metal 3.

    Each column's two lines reach ind_p and ind_n alternately, so both tank nodes see the same wiring."""
    cell = gdstk.Cell("vco_bank")
    track, (left, right), control = unit("vco_track_unit", 0.58, 0.15)
    prop, _, prop_control = unit("vco_prop_unit", 0.19, 0.27)
    blank, _, _ = unit("vco_blank_unit", 0.31, 0.15, devices=False)
    labels = []
    for row in range(16):
        for column in range(16):
            cell.add(gdstk.Reference(track, (column * UNIT, row * ROW)))
            labels.append((f"track{16 * row + column}", column * UNIT + control[0], row * ROW + control[1]))
    for column in range(16):
        if 4 <= column < 12:
            cell.add(gdstk.Reference(prop, (column * UNIT, 16 * ROW)))
            labels.append((f"prop{column - 4}", column * UNIT + prop_control[0], 16 * ROW + prop_control[1]))
        else:
            cell.add(gdstk.Reference(blank, (column * UNIT, 16 * ROW)))
    width, height = 16 * UNIT, 17 * ROW

    # row ends
    for row in range(17):
        y = row * ROW
        box(cell, "nwell", -0.3, y + 1.46, width + 0.3, y + 2.83)
        box(cell, "nsdm", -0.3, y + 2.315, width + 0.3, y + 2.735)
        box(cell, "psdm", -0.3, y - 0.025, width + 0.3, y + 0.395)

    # tank lines and buses
    buses = {"ind_p": [(-2.2, -1.4), (height + 2.8, height + 3.6)], "ind_n": [(-3.6, -2.8), (height + 1.4, height + 2.2)]}
    for net, spans in buses.items():
        for y0, y1 in spans:
            box(cell, "m3", -0.5, y0, width + 0.5, y1)
    for column in range(16):
        for offset, net in ((left, "ind_p"), (right, "ind_n")):
            if column % 2:
                net = "ind_n" if net == "ind_p" else "ind_p"
            x = column * UNIT + offset
            (low0, low1), (high0, high1) = buses[net]
            box(cell, "m2", x - 0.1, low0, x + 0.1, 0)
            box(cell, "m2", x - 0.1, height, x + 0.1, high1)
            stack(cell, x - 0.2, low0, x + 0.2, low1, "m2", "m3")
            stack(cell, x - 0.2, high0, x + 0.2, high1, "m2", "m3")
    return cell, width, height, buses, labels


# LOGIC ROWS

# Row heights: vss rail at the bottom, n devices up to 1.70, gate contacts between, p devices from 2.30, vdda rail on top
LOGIC_HEIGHT = 4.99


def logic_row(cell, x, y, width):
    """Rails, taps, implants and well of one logic row."""
    box(cell, "m1", x, y, x + width, y + 0.40)
    box(cell, "tap", x, y + 0.10, x + width, y + 0.27)
    box(cell, "li", x, y + 0.10, x + width, y + 0.27)
    cuts(cell, "licon", x + 0.15, y + 0.10, x + width - 0.15, y + 0.27, 0.17, 0.17)
    cuts(cell, "mcon", x + 0.095, y + 0.10, x + width - 0.095, y + 0.27, 0.17, 0.19)
    box(cell, "psdm", x - 0.3, y - 0.025, x + width + 0.3, y + 0.395)
    box(cell, "nsdm", x - 0.3, y + 0.575, x + width + 0.3, y + 1.825)
    box(cell, "psdm", x - 0.3, y + 2.175, x + width + 0.3, y + 4.475)
    box(cell, "nwell", x - 0.3, y + 2.04, x + width + 0.3, y + 4.99)
    box(cell, "tap", x, y + 4.60, x + width, y + 4.77)
    box(cell, "li", x, y + 4.60, x + width, y + 4.77)
    cuts(cell, "licon", x + 0.15, y + 4.60, x + width - 0.15, y + 4.77, 0.17, 0.17)
    cuts(cell, "mcon", x + 0.095, y + 4.60, x + width - 0.095, y + 4.77, 0.17, 0.19)
    box(cell, "nsdm", x - 0.3, y + 4.475, x + width + 0.3, y + 4.895)
    box(cell, "m1", x, y + 4.49, x + width, y + 4.89)


def pad(cell, x0, y0, x1, y1):
    """Metal 1 pad with one via and its metal 2 cover."""
    box(cell, "m1", x0, y0, x1, y1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    box(cell, "via", cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)
    box(cell, "m2", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)


def inverter(cell, x, y, wn, wp):
    """Inverter 1.4 um wide in a logic row; wn = 0 leaves the p device alone. Returns input and output pad centres."""
    nlow, ptop = y + 0.70, y + 2.30 + wp
    box(cell, "diff", x + 0.2, y + 2.30, x + 0.93, ptop)
    box(cell, "poly", x + 0.49, (nlow - 0.13) if wn else (y + 1.84), x + 0.64, ptop + 0.13)
    box(cell, "poly", x + 0.49, y + 1.84, x + 0.95, y + 2.11)
    box(cell, "licon", x + 0.70, y + 1.89, x + 0.87, y + 2.06)
    box(cell, "npc", x + 0.60, y + 1.79, x + 0.97, y + 2.16)
    box(cell, "li", x + 0.62, y + 1.89, x + 0.95, y + 2.06)
    box(cell, "mcon", x + 0.70, y + 1.89, x + 0.87, y + 2.06)
    pad(cell, x + 0.64, y + 1.795, x + 1.00, y + 2.155)
    cuts(cell, "licon", x + 0.26, y + 2.36, x + 0.43, ptop - 0.06, 0.17, 0.17)
    cuts(cell, "licon", x + 0.70, y + 2.36, x + 0.87, ptop - 0.06, 0.17, 0.17)
    box(cell, "li", x + 0.70, y + 2.28, x + 0.87, y + 4.77)
    if wn:
        box(cell, "diff", x + 0.2, nlow, x + 0.93, nlow + wn)
        cuts(cell, "licon", x + 0.26, nlow + 0.06, x + 0.43, nlow + wn - 0.06, 0.17, 0.17)
        cuts(cell, "licon", x + 0.70, nlow + 0.06, x + 0.87, nlow + wn - 0.06, 0.17, 0.17)
        box(cell, "li", x + 0.70, y + 0.10, x + 0.87, nlow + wn + 0.02)
    box(cell, "li", x + 0.26, (nlow - 0.02) if wn else (y + 1.76), x + 0.43, ptop + 0.02)
    box(cell, "mcon", x + 0.26, y + 1.89, x + 0.43, y + 2.06)
    pad(cell, x + 0.21, y + 1.76, x + 0.48, y + 2.19)
    return (x + 0.82, y + 1.975), (x + 0.345, y + 1.975)


def transmission(cell, x, y, wn, wp):
    """Transmission gate 2.2 um wide with the n gate contact to the right and the p gate contact above.

    Returns the pad centres of side A, side B, the n gate and the p gate."""
    nlow, ptop = y + 0.70, y + 2.30 + wp
    box(cell, "diff", x + 0.6, nlow, x + 1.33, nlow + wn)
    box(cell, "diff", x + 0.6, y + 2.30, x + 1.33, ptop)
    box(cell, "poly", x + 0.89, nlow - 0.13, x + 1.04, y + 1.96)
    box(cell, "poly", x + 0.89, y + 1.775, x + 1.80, y + 1.96)
    box(cell, "poly", x + 1.47, y + 1.72, x + 1.80, y + 2.05)
    box(cell, "licon", x + 1.55, y + 1.80, x + 1.72, y + 1.97)
    box(cell, "npc", x + 1.45, y + 1.70, x + 1.82, y + 2.07)
    box(cell, "li", x + 1.47, y + 1.80, x + 1.80, y + 1.97)
    box(cell, "mcon", x + 1.55, y + 1.80, x + 1.72, y + 1.97)
    pad(cell, x + 1.455, y + 1.71, x + 1.815, y + 2.06)
    box(cell, "poly", x + 0.89, y + 2.17, x + 1.04, ptop + 0.505)
    box(cell, "poly", x + 0.80, ptop + 0.175, x + 1.13, ptop + 0.505)
    box(cell, "licon", x + 0.88, ptop + 0.255, x + 1.05, ptop + 0.425)
    box(cell, "npc", x + 0.78, ptop + 0.155, x + 1.15, ptop + 0.525)
    box(cell, "li", x + 0.80, ptop + 0.255, x + 1.13, ptop + 0.425)
    box(cell, "mcon", x + 0.88, ptop + 0.255, x + 1.05, ptop + 0.425)
    pad(cell, x + 0.78, ptop + 0.18, x + 1.15, ptop + 0.50)
    for left in (0.66, 1.10):
        cuts(cell, "licon", x + left, nlow + 0.06, x + left + 0.17, nlow + wn - 0.06, 0.17, 0.17)
        cuts(cell, "licon", x + left, y + 2.36, x + left + 0.17, ptop - 0.06, 0.17, 0.17)
        box(cell, "li", x + left, nlow - 0.02, x + left + 0.17, ptop + 0.02)
        box(cell, "mcon", x + left, y + 2.30, x + left + 0.17, y + 2.47)
        pad(cell, x + left - 0.05, y + 2.20, x + left + 0.22, y + 2.60)
    return ((x + 0.745, y + 2.40), (x + 1.185, y + 2.40), (x + 1.635, y + 1.885), (x + 0.965, ptop + 0.34))


def wire(cell, layer, points, width=0.24):
    """Manhattan wire through the given points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        half = width / 2
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# PLACEMENT

def place(parent, cell, x, y, mirror=False):
    """Place a cell, mirrored about its own y axis if asked."""
    x, y = snap(x), snap(y)
    if mirror:
        parent.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
    else:
        parent.add(gdstk.Reference(cell, (x, y)))


def moved(rect, x, y, mirror=False):
    x0, y0, x1, y1 = rect
    if mirror:
        return (x - x1, y + y0, x - x0, y + y1)
    return (x + x0, y + y0, x + x1, y + y1)


SPINE = (46.5, 48.5)  # tank spines in metal 4, at -x for ind_p and +x for ind_n
BLOCK_EDGE = 45.5  # outer edge of the coarse groups
VSS_RAIL = (52.0, 53.0)  # supply rails in metal 2 on both sides
VDDA_RAIL = (54.5, 55.5)


def side(net):
    return -1 if net == "ind_p" else 1


def to_spine(cell, net, x, y0, y1):
    """A metal 3 strap from x to the net's spine, with a stack up to the spine."""
    sign = side(net)
    far = sign * SPINE[1]
    box(cell, "m3", x, y0, far, y1)
    near = sign * SPINE[0]
    stack(cell, min(near, far), y0, max(near, far), y1, "m3", "m4")


def to_rail(cell, net, x, y0, y1, sign):
    """A metal 1 strap from x to the supply rail on one side, with a stack onto the rail."""
    rail = VSS_RAIL if net == "vss" else VDDA_RAIL
    far = sign * rail[1]
    box(cell, "m1", x, y0, far, y1)
    near = sign * rail[0]
    stack(cell, min(near, far), y0, max(near, far), y1, "m1", "m2")


# CORE

def core(top):
    """Tail, cross-coupled pair and the fixed tank capacitors. Returns the next free height and the tail's gate bar."""
    tail, width, ports = mos("vco_tail", 11.0, 0.35, 70, "p")
    x, y = -width / 2, 2.0
    place(top, tail, x, y)
    for sign in (-1, 1):
        end = x - 1.0 if sign < 0 else x + width + 1.0
        source = moved(ports["S"], x, y)
        box(top, "m2", min(end, source[0]), source[1], max(end, source[2]), source[3])
        stack(top, min(end, end - sign * 0.6), source[1], max(end, end - sign * 0.6), source[3], "m1", "m2")
        to_rail(top, "vdda", end, source[1], source[3], sign)
        body = moved(ports["body"], x, y)
        to_rail(top, "vdda", body[0] if sign < 0 else body[2], body[1], body[3], sign)
    drain = moved(ports["D"], x, y)
    label(top, "m2", "ct", 0, (drain[1] + drain[3]) / 2)
    tail_gate = moved(ports["gate"], x, y)

    # pair
    pair, width, ports = mos("vco_pair", 5.0, 0.15, 20, "n")
    y = 24.5
    for net, sign in (("ind_p", -1), ("ind_n", 1)):
        x = -1.0 - width if sign < 0 else 1.0 + width
        mirror = sign > 0
        place(top, pair, x, y, mirror)
        outer = -1.0 - width - 0.1 if sign < 0 else 1.0 + width + 0.1
        end = outer + sign * 1.0
        source = moved(ports["S"], x, y, mirror)
        box(top, "m2", min(outer, end), source[1], max(outer, end), source[3])
        stack(top, min(end, end - sign * 0.6), source[1], max(end, end - sign * 0.6), source[3], "m1", "m2")
        to_rail(top, "vss", end, source[1], source[3], sign)
        body = moved(ports["body"], x, y, mirror)
        to_rail(top, "vss", body[0] if sign < 0 else body[2], body[1], body[3], sign)
        drain = moved(ports["D"], x, y, mirror)
        stack(top, min(outer, outer - sign * 0.8), drain[1], max(outer, outer - sign * 0.8), drain[3], "m2", "m3")
        to_spine(top, net, outer, drain[1], drain[3])

        # gate to the other node's spine over a riser
        gate = moved(ports["gate"], x, y, mirror)
        inner = gate[2] if sign < 0 else gate[0]
        riser = (inner - sign * 0.5, inner) if sign < 0 else (inner, inner + 0.5)
        riser = (min(riser), max(riser))
        rise = 1.4 if sign > 0 else 2.2
        stack(top, riser[0], gate[1], riser[1], gate[3], "m1", "m2")
        box(top, "m2", riser[0], gate[1], riser[1], gate[3] + rise + 0.5)
        stack(top, riser[0], gate[3] + rise, riser[1], gate[3] + rise + 0.5, "m2", "m3")
        other = "ind_n" if net == "ind_p" else "ind_p"
        to_spine(top, other, riser[1] if sign < 0 else riser[0], gate[3] + rise, gate[3] + rise + 0.5)
    low = y - 1.6

    # enable: en_b, en_a, the pass gate from pbias and the device that holds the tail off
    x, y = 10.0, 14.6
    logic_row(top, x, y, 6.4)
    first_in, first_out = inverter(top, x, y, 0.42, 0.84)
    second_in, second_out = inverter(top, x + 1.4, y, 0.42, 0.84)
    side_a, side_b, gate_n, gate_p = transmission(top, x + 2.8, y, 1.0, 1.0)
    hold_in, hold_out = inverter(top, x + 5.0, y, 0, 0.42)
    above, below = y + 2.925, y + 1.35
    wire(top, "m2", [first_out, (first_out[0], above), (gate_p[0], above), gate_p])
    wire(top, "m2", [(second_in[0], above), second_in])
    wire(top, "m2", [second_out, (second_out[0], below), (hold_in[0], below), hold_in])
    wire(top, "m2", [(gate_n[0], below), gate_n])
    far = x + 7.0
    wire(top, "m2", [side_b, (far, side_b[1])])
    wire(top, "m2", [hold_out, (hold_out[0], side_b[1])])
    stack(top, far - 0.25, side_b[1] - 0.25, far + 0.25, side_b[1] + 0.25, "m2", "m3")
    stack(top, far - 0.25, tail_gate[1], far + 0.25, tail_gate[3], "m1", "m3")
    wire(top, "m3", [(far, tail_gate[1] + 0.2), (far, side_b[1])], 0.4)
    label(top, "m2", "en", *first_in)
    label(top, "m2", "pbias", *side_a)
    to_rail(top, "vss", x + 6.4, y, y + 0.40, 1)
    to_rail(top, "vdda", x + 6.4, y + 4.49, y + 4.89, 1)

    # fixed tank capacitors, each tank node on one top and one bottom plate
    side_length = schematic_size("xfix_a", "w")
    y = 36.0
    for net, sign in (("ind_p", -1), ("ind_n", 1)):
        x0 = -45.5 if sign < 0 else 45.5 - side_length
        box(top, "capm", x0, y, x0 + side_length, y + side_length)
        box(top, "m3", x0 - 0.2, y - 0.2, x0 + side_length + 0.2, y + side_length + 0.2)
        for centre in (side_length * (index + 0.5) / 4 for index in range(4)):
            strip = (y + centre - 0.25, y + centre + 0.25)
            cuts(top, "via3", x0 + 0.275, strip[0] + 0.09, x0 + side_length - 0.275, strip[1] - 0.09, 0.2, 0.2)
            if sign < 0:
                box(top, "m4", -SPINE[1], strip[0], x0 + side_length - 0.195, strip[1])
            else:
                box(top, "m4", x0 + 0.195, strip[0], SPINE[1], strip[1])
        other = "ind_n" if net == "ind_p" else "ind_p"
        inner = x0 + side_length + 0.2 if sign < 0 else x0 - 0.2
        to_spine(top, other, inner, y + 8.0, y + 12.0)
        y += side_length + 1.5
    return y + 1.5, low


# COARSE BANK

def coarse(top, y):
    """Five binary bits, each a switch between two groups of MIM units with the tank on their top plates."""
    gates, reach = {}, {}
    for bit in range(5):
        count = 1 << bit
        columns = min(4, count)
        rows = count // columns
        switch, width, ports = mos(f"vco_switch{bit}", 6.25, 0.15, 4 << bit, "n")
        # The groups stand against the spines: the long way to the switch is then on the plates, whose
        # capacitance the off switch puts in series, and not on the tank.
        outer = BLOCK_EDGE
        inner = outer - 7.0 * columns
        for net, sign in (("ind_p", -1), ("ind_n", 1)):
            for column in range(columns):
                for row in range(rows):
                    x0 = sign * (inner + 7.0 * column) + (0 if sign > 0 else -7.0)
                    y0 = y + 7.0 * row
                    box(top, "capm", x0 + 0.525, y0 + 0.525, x0 + 6.475, y0 + 6.475)
                    cuts(top, "via3", x0 + 0.8, y0 + 3.4, x0 + 6.2, y0 + 3.6, 0.2, 0.2)
            for row in range(rows):
                y0 = y + 7.0 * row
                near, far = sign * (inner + 0.72), sign * SPINE[1]
                box(top, "m4", min(near, far), y0 + 3.25, max(near, far), y0 + 3.75)
            near, far = sign * (inner + 0.325), sign * (inner + 7.0 * columns - 0.325)
            box(top, "m3", min(near, far), y + 0.325, max(near, far), y + 7.0 * rows - 0.325)

        x, y_switch = -width / 2, y + 2.0
        place(top, switch, x, y_switch)
        drain, source = moved(ports["D"], x, y_switch), moved(ports["S"], x, y_switch)
        stack(top, drain[0], drain[1], drain[0] + 0.8, drain[3], "m2", "m3")
        box(top, "m3", -(inner + 0.325), drain[1], drain[0] + 0.8, drain[3])
        stack(top, source[2] - 0.8, source[1], source[2], source[3], "m2", "m3")
        box(top, "m3", source[2] - 0.8, source[1], inner + 0.325, source[3])
        body = moved(ports["body"], x, y_switch)
        for sign in (-1, 1):
            to_rail(top, "vss", body[0] if sign < 0 else body[2], body[1], body[3], sign)
        gates[bit] = moved(ports["gate"], x, y_switch)
        field = y + 10.2
        for sign in (-1, 1):
            edge = sign * (inner + 0.325)
            box(top, "m3", min(edge, edge + sign), y + 0.325, max(edge, edge + sign), field + 1.5)
        high, buses = plate_dividers(top, bit, field, inner)
        reach[bit] = buses["inverted"]
        y += max(7.0 * rows, high - y) + 1.5
    return y, gates, reach


# Lines in metal 3 from the drivers down to each bit: its gate, and its inverted gate for the plate dividers.
# Each bit's lines pass only the bits below it, so they stay inside the narrower switches' plate tabs.
# They run in the order of the drivers' outputs along the row.
GATE_LINES = {4: -2.8, 1: -1.2, 0: 0.4, 2: 2.0, 3: 3.6}
INVERTED_LINES = {4: -3.6, 1: -2.0, 0: -0.4, 2: 1.2, 3: 2.8}
FIELD_START = 4.6  # the plate dividers begin this far from the axis
SEGMENT = 10.0  # longest resistor segment drawn in one piece


def divider_chain(top, x, y, length, step):
    """A resistor of the schematic's length as an odd count of equal segments in series, upward from y.

    Returns the x of the first and last segments and the height of the last one's upper end."""
    count = math.ceil(length / SEGMENT - 1e-9)
    count += 1 - count % 2
    piece = snap(length / count)
    segment, total = resistor(f"vco_divider_{piece:.3f}".replace(".", "p"), piece)
    xs = [x + step * index for index in range(count)]
    for position in xs:
        place(top, segment, position, y)
    for index in range(count - 1):
        ey = y + total - 0.5 if index % 2 == 0 else y + 0.03
        left, right = sorted((xs[index], xs[index + 1]))
        box(top, "m1", left + 0.05, ey, right + 0.30, ey + 0.47)
    return xs[0], xs[-1], y + total


def plate_dividers(top, bit, y, inner):
    """Each plate's three resistors, to the inverted gate, to ground and to the gate, above the switch."""
    buses = {}
    ends = []
    tops = []
    for net, sign in (("ind_p", -1), ("ind_n", 1)):
        plate = f"{bit}_{'p' if sign < 0 else 'n'}"
        x = sign * FIELD_START - (0.35 if sign < 0 else 0)
        innermost = x
        for kind, target in (("down", "vss"), ("up", "inverted"), ("hold", "gate")):
            length = schematic_size(f"x{kind}{plate}", "l")
            first, last, high = divider_chain(top, x, y, length, sign * 1.2)
            stack(top, first - 0.1, y + 0.5, first + 0.45, y + 1.5, "m1", "m3")
            ends.append((last, high, target))
            tops.append(high)
            x = last + sign * 1.2
        edge = sign * (inner + 0.325)
        box(top, "m3", min(edge, innermost - 0.1), y + 0.5, max(edge, innermost + 0.45), y + 1.5)
    level = max(tops) + 0.5
    for target in ("vss", "inverted", "gate"):
        buses[target] = (level, level + 0.4)
        level += 0.8
    width = max(abs(end[0]) for end in ends) + 0.6
    for target in ("inverted", "gate"):
        box(top, "m2", -width, buses[target][0], width, buses[target][1])
    for sign in (-1, 1):
        far = sign * VSS_RAIL[1]
        box(top, "m2", min(far, 0), buses["vss"][0], max(far, 0), buses["vss"][1])
    for last, high, target in ends:
        y0, y1 = buses[target]
        box(top, "m1", last + 0.05, high - 0.5, last + 0.30, y1)
        stack(top, last - 0.1, y0, last + 0.45, y1, "m1", "m2")
    for target, lines in (("gate", GATE_LINES), ("inverted", INVERTED_LINES)):
        y0, y1 = buses[target]
        stack(top, lines[bit] - 0.25, y0 - 0.05, lines[bit] + 0.25, y1 + 0.05, "m2", "m3")
    return level, buses


def jog_order(nets):
    """An order of the jogs, top to bottom, in which no vertical meets another net's jog or line."""
    def clash(upper, lower):
        left, right = sorted(upper[:2])
        low_left, low_right = sorted(lower[:2])
        return (left - 0.7 < lower[0] < right + 0.7 or low_left - 0.7 < upper[1] < low_right + 0.7
                or abs(lower[0] - upper[1]) < 0.7)

    def search(placed, rest):
        if not rest:
            return placed
        for net in rest:
            if not any(clash(upper, net) for upper in placed):
                found = search(placed + [net], [other for other in rest if other is not net])
                if found:
                    return found
        return None

    order = search([], list(nets))
    if order is None:
        raise SystemExit("vco.py: no order of the driver jogs avoids a crossing")
    return order


def drivers(top, y, switch_gates, reach):
    """Two inverters a bit, each of parallel cells, and metal 3 lines down to the switch gates and dividers."""
    groups = []
    for bit in (4, 1, 0, 2, 3):
        sizes = []
        for stage in ("in", "dr"):
            wn, wp = schematic_size(f"x{stage}{bit}_n", "w"), schematic_size(f"x{stage}{bit}_p", "w")
            count = max(1, math.ceil(wp / 2.0 - 1e-9), math.ceil(wn / 1.0 - 1e-9))
            sizes.append((count, round(wn / count, 3), round(wp / count, 3)))
        groups.append((bit, sizes))
    width = sum((sizes[0][0] + sizes[1][0]) * 1.4 + 0.6 for _, sizes in groups) + 2.0 * (len(groups) - 1)
    x = -width / 2
    logic_row(top, x, y, width)
    below, above = y + 1.35, y + 2.925
    nets = []
    for bit, ((first_count, first_n, first_p), (second_count, second_n, second_p)) in groups:
        first = [inverter(top, x + 1.4 * index, y, first_n, first_p) for index in range(first_count)]
        x += 1.4 * first_count + 0.6
        second = [inverter(top, x + 1.4 * index, y, second_n, second_p) for index in range(second_count)]
        x += 1.4 * second_count
        boundary = second[0][1][0] - 0.345 - 0.3
        label(top, "m2", f"coarse{bit}", *first[0][0])
        if first_count > 1:
            wire(top, "m2", [(first[0][0][0], above), (first[-1][0][0], above)])
            for pad_in, _ in first:
                wire(top, "m2", [pad_in, (pad_in[0], above)])
        start = first[0][1][0] - 0.75
        wire(top, "m2", [(start, below), (boundary, below), (boundary, above), (second[-1][0][0], above)])
        for pad_in, pad_out in first:
            wire(top, "m2", [pad_out, (pad_out[0], below)])
        for pad_in, pad_out in second:
            wire(top, "m2", [pad_in, (pad_in[0], above)])
            wire(top, "m2", [pad_out, (pad_out[0], below)])
        end = second[-1][1][0] + 1.75
        wire(top, "m2", [(second[0][1][0], below), (end, below)])
        nets.append((start, INVERTED_LINES[bit], reach[bit][1]))
        nets.append((end, GATE_LINES[bit], switch_gates[bit][1] + 0.2))
        x += 2.0

    # Jogs below the row, ordered so that no line crosses another's jog
    stack_y = below
    order = jog_order(nets)
    for index, (start, line, bottom) in enumerate(order):
        jog = y - 1.0 - 0.8 * index
        stack(top, start - 0.25, stack_y - 0.25, start + 0.25, stack_y + 0.25, "m2", "m3")
        wire(top, "m3", [(start, stack_y), (start, jog), (line, jog), (line, bottom)], 0.4)
    for bit, gate in switch_gates.items():
        line = GATE_LINES[bit]
        stack(top, line - 0.25, gate[1], line + 0.25, gate[3], "m1", "m3")
    for sign in (-1, 1):
        to_rail(top, "vss", -width / 2 if sign < 0 else width / 2, y, y + 0.40, sign)
        to_rail(top, "vdda", -width / 2 if sign < 0 else width / 2, y + 4.49, y + 4.89, sign)


# TOP

def build():
    top = gdstk.Cell("vco")
    y, low = core(top)
    y, switch_gates, reach = coarse(top, y)
    y = snap(y)
    drivers(top, y + 10.0, switch_gates, reach)
    y += 10.0 + LOGIC_HEIGHT + 5.0

    # tracking and proportional bank
    array, width, height, buses, labels = bank()
    x = -width / 2
    place(top, array, x, y)
    for text, lx, ly in labels:
        label(top, "m1", text, x + lx, y + ly)
    for net, spans in buses.items():
        for y0, y1 in spans:
            to_spine(top, net, x - 0.5 if net == "ind_p" else x + width + 0.5, y + y0, y + y1)
    for row in range(17):
        for net, (y0, y1) in (("vss", (0, 0.40)), ("vdda", (2.33, 2.73))):
            for sign in (-1, 1):
                to_rail(top, net, x if sign < 0 else x + width, y + row * ROW + y0, y + row * ROW + y1, sign)
    high = y + buses["ind_p"][1][1]

    # spines, rails and the outputs through 60 um of metal 4
    for net, sign in (("ind_p", -1), ("ind_n", 1)):
        x0, x1 = sorted((sign * SPINE[0], sign * SPINE[1]))
        box(top, "m4", x0, low, x1, high)
        label(top, "m4", net, (x0 + x1) / 2, (low + high) / 2)
        for rail in (VSS_RAIL, VDDA_RAIL):
            r0, r1 = sorted((sign * rail[0], sign * rail[1]))
            box(top, "m2", r0, -1.0, r1, high)
        box(top, "m4", x0, high, x1, high + 62.0)
        box(top, "m4res", x0, high + 1.0, x1, high + 61.0)
        label(top, "m4", "outp" if sign < 0 else "outn", (x0 + x1) / 2, high + 61.5)
    label(top, "m2", "vss", -sum(VSS_RAIL) / 2, 0)
    label(top, "m2", "vdda", -sum(VDDA_RAIL) / 2, 0)
    return top


def main():
    parser = argparse.ArgumentParser(description="Writes the oscillator core's layout")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "vco.gds"))
    options = parser.parse_args()
    top = build()
    library = gdstk.Library("vco")
    library.add(top, *top.dependencies(True))
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(options.out)


if __name__ == "__main__":
    main()
