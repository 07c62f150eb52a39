"""ngspice runs for the model"""
import os
import re
import subprocess

import numpy as np

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURES = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*no such vector|"
                      r".*timestep too small|.*singular matrix)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def compose(deck, includes, params):
    """Return a deck's text with the includes and parameters placed before its .end"""
    lines = open(os.path.join(DECKS, deck)).read().rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{deck}: last line is not .end")
    added = [f".include {path}" for path in includes]
    added += [f".param {name} = {value:.9g}" for name, value in params.items()]
    return "\n".join(lines[:-1] + added + [".end"]) + "\n"


def run(deck, work, includes, params=None):
    """Run one deck in work; return the figures that it printed"""
    name = os.path.splitext(deck)[0]
    with open(os.path.join(work, deck), "w") as handle:
        handle.write(compose(deck, includes, params or {}))
    print(f"running ngspice on {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if FAILURES.match(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck} failed (exit {done.returncode}): " + "; ".join(bad[:3]))
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_table(path, names):
    """Read a wrdata table; return its scale and the named columns as arrays"""
    if not os.path.exists(path):
        raise SimulationError(f"missing simulation output {path}")
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return data[:, 0], [data[:, header.index(name)] for name in names]
