#!/usr/bin/env python3
"""Running a project deck at signoff's corner from a command bench: the deck, its includes, the corner's netlist."""

# A command bench (signoff's `command =` with `cell =`) gets the corner's models in $SIGNOFF_HEADER and the listed
# cells in $SIGNOFF_NETLIST (the integrator as its layout's extraction). simulate() writes one deck of those and a
# project deck into a folder of its own, runs ngspice on one thread there and returns the figures it printed; any
# ngspice error, a non-zero exit or an unreadable log raises BenchError.

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*error\s*:|.*fatal error", re.IGNORECASE)   # ngspice's "Error: ..." and "ERROR: fatal error"


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this through signoff")
    return value


def subckts(path):
    with open(path) as stream:
        return {line.split()[1].lower() for line in stream if line.lower().startswith(".subckt")}


def inline(path, drop, seen=()):
    """The deck's lines with its .include files read in, .lib lines left out (the header has the models) and the
    .subckt blocks of cells that the netlist defines left out (its copy is the one simulated)."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    out, skipping = [], False
    with open(path) as stream:
        lines = stream.read().split("\n")
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if skipping:
            skipping = key != ".ends"
            continue
        if key == ".subckt" and words[1].lower() in drop:
            skipping = True
        elif key == ".lib":
            continue
        elif key == ".include":
            name = words[1].strip("'\"")
            out += inline(os.path.normpath(os.path.join(os.path.dirname(path), name)), drop, seen + (path,))
        elif key != ".end":
            out.append(line)
    return out


def simulate(deck, folder, header, netlist, deck_sets=(), extra=""):
    """Run a project deck at the corner in folder; {name: value} of every 'name = number' line it prints.
    deck_sets: the header's parameters that the deck's own .param lines set instead; extra: more subcircuits
    (a probed copy of a cell), written beside the deck and included after the netlist."""
    os.makedirs(folder, exist_ok=True)
    with open(header) as stream:
        head = stream.read().split("\n")
    body = inline(os.path.join(ROOT, deck), subckts(netlist))
    # the corner's parameters again at the end, so that a deck's own .param vdd=1.8 can't stand (as signoff does)
    tail = [line for line in head if line.lower().startswith(".param")
            and not any(line.lower().startswith(f".param {name}=") for name in deck_sets)]
    included = [f".include {netlist}"]
    if extra:
        with open(os.path.join(folder, "extra.spice"), "w") as stream:
            stream.write(extra)
        included.append(f".include {os.path.join(folder, 'extra.spice')}")
    text = [f"* {deck} at {os.environ.get('SIGNOFF_CORNER', '?')}"] + head + included + body[1:]
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as stream:
        stream.write("\n".join(text + tail + [".end", ""]))
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as stream:
        printed = stream.read().split("\n")
    errors = [line for line in printed if ERROR.match(line)]
    if code != 0 or errors:
        raise BenchError(f"{deck}: ngspice exit {code}; {'; '.join(errors[:3])} (see {folder}/run.log)")
    figures = {}
    for line in printed:
        m = FIGURE.match(line)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck} printed no {name}")
    return figures[name]
