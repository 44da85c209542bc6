#!/usr/bin/env python3
"""Controller bench: the self-checking bench and the reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/veldo_clock_gate.sv", "rtl/veldo_ctrl.sv"]
RUNS = [
    ("tb_veldo_ctrl", ["benches/ctrl/veldo_ctrl_reference.sv", "benches/ctrl/veldo_plant.sv",
                       "benches/ctrl/tb_veldo_ctrl.sv"], "failures"),
    ("tb_veldo_reset", ["benches/ctrl/tb_veldo_reset.sv"], "reset_unknown"),
]
SEED = 1


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that a simulation printed as 'name = N', on a line of its own, exactly once."""
    found = []
    for line in text.splitlines():
        if line.startswith(name + " ") or line.startswith(name + "="):
            match = re.fullmatch(re.escape(name) + r" = (\d+)", line.strip())
            if not match:
                raise BenchError(f"garbled line: {line.strip()!r}")
            found.append(int(match.group(1)))
    if not found:
        raise BenchError(f"no '{name} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name} = N' lines")
    return found[0]


def simulate(top, sources, folder):
    binary = folder / top
    log = folder / f"{top}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", top] + RTL + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+seed={SEED}", "+weights=sizing/weights.txt"],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp {top} exited with {run.returncode}, see {log}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ctrl"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(name, figure(simulate(top, sources, folder), name)) for top, sources, name in RUNS]
    except (BenchError, OSError) as error:
        print(f"ctrl_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
