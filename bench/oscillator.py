"""The oscillator cell as the benches' decks take it: its netlist, its banks with static units merged, and the deck
lines around it."""

import functools
import os
import re
from pathlib import Path

import common

TRACK_UNITS = 256
PROP_UNITS = 8
COARSE_BITS = 5
TRACK = [f"track{unit}" for unit in range(TRACK_UNITS)]
PROP = [f"prop{unit}" for unit in range(PROP_UNITS)]
COARSE = [f"coarse{bit}" for bit in range(COARSE_BITS)]

# Binary groups that stand for a bank at any code, so that one netlist serves every code of a fixed-code deck.
# The last group of each bank repeats the smallest one, so that the full code is reached without a group of none.
TRACK_SIZES = (128, 64, 32, 16, 8, 4, 2, 1, 1)
PROP_SIZES = (4, 2, 1, 1)
TRACK_GROUPS = [f"track_group{index}" for index in range(len(TRACK_SIZES))]
PROP_GROUPS = [f"prop_group{index}" for index in range(len(PROP_SIZES))]

SUPPLIES = ("vdda", "vss")
GROUND = ("0", "gnd")
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)
JUNCTIONS = ("ad", "as", "pd", "ps")
KICK_V = 0.05  # differential .ic of 0.1 V starts the tank near its final swing
# With the multiplexer passing clk_hs, the first time point after the operating point failed at ss_hot ("timestep
# too small") under the default gmin of 1 pS, and the loop decks' op failed at ff_cold. 0.1 nS is nothing beside
# the tank's few mS of loss.
GMIN = 1e-10


# NETLIST

def vco_text():
    """Text of the netlist that holds the vco cell as this run is given it: signoff's, VCO_NETLIST by hand (an
    extracted core, for instance), or the schematic."""
    if common.under_signoff():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return common.cell_file("vco").read_text()


def netlist_text():
    """The cells' netlist as text, as the decks include it."""
    if common.under_signoff():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join(common.cell_file(cell).read_text() + "\n" for cell in common.cells())


def netlist_lines():
    """The include lines of the cells: signoff's netlist, or by hand the schematics with VCO_NETLIST in place of
    the vco's."""
    return common.netlist()


def stand_in(vco, place=None):
    """By hand, has the decks include another netlist of the vco (an extracted one) in place of its schematic,
    through VCO_NETLIST. The decks include the file where it lies, so place (a run folder) takes no copy.
    Returns the file."""
    path = Path(vco).resolve()
    if not re.search(r"(?im)^\.subckt\s+vco\s", path.read_text()):
        raise ValueError(f"{vco}: no vco subcircuit")
    os.environ["VCO_NETLIST"] = str(path)
    return path


