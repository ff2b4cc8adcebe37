import argparse
import re
import subprocess
from pathlib import Path

import common

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "bench" / "reset_tb.sv", ROOT / "rtl" / "pll_ctrl.sv"]
COUNT = re.compile(r"^unknowns = (\d+)$", re.M)


class ResetTestError(RuntimeError):
    pass


def parse(output):
    """The unknown output bit count that the testbench prints last."""
    counts = COUNT.findall(output)
    if len(counts) != 1:
        raise ResetTestError(f"expected one 'unknowns = N' line, found {len(counts)}")
    return int(counts[0])


def reset_unknowns(place):
    """Compiles and runs the reset testbench with Icarus in place, and returns its count."""
    place = Path(place)
    place.mkdir(parents=True, exist_ok=True)
    program = place / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
    (place / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.exists():
        raise ResetTestError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=place)
    (place / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{run.stderr[-2000:]}")
    return parse(run.stdout)


def main():
    parser = argparse.ArgumentParser(description="Reset test of the logic in Icarus: counts unknown output bits")
    parser.add_argument("place", nargs="?", type=Path, help="run folder (default: RUN_DIR or build/run/reset)")
    options = parser.parse_args()
    place = options.place or common.folder("reset")
    print(f"reset_unknowns = {reset_unknowns(place)}")


if __name__ == "__main__":
    main()
