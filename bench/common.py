"""Shared pieces of the benches: headers, netlists, ngspice runs and waveform reading."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|could not find a valid modelname|undefined parameter", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# CORNERS

# Crossings of the ranges, run by hand outside sign-off (CORNER=ss_cold and so on)
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ss_low_passives": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    "ff_high_passives": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
}


def corners():
    """The locked corners, then the crossings."""
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    for name, entry in CROSSINGS.items():
        table[name] = {"name": name, **entry, "params": {"vddd": entry["vdd"]}}
    return table


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")


def corner():
    """The corner this bench runs at, with vdd and vddd as numbers."""
    name = corner_name()
    if "SIGNOFF_VDD" in os.environ:
        return {"name": name, "vdd": float(os.environ["SIGNOFF_VDD"]), "vddd": float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"])),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "process": os.environ.get("SIGNOFF_PROCESS", name)}
    entry = corners()[name]
    return {"name": name, "vdd": entry["vdd"], "vddd": entry.get("params", {}).get("vddd", entry["vdd"]), "temp": entry["temp"],
            "process": entry["process"], "res": entry.get("res", "nom"), "cap": entry.get("cap", "nom")}


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ


def header():
    """Model, temperature and supply lines: signoff's header file when it runs the bench, else the same by hand."""
    if under_signoff():
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    here = corner()
    lines = [f".lib {KIT / 'sky130.lib.spice'} {here['process']}"]
    # The kit's sections pair every process with nominal passives, so the corner's own are loaded after them.
    for kind in ("res", "cap"):
        if here.get(kind, "nom") != "nom":
            lines.append(f".include {KIT / 'continuous' / f'parameters_{kind}_{here[kind]}.spice'}")
    lines += [f".temp {here['temp']}", f".param vdd={here['vdd']} vddd={here['vddd']}"]
    return "\n".join(lines) + "\n"


def mismatch_header(seed):
    """The corner's header with the kit's mismatch section in place of its process section, and a fixed seed."""
    lines = header().splitlines()
    process = corner()["process"]
    if not lines[0].startswith(".lib ") or not lines[0].endswith(f" {process}"):
        raise SimulationError(f"unexpected model line: {lines[0]}")
    lines[0] += "_mm"
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def cells():
    """The cells of the models configuration, whose schematics the benches include by hand."""
    return tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())["library"]["cells"]


def cell_file(cell):
    """A cell's netlist by hand: its schematic, or for the vco the file VCO_NETLIST names (an extracted core)."""
    if cell == "vco" and os.environ.get("VCO_NETLIST"):
        return Path(os.environ["VCO_NETLIST"]).resolve()
    return ROOT / "spice" / f"{cell}.sp"


def netlist():
    """The cells as signoff gives them, or by hand the project's own."""
    if under_signoff():
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{cell_file(cell)}"\n' for cell in cells())


def folder(name):
    """Signoff's run folder, or RUN_DIR, or build/run/NAME by hand."""
    place = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("RUN_DIR") or ROOT / "build" / "run" / name)
    place.mkdir(parents=True, exist_ok=True)
    return place


# RUNS

def run(deck, place, name, limit_points=None):
    """Run one deck in batch mode and return its output. Any ngspice error raises."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if not under_signoff():
        # Runs side by side share a folder's .spiceinit, and one that read it while another rewrote it ran
        # without the kit's compatibility mode, so the file is only ever replaced whole.
        init, text = place / ".spiceinit", "\n".join(SPICEINIT) + "\n"
        if not init.exists() or init.read_text() != text:
            fresh = place / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
            fresh.write_text(text)
            os.replace(fresh, init)
        environment["SPICE_USERINIT_DIR"] = str(place)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (place / f"{name}.log").write_text(text)
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode or found:
        raise SimulationError(f"ngspice {name}: exit {done.returncode}; {'; '.join(found[:3]) or 'no error line'}; see {place / name}.log")
    return text


def values(text):
    """Every 'name = number' line, the last one of each name winning."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(number)
    return found


def cpu_seconds(text):
    """CPU time that ngspice reports for its analysis (rusage), or None."""
    match = re.search(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    return float(match[1]) if match else None


# DECKS

def bus(names):
    """Node names as SPICE continuation lines of at most about 100 characters."""
    lines, line = [], ""
    for name in names:
        if len(line) + len(name) > 100:
            lines.append(line)
            line = "+"
        line += " " + name
    return "\n".join(lines + [line])


# WAVEFORMS

def read_raw(path):
    """A binary ngspice rawfile of one real analysis, as {vector name: array}."""
    data = Path(path).read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:start].decode("latin-1")
    count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
    if "complex" in re.search(r"Flags:\s*(.*)", head)[1]:
        raise ValueError(f"{path}: complex data is not read here")
    block = head.split("Variables:\n", 1)[1]
    names = [line.split()[1].lower() for line in block.strip().splitlines()[:count]]
    table = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
    if table.size != count * points:
        raise ValueError(f"{path}: {table.size} values for {count} vectors of {points} points")
    table = table.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time and signal must be finite")
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