@functools.cache
def bank_path(text, cell="vco"):
    """Prefix of the coarse bank's inner nets as seen from the bench.

    The schematic holds the bank as instance xcoarse, so its nets are xvco.xcoarse.gate0 and the like. An
    extracted core, and every merged cell, is flat and names the same nets xcoarse_gate0 inside the vco."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b", text)
    if not found:
        raise ValueError(f"the netlist holds no {cell} subcircuit")
    block = found[0]
    if re.search(r"(?im)^xcoarse\s", block):
        return "xvco.xcoarse."
    if all(re.search(rf"(?i)\sxcoarse_{node}(?=\s)", block) for node in ("gate0", "plate0_p", "plate0_n")):
        return "xvco.xcoarse_"
    raise ValueError(f"the {cell} subcircuit has neither an xcoarse instance nor the nets xcoarse_gate0, "
                     "xcoarse_plate0_p and xcoarse_plate0_n")


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines, whether it takes parameters)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [],
                              any("=" in word for word in words[2:]))
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


class Element:
    """One element line: name, nodes, and the cell or value with its parameters."""

    def __init__(self, line):
        words = line.split()
        self.name, kind = words[0], words[0][0].lower()
        if kind == "x":
            plain = [index for index, word in enumerate(words) if "=" not in word]
            self.nodes, self.cell = [word.lower() for word in words[1:plain[-1]]], words[plain[-1]]
            self.parameters = dict(word.split("=", 1) for word in words[plain[-1] + 1:])
            self.value = None
        elif kind in "rc" and len(words) >= 4 and all("=" in word for word in words[4:]):
            self.nodes, self.cell, self.value = [word.lower() for word in words[1:3]], None, words[3]
            self.parameters = dict(word.split("=", 1) for word in words[4:])
        else:
            raise ValueError(f"the netlist holds '{line}', which the benches cannot read")

    def kit(self):
        return self.cell is not None and self.cell.lower().startswith("sky130_fd_pr__")

    def text(self, nodes=None, parameters=None, name=None):
        nodes = self.nodes if nodes is None else nodes
        parameters = self.parameters if parameters is None else parameters
        tail = self.cell if self.cell is not None else self.value
        return " ".join([name or self.name, *nodes, tail] + [f"{key}={value}" for key, value in parameters.items()])


def flat_vco(text):
    """Ports and kit-level element lines of the vco cell, with the schematic's own subcircuits expanded.

    Inner nets are named as Magic names them in the extracted core (xrow7/xunit11/plate becomes
    xrow7_xunit11_plate), so both netlists give the same units."""
    cells = subcircuits(text)
    if "vco" not in cells:
        raise ValueError("the netlist holds no vco subcircuit")

    def expand(body, mapping, prefix):
        lines = []
        for line in body:
            element = Element(line)
            nodes = [node if node in GROUND else mapping.get(node) or f"{prefix}{node}" for node in element.nodes]
            if element.cell is not None and element.cell.lower() in cells:
                ports, inner, parameters = cells[element.cell.lower()]
                if parameters or element.parameters:
                    raise ValueError(f"{element.name} instantiates {element.cell} with parameters, which the "
                                     "flattening does not carry")
                if len(ports) != len(nodes):
                    raise ValueError(f"{element.name} has {len(nodes)} nodes for {len(ports)} ports of {element.cell}")
                lines += expand(inner, dict(zip(ports, nodes)), f"{prefix}{element.name.lower()}_")
            elif element.cell is not None and not element.kit():
                raise ValueError(f"{element.name} instantiates {element.cell}, which the netlist does not hold")
            else:
                element.name = f"{element.name[0]}{prefix}{element.name}" if prefix else element.name
                element.nodes = nodes
                lines.append(element)
        return lines

    ports, body, parameters = cells["vco"]
    if parameters:
        raise ValueError("the vco subcircuit takes parameters, which the flattening does not carry")
    return ports, expand(body, {port: port for port in ports}, "")


# UNITS

class Unit:
    """A tracking or proportional unit: its control port, its plate, its devices and the capacitors on either."""

    def __init__(self, control, elements):
        gated = [element for element in elements if element.kit() and MOS.match(element.cell)
                 and len(element.nodes) == 4 and element.nodes[1] == control]
        plates = {node for element in gated for node in (element.nodes[0], element.nodes[2])} - set(SUPPLIES)
        if len(plates) != 1:
            raise ValueError(f"{control} drives {len(gated)} devices onto {len(plates)} plates, not one")
        self.control, self.plate = control, plates.pop()
        own = {self.control, self.plate}
        self.devices = [element for element in elements if element.kit() and own & set(element.nodes)]
        for element in self.devices:
            if not MOS.match(element.cell) or len(element.nodes) != 4:
                raise ValueError(f"{element.name} on {self.plate} is no MOS device")
            allowed = own | set(SUPPLIES) if element.nodes[1] == self.control else {self.plate, "vss", "ind_p", "ind_n"}
            if set(element.nodes) - allowed:
                raise ValueError(f"{element.name} on {self.plate} reaches beyond its unit")
        self.capacitors = [element for element in elements if element.cell is None and own & set(element.nodes)]
        for element in self.capacitors:
            if element.name[0].lower() != "c":
                raise ValueError(f"{element.name} is a resistor on {self.plate}, which the merge cannot carry")

    def roles(self):
        """Each device's parameters keyed by its model, size and nodes, with the unit's own nets as roles.

        Drain and source are put in one order, with their junctions, so that a unit that Magic drew mirrored
        still merges with the others."""
        keys = {}
        for element in self.devices:
            nodes = ["plate" if node == self.plate else "control" if node == self.control else node
                     for node in element.nodes]
            nodes, parameters, size = oriented(nodes, element.parameters)
            keys.setdefault((element.cell, nodes, size), []).append(parameters)
        return keys


def oriented(nodes, parameters):
    """A MOS device's nodes and lower-case parameters with drain and source in one order, their junctions swapped
    with them, and its size: the parameters other than the junctions and m."""
    nodes = list(nodes)
    parameters = {key.lower(): value for key, value in parameters.items()}
    if nodes[2] < nodes[0]:
        nodes[0], nodes[2] = nodes[2], nodes[0]
        for drain, source in (("ad", "as"), ("pd", "ps")):
            parameters[drain], parameters[source] = parameters.get(source), parameters.get(drain)
        parameters = {key: value for key, value in parameters.items() if value is not None}
    size = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS + ("m",)))
    return tuple(nodes), parameters, size


def units(elements):
    """{control port: Unit} of both banks."""
    return {control: Unit(control, elements) for control in TRACK + PROP}


# MERGE

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number, with its scale suffix."""
    found = re.fullmatch(rf"({common.NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"'{text}' is not a number that the merge can sum")
    return float(found[1]) * SCALES.get(found[2], 1.0)


def group_lines(name, members, control, plate):
    """One device line a role for a group of units, m on each kit device, junctions at the group's mean."""
    roles = members[0].roles()
    for member in members[1:]:
        other = member.roles()
        if other.keys() != roles.keys() or any(len(other[key]) != len(roles[key]) for key in roles):
            raise ValueError(f"{member.control} is not drawn like {members[0].control}, so the two cannot merge")
    everyone = {key: [] for key in roles}
    for member in members:
        for key, found in member.roles().items():
            everyone[key] += found
    lines = []
    for index, (key, devices) in enumerate(everyone.items()):
        cell, nodes, size = key
        parameters = dict(size)
        for junction in JUNCTIONS:
            found = [device.get(junction) for device in devices]
            if all(value is not None for value in found):
                parameters[junction] = f"{sum(number(value) for value in found) / len(found):.9g}"
        parameters["m"] = f"{sum(number(device.get('m', '1')) for device in devices):g}"
        mapped = [plate if node == "plate" else control if node == "control" else node for node in nodes]
        lines.append(f"x{name}_{index} {' '.join(mapped)} {cell} "
                     + " ".join(f"{key}={value}" for key, value in parameters.items()))
    return lines


def merged_cell(cell, groups, name, ports):
    """The flat vco cell (flat_vco()'s ports and elements) with each group of units standing as one, under a new
    name and ports.

    groups is a list of (group name, controls, control node); a unit in no group keeps its own devices. The
    capacitors on a group's plates and controls are summed onto the group's nets, and those between two nets of
    one group are dropped."""
    cell_ports, elements = cell
    found = units(elements)
    alias, lines, owned = {}, [], set()
    for group, controls, control in groups:
        members = [found[unit] for unit in controls]
        plate = f"{group}_plate"
        for member in members:
            alias[member.plate], alias[member.control] = plate, control
            owned.update(id(element) for element in member.devices)
        lines += group_lines(group, members, control, plate)
    summed = {}
    for element in elements:
        if id(element) in owned:
            continue
        if element.cell is None and element.name[0].lower() == "c" and set(element.nodes) & alias.keys():
            pair = tuple(sorted(alias.get(node, node) for node in element.nodes))
            if pair[0] != pair[1]:
                summed[pair] = summed.get(pair, 0.0) + number(element.value)
            continue
        lines.append(element.text([alias.get(node, node) for node in element.nodes]))
    lines += [f"cmerged{index} {pair[0]} {pair[1]} {summed[pair]:.9g}" for index, pair in enumerate(sorted(summed))]
    missing = [port for port in ports if port not in cell_ports and port not in {control for _, _, control in groups}]
    if missing:
        raise ValueError(f"ports {missing[:3]} are neither the vco's nor a group's")
    return f".subckt {name}{common.bus(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"


@functools.cache
def windowed_vco(text, low, high, name="vco_merged"):
    """The vco cell with the tracking units below low merged into one group that is on and those from high up into
    one that is off, each driven from its first unit's port; the units in between and the proportional units keep
    their own devices. The ports stay those of the vco."""
    if not 0 <= low <= high <= TRACK_UNITS:
        raise ValueError(f"window {low} to {high} lies outside the tracking bank")
    groups = [(group, TRACK[start:stop], TRACK[start]) for group, start, stop
              in (("track_on", 0, low), ("track_off", high, TRACK_UNITS)) if stop > start]
    cell = flat_vco(text)
    return merged_cell(cell, groups, name, cell[0])


@functools.cache
def binary_vco(text, name="vco_binary"):
    """The vco cell with both banks in binary groups (TRACK_SIZES, PROP_SIZES), each on its own control port, for
    decks whose codes stay fixed through a run. group_sources() drives the groups from the codes."""
    groups = []
    for bank, names, sizes in ((TRACK, TRACK_GROUPS, TRACK_SIZES), (PROP, PROP_GROUPS, PROP_SIZES)):
        start = 0
        for control, size in zip(names, sizes):
            groups.append((control, bank[start:start + size], control))
            start += size
    cell = flat_vco(text)
    ports = [port for port in cell[0] if port not in TRACK + PROP]
    at = ports.index("pbias")
    return merged_cell(cell, groups, name, ports[:at] + TRACK_GROUPS + PROP_GROUPS + ports[at:])


def fingers_merged(cell_text):
    """A cell's text with the kit MOS devices that share their model, size, gate and bulk and join the same two nets
    (in either order) standing as one line: m summed, the junctions at the group's mean with drain and source put in
    one order. The extracted core draws the tail and the pair as many fingers, and a deck without mismatch gives
    every finger the same currents, so merging changes no total and saves most of the model evaluations.

    A mismatch deck must keep its fingers, since each draws its own sample."""
    lines, groups = [], {}
    for line in joined_lines(cell_text):
        element = Element(line) if line[0].lower() == "x" else None
        if element is None or not element.kit() or not MOS.match(element.cell):
            lines.append(line)
            continue
        if len(element.nodes) != 4:
            raise ValueError(f"{element.name} is a kit MOS device on {len(element.nodes)} nodes")
        nodes, parameters, size = oriented(element.nodes, element.parameters)
        key = (element.cell.lower(), nodes, size)
        if key not in groups:
            groups[key] = (element, [])
            lines.append(key)
        groups[key][1].append(parameters)

    merged = []
    for line in lines:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        first, devices = groups[line]
        parameters = dict(line[2])
        counts = [number(device.get("m", "1")) for device in devices]
        for junction in JUNCTIONS:
            found = [device.get(junction) for device in devices]
            if all(value is not None for value in found):
                total = sum(count * number(value) for count, value in zip(counts, found))
                parameters[junction] = f"{total / sum(counts):.9g}"
            elif any(value is not None for value in found):
                raise ValueError(f"{first.name} and its parallel fingers do not all give {junction}")
        parameters["m"] = f"{sum(counts):g}"
        merged.append(first.text(list(line[1]), parameters))
    return "\n".join(merged) + "\n"


def group_codes(code, sizes):
    """Which binary groups are on for a code: the first groups by bit, and the spare smallest one for the full
    code."""
    full = sum(sizes)
    if not 0 <= code <= full:
        raise ValueError(f"code {code} lies outside 0 to {full}")
    if code == full:
        return [1] * len(sizes)
    return [int(code & size != 0) for size in sizes[:-1]] + [0]


def group_sources(code_t="code_t", code_p="code_p", supply="vddd", ground="vss"):
    """Sources that drive the binary groups from the deck's parameters, as group_codes() sets them."""
    lines = []
    for names, sizes, code in ((TRACK_GROUPS, TRACK_SIZES, code_t), (PROP_GROUPS, PROP_SIZES, code_p)):
        full = sum(sizes)
        for control, size in zip(names[:-1], sizes[:-1]):
            bit = f"(floor({code}/{size})-2*floor({code}/{2 * size}))"
            lines.append(f"v{control} {control} {ground} {{{supply}*(({code})>={full} ? 1 : {bit})}}")
        lines.append(f"v{names[-1]} {names[-1]} {ground} {{{supply}*(({code})>={full} ? 1 : 0)}}")
    return lines


# SOURCES

def control_sources(binary=False):
    """Code sources: the coarse bits, and each tracking and proportional unit, or each binary group."""
    lines = [f"vcoarse{bit} coarse{bit} vss {{vddd*(floor(code_c/{1 << bit})-2*floor(code_c/{2 << bit}))}}"
             for bit in range(COARSE_BITS)]
    if binary:
        return lines + group_sources()
    lines += [f"vtrack{unit} track{unit} vss {{vddd*(code_t>{unit})}}" for unit in range(TRACK_UNITS)]
    return lines + [f"vprop{unit} prop{unit} vss {{vddd*(code_p>{unit})}}" for unit in range(PROP_UNITS)]


def supply_lines(vdda="{vdd}", rail=True, binary=False):
    """Ground, VDDA (and the oscillator's own rail from the same value), VDDD, the enable and the code sources."""
    lines = ["vground vss 0 0", f"vsupply vdda vss {vdda}"]
    if rail:
        lines.append(f"vosc vdda_osc vss {vdda}")
    return lines + ["vdigital vddd vss {vddd}", "venable en vss {vddd}"] + control_sources(binary)


# CORE

def binary_cell(text=None):
    """The binary-grouped vco cell (vco_binary) of the given netlist, or of the vco as this run is given it."""
    return binary_vco(vco_text() if text is None else text)


def core_lines(rail="vdda_osc", cell="vco", binary=False):
    """The bias, the coil and the oscillator core on the code sources' nets. A binary cell (binary_cell()) takes
    the groups' controls in place of the units'."""
    tracks, props = (TRACK_GROUPS, PROP_GROUPS) if binary else (TRACK, PROP)
    cell = "vco_binary" if binary and cell == "vco" else cell
    ports = "\n+ ".join(" ".join(names) for names in (COARSE, tracks, props))
    return ["xbias en pbias nbias vdda vss bias",
            "xcoil ind_p ind_n ct vss coil",
            f"xvco ind_p ind_n ct outp outn en\n+ {ports}\n+ pbias {rail} vss {cell}"]


# OUTPUT PATH

# The first divider starts in reset, as the logic holds it while the oscillator starts. Out of reset on a still
# clk_fb its dynamic nodes have no DC path, so at ff, -40 C the operating point failed every stepping and fell back
# on ngspice's transient operating point, 10 us of the kicked tank and hours of CPU.
DIVIDER_RELEASE = (100e-12, 150e-12)  # reset's fall, ahead of every settling window


def driver_lines():
    """The output buffer with the first divider on clk_fb, and the wire estimates of both clocks."""
    start, end = DIVIDER_RELEASE
    return ["xbuf outp outn en clk_fb clk_hs nbias vdda vss outbuf",
            f"vdivider_rst divider_rst vss pwl(0 {{vddd}} {start:.4g} {{vddd}} {end:.4g} 0)",
            "xdivider clk_fb divider_rst vss fb_q fb_qb vdda vss div2",
            "cw_clk_fb clk_fb vss 8f",  # wire estimates as at the top level
            "cw_clk_hs clk_hs vss 20f"]


def buffer_lines():
    """The output buffer with its next stages: the first divider, and the post-dividers and multiplexer on clk_hs."""
    return driver_lines() + [
        # post-dividers stopped, multiplexer passing clk_hs into the pad load
        "xpost clk_hs vss vss vss d2 d4 d8 vddd vss postdiv",
        "xmux clk_hs d2 d4 d8 vss vss vss vss vss vddd ack0 ack1 ack2 ack3 ack4 clk_out vddd vss outmux",
        "xpad clk_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5",  # 50 fF
        # The operating point may leave a stopped divider's channel enabled, and the multiplexer keeps it so
        # until that clock runs, which shuts the clk_hs channel out. The other channels therefore start closed.
        ".nodeset v(xmux.en1)=0 v(xmux.en2)=0 v(xmux.en3)=0 v(xmux.en4)=0"]


# Lines of each receiving cell that clk_hs drives, with the loads on their first nodes, taken from the cell's
# schematic: its prefix at the top level, the lines by name, nets tied to a top-level net, and the first nodes
# whose every load must be among the lines. The post-dividers' first stage stays stopped (want0 low), as the
# running blocks keep it with every enable low.
RECEIVERS = (("postdiv", "post_", ("cw_input", "xdiv2", "cw_d2"), {"want0": "vss"}, ()),
             ("outmux", "mux_", ("cw_clk_hs", "xc0n", "xc0p", "xc0d"), {}, ("c0n",)))
TOP_NETS = ("clk_hs", "vddd", "vss")


def receiver_lines(text=None):
    """driver_lines(), and on clk_hs the input stages of the stopped post-dividers and of the multiplexer, as the
    decks at fixed codes load it. text is a netlist that holds both cells (by default the decks' own)."""
    cells = subcircuits(netlist_text() if text is None else text)
    lines = driver_lines()
    for cell, prefix, names, ties, first in RECEIVERS:
        if cell not in cells:
            raise ValueError(f"the netlist holds no {cell} subcircuit for the receivers on clk_hs")
        ports, body, _ = cells[cell]
        if not set(TOP_NETS) <= set(ports):
            raise ValueError(f"{cell} has no ports {', '.join(TOP_NETS)}")
        elements = [Element(line) for line in body]
        kept = {element.name.lower(): element for element in elements if element.name.lower() in names}
        if len(kept) != len(names):
            raise ValueError(f"{cell} lacks {', '.join(sorted(set(names) - set(kept)))} among its clk_hs receivers")
        for net in ("clk_hs",) + first:
            loads = {element.name.lower() for element in elements if net in element.nodes} - set(names)
            if loads:
                raise ValueError(f"{cell} loads {net} with {', '.join(sorted(loads))} beyond its receiver lines")
        lines.append(f"* {cell} stages on clk_hs")
        for name in names:
            element = kept[name]
            nodes = [ties.get(node) or (node if node in TOP_NETS else f"{prefix}{node}") for node in element.nodes]
            lines.append(element.text(nodes, name=f"{element.name[0].lower()}{prefix}{element.name[1:].lower()}"))
    return lines


# START

def start_lines():
    """The tank's kick about its common mode, the integration options and the start of the control block."""
    return [f".ic v(ind_p)={{tank_cm+{KICK_V}}} v(ind_n)={{tank_cm-{KICK_V}}}",
            f".options method=trap klu gmin={GMIN:g}",
            ".control",
            "set filetype=binary"]


# The tank's common mode is read from an operating point and the kick placed about it
CENTRE = ["op", "let centre = v(ind_p)", "alterparam tank_cm=$&centre", "destroy all", "reset"]
