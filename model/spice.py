"""Block decks for the model, run through ngspice on the header and netlist that signoff supplies."""

import os
import re
import subprocess

LEVELS = ("cells/veldo.spice", "cells/core.spice")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(Exception):
    pass


def environment():
    """Header, netlist and run folder of this bench's run, from signoff's variables."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    header, netlist, folder = (os.environ[name] for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"no file {path}")
    return header, netlist, folder


def expand(path, root, leaves):
    """A project file with its .include lines resolved: the levels above the leaf cells and the
    bench fragments are copied in, and a leaf cell's include is dropped, because the netlist that
    signoff wrote holds that cell (patched, under a planted fault)."""
    lines = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if not match:
                lines.append(line.replace("$ROOT", root))
                continue
            target = match.group(1).strip("\"'")
            if target in leaves:
                continue
            if target.startswith("cells/") and target not in LEVELS:
                raise SimulationError(f"{path} includes {target}, which is no leaf cell of the netlist")
            lines.extend(expand(target, root, leaves))
    return lines


def leaf_cells(netlist):
    with open(netlist) as handle:
        names = re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE)
    return {f"cells/{name}.spice" for name in names}


def build(deck, root, header, netlist):
    """Title line, header and netlist, then the deck's own lines with its includes resolved."""
    body = expand(deck, root, leaf_cells(netlist))
    title = body[0]
    return [title, f".include {header}\n", f".include {netlist}\n"] + body[1:]


def run(deck, folder, params=None, root=None, timeout=3600):
    """Runs one block deck in a folder of its own under the run folder and returns its figures
    (lines 'name = number'). Any ngspice error, a non-zero exit or a time-out raises."""
    header, netlist, run_folder = environment()
    root = root or os.getcwd()
    work = os.path.join(run_folder, folder)
    os.makedirs(work, exist_ok=True)
    lines = build(deck, root, header, netlist)
    if params:
        lines.insert(3, "".join(f".param {name}={value:.9g}\n" for name, value in params.items()))
    path = os.path.join(work, "run.sp")
    with open(path, "w") as handle:
        handle.writelines(lines)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s")
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse(deck, result.returncode, result.stdout + result.stderr)


def parse(deck, returncode, log):
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise SimulationError(f"{deck}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, deck, names):
    """The named figures of a block run, each finite, or an error naming what is missing."""
    missing = [name for name in names if name not in figures or figures[name] != figures[name]
               or abs(figures[name]) == float("inf")]
    if missing:
        raise SimulationError(f"{deck}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]
