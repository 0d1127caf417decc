#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# blocks.py    Block benches run inside a command bench
# ---------------------------------------------------------------------------
"""Runs the project's bench decks at the corner that signoff hands over.

A command bench gets the corner's model lines in $SIGNOFF_HEADER and the
leaves it lists in $SIGNOFF_NETLIST. Each deck of benches/ is run as it is,
with its title line followed by those two files, its own copies of the leaves
dropped and the levels above them (the integrators and the top) included from
circuits/. Every run has a folder of its own under $SIGNOFF_DIR, one ngspice
thread, and prints its figures as name = number lines, which are collected.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BlockError(RuntimeError):
    """A block run that gives no figures."""


def environment():
    """The corner's files and values, which a command bench must be given."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VCM", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def deck_text(bench, header, netlist, parameters=None, replace=None):
    """A bench deck rewritten to run on the given header and netlist."""
    path = os.path.join(ROOT, "benches", f"{bench}.sp")
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    with open(netlist, encoding="ascii") as handle:
        listed = {name.lower() for name in SUBCIRCUIT.findall(handle.read())}

    body = [lines[0], f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        body.append(f".param {name} = {value}")
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = match.group(1)
            cell = os.path.splitext(os.path.basename(target))[0].lower()
            if cell in listed:
                continue
            line = f".include {os.path.join(ROOT, target)}"
        line = line.replace("$ROOT", ROOT)
        for old, new in (replace or {}).items():
            line = line.replace(old, new)
        body.append(line)
    return "\n".join(body) + "\n"


def run_deck(name, text, folder):
    """Runs one deck in its own folder, returns its figures and the folder."""
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                             ".spiceinit")
    shutil.copyfile(spiceinit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a", encoding="ascii") as handle:
        handle.write("\nset num_threads=1\n")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="ascii") as handle:
        handle.write(text)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="ascii") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, f"{name}.log"), encoding="ascii", errors="replace") as log:
        output = log.read()
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {result.returncode}"
        raise BlockError(f"{name}: {reason} (see {folder})")

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, folder


def run_benches(requests):
    """Runs (name, text, folder) requests one after another, in request order."""
    return [run_deck(*request) for request in requests]


def one(figures, name, bench):
    """The single value printed under name, or an error naming the bench."""
    values = figures.get(name)
    if not values:
        raise BlockError(f"{bench} printed no {name}")
    return values[-1]


if __name__ == "__main__":
    print("blocks.py is imported by model/fit.py and model/modulator.py", file=sys.stderr)
    sys.exit(2)
